* Oscillator slice core
.include tdc_comparator.spice

.subckt tdc_slice vdd vss vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb

* charge source, 8 units on vbp
XP1 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit, W/L 80 in all, separate for mismatch
XP2 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP3 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP4 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP5 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP6 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP7 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit
XP8 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ charge unit

* cascode, 4 units on vbpc
XK1 steer vbpc src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit, holds src near 1.2 V
XK2 steer vbpc src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit
XK3 steer vbpc src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit
XK4 steer vbpc src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit

* steering
XSA capa steer_a steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.1 V drop at 50 uA with the cap at 0.55 V, 1.62 V, -40 C
XSB capb steer_b steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XSA
XSD dump dump_on steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump sits at 0.25 V, so half the width serves

* dump level, 5 kOhm for 0.25 V at 50 uA
XRD dump vss vss sky130_fd_pr__res_high_po w=0.35 l=4.1 $ holds the idle steering node near the middle of the swing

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

* Switch gates. The dump gate is one gate ahead of the steering gates, so the dump closes
* before a stop and opens before a restart. The source is never left open at a stop, and
* at a restart its charge collects on the steering node and goes on to the capacitor.
XG1P dump_on run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives dump switch and both NOR gates
XG1N dump_on run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives dump switch and both NOR gates
XG2P reset_a sela vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives reset switch and NOR gate
XG2N reset_a sela vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives reset switch and NOR gate
XG3P reset_b selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG2P
XG3N reset_b selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XG2N

* Steer break-before-make. sela rises before selb falls, so plain gates would join the two
* capacitors through the steering node at the swap and pour the full one into the empty one.
* Each steering gate also waits for the other's output to fall.

* steer_a = run and sela and not steer_b
XG4P1 steer_a_p dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives a 4 um gate
XG4P2 steer_a_q reset_a steer_a_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XG4P3 steer_a steer_b steer_a_q vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XG4N1 steer_a dump_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XG4N2 steer_a reset_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XG4N3 steer_a steer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* steer_b = run and selb and not steer_a
XG5P1 steer_b_p dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XG4P1
XG5P2 steer_b_q reset_b steer_b_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XG4P2
XG5P3 steer_b steer_a steer_b_q vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XG4P3
XG5N1 steer_b dump_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XG5N2 steer_b reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XG5N3 steer_b steer_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* comparator sleep
XG6P sleep_a wakea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four tail switches
XG6N sleep_a wakea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four tail switches
XG7P sleep_b wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XG6P
XG7N sleep_b wakeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XG6N
.ends tdc_slice
