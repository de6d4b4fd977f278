* Ramp linearity bench
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.include ../spice/tdc_ctrl.spice
.include ../spice/tdc_stage.spice

.param vdd=1.8 vrefin=1.2
.param edge=0.1n release=20n start=30n

Vdd vdd 0 {vdd}

* reference through its source impedance
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* Release rst, then raise tin and keep it high, so the stage runs free from capacitor A's
* first ramp through at least five swaps at the slowest corner.
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Rrst rst_src rst 500
Vtin tin_src 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Rtin tin_src tin 500

XS vdd 0 rst vbp vbpc vbc vth tin ck tnext tdc_stage

* counter clock buffer and interstage wire
Cck ck 0 5f
Ctnext tnext 0 5f

.control
set num_threads=1
save vdd xs.capa xs.capb xs.outb xs.xslice.vthf
tran 10p 135n 0 50p

* comparator delay in operation, B woken at the swap ahead of its ramp
let half = vdd[0] / 2
meas tran t_cross when v(xs.capb)=v(xs.xslice.vthf) rise=1
meas tran t_out when v(xs.outb)=$&half rise=1 td=$&t_cross
let operation_delay_ns = (t_out - t_cross) * 1e9
print operation_delay_ns

wrdata ramp.txt v(xs.capa) v(xs.capb) v(xs.xslice.vthf)
.endc

.end
