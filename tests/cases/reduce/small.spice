* a sampler cut down to the cases the reduction must tell apart
.subckt small samp dum vctrl nbit0 ibias late d1 vdd vss
X0 samp late vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 late vdd 1.5f
Cw1 late nbit0 0.5f
Cw2 late vss 2f
Cw3 samp dum 3f
Cw4 samp vdd 0.25f
Cw5 late d1 0.75f
Cw6 nbit0 ibias 0.4f
Cw7 vctrl vss 10f
.ends small
