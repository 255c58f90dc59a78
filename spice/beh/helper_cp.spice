* behavioural twin of helper_cp: 90 uA into vctrl, and two thirds of it out of x

.subckt helper_cp up dn vctrl x ibias vdd vss
.param current=90u
rbias ibias vss 60k
bhp1 vss vctrl i={current*(v(up,vss) - v(dn,vss))/v(vdd,vss)}
bhp2 x vss i={2/3*current*(v(up,vss) - v(dn,vss))/v(vdd,vss)}
.ends helper_cp
