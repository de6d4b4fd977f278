* Comparator preamp
.subckt tdc_preamp vdd vss inp inn outp outn en en_n vbc pair_w=4 pair_l=0.35 units=16 load_l=14

* tail, units of 5 uA
XMT tsw vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units} $ 5 uA a unit, a shared mismatch draw is harmless here

* Put the power-down switch on the drain side of the tail. On the source side its drop
* starves the units, which run near weak inversion, and its wake edge kicks vbc harder.
XMS tail en_n tsw vdd sky130_fd_pr__pfet_01v8 w={units} l=0.15 ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58} $ 1 um a unit, about 10 mV drop, keeps the units saturated at 1.62 V, -40 C

* input pair
XM1 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58} $ low-Vt in its own well, for a 0.5 V input at 1.62 V and -40 C
XM2 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58} $ matched to XM1

* loads, 15 kOhm at load_l=14
XR1 outn vss vss sky130_fd_pr__res_high_po w=0.35 l={load_l} $ set load_l to 224/units for a common mode near 0.58 V, the next pair's input level
XR2 outp vss vss sky130_fd_pr__res_high_po w=0.35 l={load_l} $ matched to XR1
.ends tdc_preamp
