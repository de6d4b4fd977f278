// Two-stage converter, real-number model
`timescale 1ns/1fs

module tdc_model (
    input  logic rst,
    input  logic tin,
    output logic ck1,
    output logic ck2,
    output logic tnext
);

    logic tnext2;

    tdc_stage_model #(.STAGE(1)) stage1 (.rst(rst), .tin(tin), .ck(ck1), .tnext(tnext));
    tdc_stage_model #(.STAGE(2)) stage2 (.rst(rst), .tin(tnext), .ck(ck2), .tnext(tnext2));

endmodule
