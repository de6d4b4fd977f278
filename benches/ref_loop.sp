* Reference loop margins
.include ../spice/tdc_bias.spice
.include ../spice/tdc_slice.spice
.param vdd=1.8 vrefin=1.2

* supply and reference
Vdd vdd 0 {vdd}
Vbias vdd vddbias 0
Vref refsrc 0 dc {vrefin} ac 1
Rref refsrc vrefin 1k

XBIAS vddbias 0 vrefin vbp vbpc vbc vth tdc_bias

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
save v(vrefin) v(xbias.master) v(xbias.thsrc) v(vbp) v(vbpc) v(vbc) v(vth) i(vbias) i(vdump1) i(vawake1)
op
let master_drain_mv = 1000*v(xbias.master)
let copy_drain_mv = 1000*v(xbias.thsrc)
let vth_mv = 1000*v(vth)
let vbpc_mv = 1000*v(vbpc)
let vbc_mv = 1000*v(vbc)
let charge_current_ua = 1e6*i(vdump1)
let bias_supply_ua = 1e6*i(vbias)
let comparator_unit_ua = 1e6*i(vawake1)
print master_drain_mv copy_drain_mv vth_mv vbpc_mv vbc_mv charge_current_ua comparator_unit_ua bias_supply_ua

* Read the loop gain from the closed loop. The loop cannot be cut outside tdc_bias, but vrefin reaches only
* the op-amp's inn, so the master's voltage over the op-amp's input error is the loop gain.
ac dec 50 1k 100g
let loop = v(xbias.master)/(v(vrefin)-v(xbias.master))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
meas ac crossover_hz when loop_deg=-180 fall=1
meas ac crossover_db find loop_db when loop_deg=-180 fall=1
let phase_margin_deg = 180 + unity_deg
let gain_margin_db = -crossover_db
print phase_margin_deg gain_margin_db
.endc
.end
