* Comparator and reset noise for the model
.include @header@
.include @netlist@

* The sparse solver, because KLU has no noise analysis
.option sparse

Vdd vdd 0 {vdd}
Vref refsrc 0 {vrefin}
Rref refsrc vrefin 1k

XBIAS vdd 0 vrefin vbp vbpc vbc vth tdc_bias

* Capacitor A selected and driven at the threshold with its comparator awake,
* capacitor B held by its reset switch.
Vin capa 0 dc 0.5 ac 1
Vhigh high 0 {vdd}
Rsela high sela 500
Rwakea high wakea 500
Rrun high run 500
Rselb 0 selb 500
Rwakeb 0 wakeb 500

XDUT vdd 0 vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb tdc_slice

.control
set num_threads=1

* Balance the last preamp by a secant step from the threshold, since a DC sweep
* needs gmin stepping at every point on the extracted slice. Each op makes a new
* plot, so the readings are carried in variables.
op
let reading = v(xdut.vthf)
set input_0 = $&reading
alter Vin dc = $input_0
op
let reading = v(@p4@) - v(@n4@)
set output_0 = $&reading
let reading = $input_0 + 1e-3
set input_1 = $&reading
alter Vin dc = $input_1
op
let reading = v(@p4@) - v(@n4@)
set output_1 = $&reading
let balance_v = $input_1 - $output_1 * ($input_1 - $input_0) / ($output_1 - $output_0)
set balance = $&balance_v
alter Vin dc = $balance
op
let balance_out_v = v(@p4@) - v(@n4@)
let balance_v = $balance
print balance_v
print balance_out_v

* gain from the input at a low frequency
ac lin 1 1k 1k
let comparator_gain = mag(v(@p4@) - v(@n4@))
print comparator_gain

* comparator noise at the last preamp's output, integrated
noise v(@p4@, @n4@) Vin dec 20 1k 100g
let comparator_output_v = onoise_total
print comparator_output_v

* reset noise on capacitor B
noise v(capb) Vin dec 20 1k 100g
let reset_noise_v = onoise_total
print reset_noise_v
quit
.endc

.end
