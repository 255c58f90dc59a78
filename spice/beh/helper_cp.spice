* behavioural twin of helper_cp: 90 uA into vctrl, two thirds of it out of x, and 30 uA more out of x while near

.subckt helper_cp up dn up_near dn_near vctrl x ibias vdd vss
.param current=90u near=30u
rbias ibias vss 60k
bhp1 vss vctrl i={current*(v(up,vss) - v(dn,vss))/v(vdd,vss)}
bhp2 x vss i={(2/3*current*(v(up,vss) - v(dn,vss)) + near*(v(up_near,vss) - v(dn_near,vss)))/v(vdd,vss)}
.ends helper_cp
