* Stage block run for the model
.include @header@
.include @netlist@
.include @root@/spice/tdc_stage.spice

Vdd vdd 0 {vdd}

* reference through its source impedance
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* reset and pulses from the run's plan
Vrst rst_src 0 pwl(@rst_pwl@)
Rrst rst_src rst 500
Vplan tin_plan 0 pwl(@tin_pwl@)
Rtin tin_src tin 500

* A stop near the threshold ends the pulse as B reaches the trigger level under vthf, so that the
* held level does not depend on how far the threshold has settled since the last reset. The 4 mV
* scale gives the fall about the planned pulses' 0.2 ns edge.
Vtrigger trigger 0 pwl(@trigger_pwl@)
Btin tin_src 0 V = v(tin_plan) * 0.5 * (1 - tanh((v(xs.capb) - v(xs.xslice.vthf) + v(trigger)) / 4m))

XS vdd 0 rst vbp vbpc vbc vth tin ck tnext tdc_stage

* counter clock buffer and interstage wire
Cck ck 0 5f
Ctnext tnext 0 5f

.control
set num_threads=1
save v(tin) v(ck) v(xs.capa) v(xs.capb) v(xs.xslice.vthf) v(xs.outa) v(xs.outb)
tran 20p @stop@ 0 0.5n
rusage all
wrdata @data@ v(tin) v(ck) v(xs.capa) v(xs.capb) v(xs.xslice.vthf) v(xs.outa) v(xs.outb)
quit
.endc

.end
