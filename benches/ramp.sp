* Ramp linearity bench
.include ../spice/tdc_slice.spice

.param vdd=1.8 vrefin=1.2
.param ibias=50u
.param tsel=2n trun=3n

Vdd vdd 0 {vdd}

* charge bias
Ibp vbp 0 {ibias}
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Tie the cascode gate to vss through 600 Ohm, as tdc_bias does.
Rbpc vbpc 0 600

* comparator bias as in tdc_bias, 20 units at 5 uA and 7.2 pF
XMBV vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
Ivbc vbc 0 100u
XCVBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* threshold, 0.5 V behind 10 kOhm
Vth vth_src 0 0.5
Rth vth_src vth 10k

* select and wake A together, then start the ramp
Vsela sela_src 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
Vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd})
Vlow low_src 0 0
Rsela sela_src sela 500
Rwakea sela_src wakea 500
Rrun run_src run 500
Rselb low_src selb 500
Rwakeb low_src wakeb 500

XDUT vdd 0 vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb tdc_slice

* control wires and the next stage's gates
Couta outa 0 7f
Coutb outb 0 7f
Csela sela 0 2f
Cselb selb 0 2f
Crun run 0 2f
Cwakea wakea 0 2f
Cwakeb wakeb 0 2f

.control
set num_threads=1
save vdd capa outa xdut.vthf
tran 2p 24n

* measure the delay with A woken at its selection, as in operation
meas tran t_cross when v(capa)=v(xdut.vthf) rise=1
meas tran t_out when v(outa)=0.5*vdd rise=1
let operation_delay_ns = (t_out - t_cross) * 1e9
print operation_delay_ns

wrdata ramp.txt v(capa) v(xdut.vthf)
.endc

.end
