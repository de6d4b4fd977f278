* Reference start-up
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.param vdd=1.8 vrefin=1.2

* supply ramp and reference
Vdd vdd 0 pwl(0 0 1u {vdd})
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* two slices as the converter has them, idle in a hold with A selected and awake
XSL1 vdd 0 vbp vbpc vbc vth run sela selb wakea wakeb capa1 capb1 outa1 outb1 tdc_slice
XSL2 vdd 0 vbp vbpc vbc vth run sela selb wakea wakeb capa2 capb2 outa2 outb2 tdc_slice
Rsela vdd sela 1k
Rwakea vdd wakea 1k
Rrun run 0 1k
Rselb selb 0 1k
Rwakeb wakeb 0 1k
Couta1 outa1 0 7f
Coutb1 outb1 0 7f
Couta2 outa2 0 7f
Coutb2 outb2 0 7f

* probe copies: one charge source into the dump level, one comparator tail unit
XPS psrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XPC dump1 vbpc psrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
Vdump1 dump1 0 0.25
XPT1 awake1 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vawake1 awake1 0 0.9

.control
set num_threads=1
save v(vbp) v(vth) v(vbc) i(vdump1)
tran 2n 12u
let charge = i(vdump1)
meas tran charge_final avg charge from=10u to=12u
let error = abs(charge/charge_final - 1)
meas tran settle_time when error=0.01 cross=last
let settle_us = 1e6*settle_time
print settle_us
.endc
.end
