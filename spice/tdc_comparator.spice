* Threshold comparator
.include tdc_preamp.spice

.subckt tdc_comparator vdd vss in ref en en_n vbc out

* Preamp chain. The first pair is twice the area of the rest, because its offset,
* referred to the input, sets the stage-to-stage period mismatch. The later stages run
* a larger tail into a load scaled down by the same ratio, which keeps every output at
* the same common mode, and the last two pairs are smaller, since their offset is divided
* by the gain ahead. The first tail stays at 80 uA, because 120 uA raised the droop of
* a low residue at ff_hot above 1 mV. The last load is longer, which lifts n4's common mode
* to the threshold inverter's switching point, so that the comparator trips at balance and
* not on the way to it. At ff_hot the chain's gain to n4 is only about 4.5, so each 5 mV
* between that common mode and the switching point moves the trip point by 1 mV.
X1 vdd vss in ref p1 n1 en en_n vbc tdc_preamp pair_w=8 pair_l=0.5
X2 vdd vss p1 n1 p2 n2 en en_n vbc tdc_preamp units=20 load_l=11.2
X3 vdd vss p2 n2 p3 n3 en en_n vbc tdc_preamp pair_w=3 units=20 load_l=11.2
X4 vdd vss p3 n3 p4 n4 en en_n vbc tdc_preamp pair_w=3 units=20 load_l=14.9

* Threshold inverter, crossed high. A standard-Vt PMOS against a low-Vt NMOS moves the
* switching point with vdd and the process the way the chain's common mode moves, within
* a few mV at every corner.
XI1P crossed n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ standard Vt, so that the switching point follows the chain's common mode over the corners
XI1N crossed n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low-Vt, with XI1P switches at the common mode of n4, near 0.75 V at tt

* Read the threshold late for arming. The set input must not fall in the same instant as the
* output gate fires, so that the arming latch is still driven while the crossing propagates.
XD1P crossed_n crossed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.3 ns a stage
XD1N crossed_n crossed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.3 ns a stage
XD2P crossed_late crossed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.3 ns a stage
XD2N crossed_late crossed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.3 ns a stage

* Arm only on a real "not crossed" reading after waking. Asleep, n4 sits at vss and
* reads "crossed", so the wake transient can never arm the output early.
XS1 set_p crossed_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XS2 set en_n set_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XS3 set crossed_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XS4 set en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* arming latch, cleared while asleep
XQ1 armed_p en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XQ2 armed armed_n armed_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XQ3 armed en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XQ4 armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XB1 armed_q set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XB2 armed_n armed armed_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XB3 armed_n set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XB4 armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* Buffer the arming state before the output gate. When crossed rises, out_n and out_s fall
* and their gate overlap kicks the gate below, at the moment the latch loses its set drive, so
* on the latch's own node the kick could flip it back to disarmed.
XA1 gate_armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output gate's input against its kick
XA2 gate_armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output gate's input against its kick

* output gate
XN1 out_n crossed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN2 out_n gate_armed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN3 out_n crossed out_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall on the crossing edge
XN4 out_s gate_armed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with XN3
XO1 out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 7 fF on the crossing edge
XO2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge is not timed
.ends tdc_comparator
