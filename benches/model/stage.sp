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
Vtin tin_src 0 pwl(@tin_pwl@)
Rtin tin_src tin 500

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
