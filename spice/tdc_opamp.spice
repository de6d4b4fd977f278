* Reference loop op-amp
.subckt tdc_opamp vdd vss inp inn out ibias

* bias mirror
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 1.25 uA a finger, low vdsat for the tail
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ tail equals ibias

* input pair
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so gm1 and Cc stay small
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1

* mirror load
* Keep these in weak inversion. A low vsg leaves the input pair its vds at ss_cold, and the area keeps their
* mismatch, which the load's high gm/Id multiplies, to a few mV of offset.
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 3 uA
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM3

* output stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 $ short for gm6, which sets the pole on vbp
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 25 uA

* compensation
XRZ first zero vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ 4 kOhm, above 1/gm6 so the zero is in the left half-plane
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF, for the sixteen-finger gate load on vbp
.ends tdc_opamp
