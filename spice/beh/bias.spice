* behavioural twin of bias: vmid at half the supply, and two 10 uA sources

.subckt bias iref ibias_ss ibias_hp vmid vdd vss
rin iref vss 60k
bmid mid vss v={v(vdd,vss)/2}
rmid mid vmid 500
iss vdd ibias_ss 10u
ihp vdd ibias_hp 10u
.ends bias
