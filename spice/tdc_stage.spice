* Converter stage
.subckt tdc_stage vdd vss rst vbp vbpc vbc vth tin ck tnext
Xslice vdd vss vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb tdc_slice
Xctrl vdd vss rst tin outa outb run sela selb wakea wakeb ck tnext tdc_ctrl

* wire loads between slice and control
Crun run vss 2f
Csela sela vss 2f
Cselb selb vss 2f
Cwakea wakea vss 2f
Cwakeb wakeb vss 2f
Couta outa vss 2f
Coutb outb vss 2f
.ends
