* Reference and bias generator
.include tdc_opamp.spice
.subckt tdc_bias vdd vss vrefin vbp vbpc vbc vth

* reference loop
XOP vdd vss master vrefin vbp opbias tdc_opamp $ holds master at vrefin

* master, the sixteen fingers of a charge source
XMM master vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16

* R1, twelve 2 kOhm units like those of R3
XR1_1 master r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR1_12 r1_11 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48

* threshold copy, a charge source with its cascode
XMT thsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16
XMTC vth vbpc thsrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* R3, five 2 kOhm units
XR3_1 vth r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XR3_5 r3_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
XCTH vth vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF, 36 ns with R3 against comparator kickback

* cascode bias
* Tie vbpc to vss. With its n-well at vdd the cascode unit needs 1.1 to 1.3 V of vsg at 50 uA, so a grounded
* gate already holds the source fingers' drains near 1.2 V, and any higher vbpc costs headroom at ss_cold.
XRPC vbpc vss vss sky130_fd_pr__res_high_po w=1.41 l=1.41 $ 600 Ohm tie

* op-amp bias
* Feed the op-amp from vdd through a resistor, not from vbp. A copy of its own output would close a positive
* loop through the output sink. This bias also has no zero-current state, so no start-up circuit is needed.
XRB vdd opbias vss sky130_fd_pr__res_high_po w=0.69 l=390 $ 184 kOhm, 6.25 uA at tt

* comparator bias
XMV1 vbcsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ two charge source fingers, 6.25 uA
XMVC vbcref vbpc vbcsrc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half a cascode finger, same density
XMVN vbcref vbcref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 1.25 uA a finger
XMVS vbc vbcref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80 $ 100 uA

* Run twenty diode units at 5 uA, five times the current a mirror needs. Each comparator wake
* pulls about 0.1 pC from vbc, and with a slow recovery the first preamp's tail drifts for
* 100 ns after a wake and drags a held residue through the input pair's gate.
XMC vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ 100 uA, recovers vbc in about 7 ns
XCBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF against preamp tail kicks
.ends tdc_bias
