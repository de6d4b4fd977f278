* Residue droop bench
.include ../spice/tdc_slice.spice

.param vdd=1.98 vrefin=1.2
.param ibias=50u
.param tsel=2n
.param t1=3n run1=2n hold=210n run2=3n run3=3n
.param t2={t1+run1+hold} t3={t2+run2+hold} tend={t3+run3+hold}

Vdd vdd 0 {vdd}

* charge bias
Ibp vbp 0 {ibias}
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Tie the cascode gate to vss through 600 Ohm, as tdc_bias does.
Rbpc vbpc 0 600

* comparator bias as in tdc_bias, 100 uA that follows the resistor corner
Vrefc vrefc 0 {vrefin}
XRBV vrefc sense 0 sky130_fd_pr__res_high_po w=0.35 l=22.5
Vsense sense 0 0
Fvbc vbc 0 Vsense 2.0
XMBV vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
XCVBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* threshold, 0.5 V behind 10 kOhm
Vth vth_src 0 0.5
Rth vth_src vth 10k

* select and wake A, then run three times, each run followed by a hold
Vsela sela_src 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
Vrun run_src 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+run1} {vdd} {t1+run1+100p} 0
+ {t2} 0 {t2+100p} {vdd} {t2+run2} {vdd} {t2+run2+100p} 0
+ {t3} 0 {t3+100p} {vdd} {t3+run3} {vdd} {t3+run3+100p} 0)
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
save capa run
tran 20p 645n
wrdata droop.txt v(capa) v(run)
.endc

.end
