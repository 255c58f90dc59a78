* helper pump pair: hp1 at vctrl, hp2 at x carrying two thirds of what hp1 delivers

.subckt helper_cp up dn vctrl x ibias vdd vss

* bias
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_leg pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18

* pulse drivers
* the true and inverted gate drives each sit one stage after the input inverter (inverter against pass gate)
* up_true rises slowly so that hp2 turns on after hp1, keeping the net charge of 60 to 300 ps pulses positive
xup_input up_inv up vdd vss helper_cp_inverter wn=0.65 wp=1.3
xup_true up_true up_inv vdd vss helper_cp_inverter wn=1 wp=0.42
xup_pass up_inv up_bar vdd vss helper_cp_pass_gate
xdn_input dn_inv dn vdd vss helper_cp_inverter wn=0.65 wp=1.3
xdn_true dn_true dn_inv vdd vss helper_cp_inverter wn=1 wp=2
xdn_pass dn_inv dn_bar vdd vss helper_cp_pass_gate

* hp1 up, three 30 uA units
* switch at l=0.25 because a hot l=0.15 pfet leaks nanoamps into vctrl
xhp1_up1 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up2 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up3 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up_switch vctrl up_bar up_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* hp1 down, three 30 uA units
xhp1_dn1 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn2 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn3 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn_switch vctrl dn_true dn_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3

* replicas carry always-on copies of the pulsed switches

* up replica: one hp1 unit whose drain is held at vctrl
* the amplifier drives a cascode over the hp2 mirror diode, so that its output sits above vctrl near the top rail
* below about 0.7 V the replica drain stays above vctrl, where hp1 is far from clipping
xup_replica_unit up_replica_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xup_replica_switch up_replica vss up_replica_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_cascode up_replica up_cascode_gate up_mirror vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_mirror_diode up_mirror up_mirror up_mirror_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xup_mirror_switch up_mirror_source vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_amplifier up_replica vctrl up_cascode_gate ibias vdd vss helper_cp_nfet_amplifier
xup_compensation up_cascode_gate up_replica sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1

* down replica: one hp1 unit whose drain is held at vctrl
xdn_replica_unit dn_replica_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xdn_replica_switch dn_replica vdd dn_replica_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_mirror_switch dn_mirror_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_mirror_master dn_replica dn_mirror dn_mirror_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn_amplifier dn_replica vctrl dn_mirror pbias vdd vss helper_cp_pfet_amplifier
xdn_compensation dn_mirror dn_replica sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1

* hp2 up, two mirror units out of x
* switched at the source, so the drains stay at x and the turn-on kick lowers the mirror rather than raising it
xhp2_up1 x up_mirror hp2_up_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhp2_up2 x up_mirror hp2_up_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhp2_up_switch hp2_up_source up_true vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* hp2 down, two mirror units into x
xhp2_dn1 x dn_mirror hp2_dn_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp2_dn2 x dn_mirror hp2_dn_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp2_dn_switch hp2_dn_source dn_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* wire load
cw_vctrl vctrl vss 10f
cw_x x vss 10f
cw_ibias ibias vss 2f
cw_pbias pbias vss 2f
cw_up_inv up_inv vss 2f
cw_up_true up_true vss 2f
cw_up_bar up_bar vss 2f
cw_dn_inv dn_inv vss 2f
cw_dn_true dn_true vss 2f
cw_dn_bar dn_bar vss 2f
cw_up_source up_source vss 2f
cw_dn_source dn_source vss 2f
cw_up_replica up_replica vss 2f
cw_up_replica_source up_replica_source vss 2f
cw_up_cascode_gate up_cascode_gate vss 2f
cw_up_mirror up_mirror vss 2f
cw_up_mirror_source up_mirror_source vss 2f
cw_dn_replica dn_replica vss 2f
cw_dn_replica_source dn_replica_source vss 2f
cw_dn_mirror dn_mirror vss 2f
cw_dn_mirror_source dn_mirror_source vss 2f
cw_hp2_up_source hp2_up_source vss 2f
cw_hp2_dn_source hp2_dn_source vss 2f
.ends helper_cp

.subckt helper_cp_inverter out in vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends helper_cp_inverter

.subckt helper_cp_pass_gate in out vdd vss
xn out vdd in vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out vss in vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends helper_cp_pass_gate

* output rises with plus
.subckt helper_cp_nfet_amplifier plus minus out nbias vdd vss
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplus mirror plus tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminus out minus tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_tail tail vss 2f
cw_mirror mirror vss 2f
.ends helper_cp_nfet_amplifier

* output rises with plus
.subckt helper_cp_pfet_amplifier plus minus out pbias vdd vss
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
xplus mirror plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xminus out minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_tail tail vss 2f
cw_mirror mirror vss 2f
.ends helper_cp_pfet_amplifier
