* Oscillator slice core
.include tdc_comparator.spice

.subckt tdc_slice vdd vss vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb

* charge source, 16 units on vbp
* Give every multiplied device mult as well as m. The kit divides each mismatch draw by the
* root of W L mult, and ngspice's m alone leaves one finger's draw on all sixteen.
XP src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ W/L 80 in 320 um2, about 0.33% of current mismatch

* cascode, 4 units on vbpc
XK steer vbpc src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ holds src near 1.2 V

* steering
XSA capa steer_a steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.1 V drop at 50 uA with the cap at 0.55 V, 1.62 V, -40 C
XSB capb steer_b steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XSA
XSD dump dump_gate steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XSA, so the steering node sits at the same level in the hold

* dump follower input, the capacitor that steered last
XMA held last_a capa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only the follower's input gate
XMB held last_b capb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMA

* dump follower
* Hold the dump node at the selected capacitor's voltage, in the hold and while the capacitor
* ramps. The OTA drives an NMOS sink against a small pull-up, so the node can follow a rising
* ramp with the dump switch open, and in the hold the sink also takes the charge current.
XFT ftail vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two comparator tail units, 10 uA, never switched
XF1 fout held ftail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bulk on vdd raises the tail, so fout can reach the sink's gate level near vss
XF2 fmir dump ftail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XF1
XF3 fmir fmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, its vgs near the sink's gate level
XF4 fout fmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XF3
XFU dump vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 10 uA pull-up, lifts 75 fF at 0.13 V/ns
XFS dump fout vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sinks 60 uA at 20 mV with its gate near 0.6 V
XFC fcomp dump sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Miller capacitor, 50 fF
XFR fout fcomp vss sky130_fd_pr__res_high_po w=0.35 l=2 $ nulling resistor, about 1/gm of the sink

* ramp capacitors
XCA capa vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 10 ns from vss to 0.5 V at 50 uA
XCB capb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to XCA

* reset switches
XRA capa reset_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kOhm at 1.62 V, -40 C, empties 1 pF well within a half period
XRB capb reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XRA

* threshold filter
XRF vth vthf vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kOhm, with XCF keeps comparator kickback off the shared vth
XCF vthf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF local reservoir, takes the wake kick of the first preamp pair

* comparators
XCMPA vdd vss capa vthf wakea sleep_a vbc outa tdc_comparator
XCMPB vdd vss capb vthf wakeb sleep_b vbc outb tdc_comparator

* Switch gates. At a stop the steering switch opens before the dump switch closes, and the
* source runs onto the steering node for a gate delay, which costs a fixed time. At a restart
* both switches change one gate after run, together, so the steering node hardly moves.

* invert run and the selections
XG1P dump_on run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both NOR gates
XG1N dump_on run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both NOR gates
XG2P sela_n sela vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NOR gate
XG2N sela_n sela vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NOR gate
XG3P selb_n selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XG2P
XG3N selb_n selb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG2N

* Follow the capacitor that steered last, not the selection. A stop inside a swap then
* parks the steering node at the old capacitor's level, and the new steering switch takes
* the same charge at the restart as in a swap that runs on. Reset selects A.

* both_asleep = not (wakea or wakeb)
XL1P1 both_p wakea vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XL1P2 both_asleep wakeb both_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XL1N1 both_asleep wakea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XL1N2 both_asleep wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* Keep the latch on short local nodes and drive the hold switches and reset gates through
* inverters. With the 40 to 50 fF of those wires on the latch itself, a steering runt that
* had conducted left it half flipped.

* hold_a = not (steer_b or hold_b)
XL2P1 hold_a_p steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
XL2P2 hold_a hold_b hold_a_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
XL2N1 hold_a steer_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ flips the latch within a steering runt that conducts
XL2N2 hold_a hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* hold_b = not (steer_a or hold_a or both_asleep)
XL3P1 hold_b_p steer_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XL3P2 hold_b_q both_asleep hold_b_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XL3P3 hold_b hold_a hold_b_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XL3N1 hold_b steer_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XL2N1
XL3N2 hold_b both_asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XL3N3 hold_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* last_a = not hold_b, last_b = not hold_a
XL4P last_a hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the hold switch and a reset gate
XL4N last_a hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the hold switch and a reset gate
XL5P last_b hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XL4P
XL5N last_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XL4N

* run_d = run, one gate later, in step with the steering gates
XG10P run_d dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise, in step with the steering gates' three-high stacks
XG10N run_d dump_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter

* dump_gate = not (run_d or steer_a or steer_b)
XG0P1 dump_gate_p run_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XG0P2 dump_gate_q steer_a dump_gate_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XG0P3 dump_gate steer_b dump_gate_q vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XG0N1 dump_gate run_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the dump as the steering switch closes
XG0N2 dump_gate steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XG0N3 dump_gate steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* Interlock the steering gates so that one steering switch opens before the other closes at a
* swap. Both on at once would share the full capacitor's charge with the empty one.

* steer_a = run and sela and not steer_b
XG4P1 steer_a_p dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series, drive a 4 um gate and 44 fF of wiring
XG4P2 steer_a_q sela_n steer_a_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series
XG4P3 steer_a steer_b steer_a_q vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series
XG4N1 steer_a dump_on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast stop edge, so the cut-off moves little with the residue
XG4N2 steer_a sela_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast swap edge
XG4N3 steer_a steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* steer_b = run and selb and not steer_a
XG5P1 steer_b_p dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XG4P1
XG5P2 steer_b_q selb_n steer_b_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XG4P2
XG5P3 steer_b steer_a steer_b_q vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XG4P3
XG5N1 steer_b dump_on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XG4N1
XG5N2 steer_b selb_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XG4N2
XG5N3 steer_b steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* Release each reset switch with its comparator's wake, which the control raises one latch
* delay before the flip, so the reset is open before the steering switch closes. Set it only
* once its steering switch has opened, so the source never runs into a closed reset switch.
* While the other comparator is awake, also wait until the other capacitor has steered, so
* that a capacitor left by a stop inside a swap holds the steering node's level.

* reset_a = not (wakea or steer_a or (last_a and wakeb))
XG8P1 reset_a_p wakea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XG8P2 reset_a_q last_a reset_a_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XG8P3 reset_a_q wakeb reset_a_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel with XG8P2
XG8P4 reset_a steer_a reset_a_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XG8N1 reset_a wakea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
XG8N2 reset_a steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XG8N3 reset_a last_a reset_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair, minimum logic
XG8N4 reset_a_n wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair, minimum logic

* reset_b = not (wakeb or steer_b or (last_b and wakea))
XG9P1 reset_b_p wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG8P1
XG9P2 reset_b_q last_b reset_b_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG8P2
XG9P3 reset_b_q wakea reset_b_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG8P3
XG9P4 reset_b steer_b reset_b_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XG8P4
XG9N1 reset_b wakeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XG8N1
XG9N2 reset_b steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XG8N2
XG9N3 reset_b last_b reset_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XG8N3
XG9N4 reset_b_n wakea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XG8N4

* comparator sleep
XG6P sleep_a wakea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four tail switches
XG6N sleep_a wakea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four tail switches
XG7P sleep_b wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG6P
XG7N sleep_b wakeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XG6N
.ends tdc_slice
