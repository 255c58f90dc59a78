* bias: 10 uA mirrors and the vmid follower

.subckt bias iref ibias_ss ibias_hp vmid vdd vss

* reference diode and mirror legs
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 320 uA tail: slews c1 and c2 to vmid under hold within the start-up time, and settles a 10 uA step on them within 120 ns at ss
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32

* 10 uA outputs
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_ss ibias_ss pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_hp ibias_hp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-supply divider, 4.7 uA
xdivider_top vdd half vss sky130_fd_pr__res_high_po w=0.35 l=180 mult=1
xdivider_bottom half vss vss sky130_fd_pr__res_high_po w=0.35 l=180 mult=1

* vmid follower
xplus mirror half tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xminus vmid vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xload vmid mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdecoupling vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1

* wire load
cw_ibias_ss ibias_ss vss 10f
cw_ibias_hp ibias_hp vss 10f
cw_vmid vmid vss 10f
cw_pbias pbias vss 2f
cw_tail tail vss 2f
cw_mirror mirror vss 2f
cw_half half vss 2f
.ends bias
