* behavioural twin of filter: the plan's values, ideal parts, switches to vmid under hold

.subckt filter vctrl x vtune vmid hold vdd vss
r1 vctrl x 3.3k
c1 x vss 36p
c2 vctrl vss 1.35p
r3 vctrl vtune 1.1k
c3 vtune vss 0.3p
shold_vctrl vctrl vmid hold vss filter_switch
shold_x x vmid hold vss filter_switch
.model filter_switch sw(vt=0.9 vh=0.05 ron=500 roff=1e12)
.ends filter
