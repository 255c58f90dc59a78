* helper pump pair: hp1 at vctrl, hp2 at x carrying two thirds of what hp1 delivers, and more while near is high

.subckt helper_cp up dn up_near dn_near vctrl x ibias vdd vss

* bias
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_leg pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18

* input catchers
* the pfd's pulse pulls the node down hard and a weak pfet restores it about 0.2 ns after the pulse ends, so every
* pulse that the pfd passes reaches both pumps for at least that long: the drivers below swallow pulses under
* about 90 ps, and such a pulse would set hlp_act with no charge moved and leave the loop parked at the zone's edge
xup_catch up_caught up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_restore up_caught vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_sharpen up_held up_caught vdd vss helper_cp_inverter wn=0.5 wp=1
xup_input up_inv up_held vdd vss helper_cp_inverter wn=3 wp=6
xdn_catch dn_caught dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_restore dn_caught vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_sharpen dn_held dn_caught vdd vss helper_cp_inverter wn=0.5 wp=1
xdn_input dn_inv dn_held vdd vss helper_cp_inverter wn=3 wp=6

* pulse drivers
* the pass gate stands in for the second inverter, so true and bar switch together
xup_stage up_to_bar up_inv vdd vss helper_cp_inverter wn=2 wp=4
xup_pass up_inv up_to_true vdd vss helper_cp_pass_gate wn=1.6 wp=3.2
xup_true up_true up_to_true vdd vss helper_cp_inverter wn=2.5 wp=5
xup_bar up_bar up_to_bar vdd vss helper_cp_inverter wn=2.5 wp=5
xdn_stage dn_to_bar dn_inv vdd vss helper_cp_inverter wn=2 wp=4
xdn_pass dn_inv dn_to_true vdd vss helper_cp_pass_gate wn=2.6 wp=5.2
xdn_true dn_true dn_to_true vdd vss helper_cp_inverter wn=3 wp=6
xdn_bar dn_bar dn_to_bar vdd vss helper_cp_inverter wn=3 wp=6

* hp2 drives
* hp2 switches on the inverse of hp1's gates, so both pumps start on one edge and stop on the other,
* and a skew between true and bar moves both pulses alike instead of widening one and narrowing the other
* the copy that starts hp2 up pulls down slowly on purpose: the 10 ps it adds to hp2's start takes back
* the charge that hp2 up otherwise gains over hp1 on 150 ps pulses at the fast corner
xup_hp2_true up_true_hp2 up_bar vdd vss helper_cp_inverter wn=1.5 wp=3
xup_hp2_bar up_bar_hp2 up_true vdd vss helper_cp_inverter wn=0.5 wp=3
xdn_hp2_true dn_true_hp2 dn_bar vdd vss helper_cp_inverter wn=1 wp=2
xdn_hp2_bar dn_bar_hp2 dn_true vdd vss helper_cp_inverter wn=1 wp=2

* near drivers
* the main chain without its catcher, so that the least pulses, which the catcher stretches, keep the
* outer zone's share on C1 and pull a small frequency offset out of the zone
xupn_first upn_low up_near vdd vss helper_cp_inverter wn=1 wp=2
xupn_sharpen upn_held upn_low vdd vss helper_cp_inverter wn=0.5 wp=1
xupn_input upn_inv upn_held vdd vss helper_cp_inverter wn=1 wp=2
xupn_stage upn_to_bar upn_inv vdd vss helper_cp_inverter wn=1 wp=2
xupn_pass upn_inv upn_to_true vdd vss helper_cp_pass_gate wn=0.8 wp=1.6
xupn_true upn_true upn_to_true vdd vss helper_cp_inverter wn=1 wp=2
xupn_bar upn_bar upn_to_bar vdd vss helper_cp_inverter wn=1 wp=2
xupn_hp2_true upn_true_hp2 upn_bar vdd vss helper_cp_inverter wn=1 wp=2
xupn_hp2_bar upn_bar_hp2 upn_true vdd vss helper_cp_inverter wn=0.5 wp=2
xdnn_first dnn_low dn_near vdd vss helper_cp_inverter wn=1 wp=2
xdnn_sharpen dnn_held dnn_low vdd vss helper_cp_inverter wn=0.5 wp=1
xdnn_input dnn_inv dnn_held vdd vss helper_cp_inverter wn=1 wp=2
xdnn_stage dnn_to_bar dnn_inv vdd vss helper_cp_inverter wn=1 wp=2
xdnn_pass dnn_inv dnn_to_true vdd vss helper_cp_pass_gate wn=0.8 wp=1.6
xdnn_true dnn_true dnn_to_true vdd vss helper_cp_inverter wn=1 wp=2
xdnn_bar dnn_bar dnn_to_bar vdd vss helper_cp_inverter wn=1 wp=2
xdnn_hp2_true dnn_true_hp2 dnn_bar vdd vss helper_cp_inverter wn=1 wp=2
xdnn_hp2_bar dnn_bar_hp2 dnn_true vdd vss helper_cp_inverter wn=1 wp=2

* hp1 up, three units steered between vctrl and the dump
* 94 uA at tt (89 at ff, 103 at ss) on 100 to 300 ps pulses, so 31.5 uA a unit (29.8 to 34.4)
* switches at l=0.25 because a hot l=0.15 pfet leaks into vctrl
* the switch wells sit on their common source, which lowers |vt| enough for 1 um units
* wider switches let pulses that barely pass the drivers (75 ps at ff) take more from x than they put into vctrl
xhp1_up1 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up2 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up3 up_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xhp1_up_switch vctrl up_bar up_source up_source sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xhp1_up_dump dump up_true up_source up_source sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3

* hp1 down, three units
* 95 uA at tt (96 at ff, 98 at ss) on 100 to 300 ps pulses, so 31.7 uA a unit (32.1 to 32.7)
xhp1_dn1 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn2 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn3 dn_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xhp1_dn_switch vctrl dn_true dn_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xhp1_dn_dump dump dn_bar dn_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3

* replicas: always-on copies of one hp1 unit and its switch, drain held at vctrl

* up replica
* the amplifier drives a cascode over the hp2 mirror diode, so that its output sits above vctrl near the top rail
* below about 0.7 V the replica drain stays above vctrl, where hp1 is far from clipping
xup_replica_unit up_replica_source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.63 as=3.63 pd=25.58 ps=25.58
xup_replica_switch up_replica vss up_replica_source up_replica_source sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_cascode up_replica up_cascode_gate up_mirror vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_mirror_diode up_mirror up_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xup_amplifier up_replica vctrl up_cascode_gate ibias vdd vss helper_cp_nfet_amplifier
xup_compensation up_cascode_gate up_replica sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1

* down replica
xdn_replica_unit dn_replica_source ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=10.98 ps=10.98
xdn_replica_switch dn_replica vdd dn_replica_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_mirror_master dn_replica dn_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn_amplifier dn_replica vctrl dn_mirror pbias vdd vss helper_cp_pfet_amplifier
xdn_compensation dn_mirror dn_replica sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1

* hp2 up, two always-on mirror units steered between x and the dump
xhp2_up1 hp2_up_drain up_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhp2_up2 hp2_up_drain up_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhp2_up_switch x up_true_hp2 hp2_up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xhp2_up_dump dump up_bar_hp2 hp2_up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* hp2 down, two always-on mirror units
xhp2_dn1 hp2_dn_drain dn_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp2_dn2 hp2_dn_drain dn_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp2_dn_switch x dn_bar_hp2 hp2_dn_drain hp2_dn_drain sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xhp2_dn_dump dump dn_true_hp2 hp2_dn_drain hp2_dn_drain sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* hp2 near units, one unit each
* inside the outer zone the helper then leaves under a tenth of its charge on C1 instead of a third, so that
* the last approach builds little frequency error
xhp2n_up hp2n_up_drain up_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhp2n_up_switch x upn_true_hp2 hp2n_up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2n_up_dump dump upn_bar_hp2 hp2n_up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2n_dn hp2n_dn_drain dn_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp2n_dn_switch x dnn_bar_hp2 hp2n_dn_drain hp2n_dn_drain sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp2n_dn_dump dump dnn_true_hp2 hp2n_dn_drain hp2n_dn_drain sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump follower
* idle, the four pumps' currents cancel in the dump, so the followers carry only their mismatch of a few uA
* an offset between dump and vctrl is shared into both outputs as a pulse starts, and 10 mV moves the
* multiplication of a 150 ps pulse by about 0.1
* the two input pairs cover the control window between them
xdump_nfet vctrl dump ibias vdd vss helper_cp_nfet_follower
xdump_pfet vctrl dump pbias vdd vss helper_cp_pfet_follower
xdump_hold dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1

* wire load
cw_up_caught up_caught vss 2f
cw_up_held up_held vss 2f
cw_dn_caught dn_caught vss 2f
cw_dn_held dn_held vss 2f
cw_vctrl vctrl vss 10f
cw_x x vss 10f
cw_ibias ibias vss 2f
cw_pbias pbias vss 2f
cw_up_inv up_inv vss 2f
cw_up_to_true up_to_true vss 2f
cw_up_to_bar up_to_bar vss 2f
cw_up_true up_true vss 2f
cw_up_bar up_bar vss 2f
cw_up_true_hp2 up_true_hp2 vss 2f
cw_up_bar_hp2 up_bar_hp2 vss 2f
cw_dn_inv dn_inv vss 2f
cw_dn_to_true dn_to_true vss 2f
cw_dn_to_bar dn_to_bar vss 2f
cw_dn_true dn_true vss 2f
cw_dn_bar dn_bar vss 2f
cw_dn_true_hp2 dn_true_hp2 vss 2f
cw_dn_bar_hp2 dn_bar_hp2 vss 2f
cw_up_source up_source vss 2f
cw_dn_source dn_source vss 2f
cw_dump dump vss 2f
cw_up_replica up_replica vss 2f
cw_up_replica_source up_replica_source vss 2f
cw_up_cascode_gate up_cascode_gate vss 2f
cw_up_mirror up_mirror vss 2f
cw_dn_replica dn_replica vss 2f
cw_dn_replica_source dn_replica_source vss 2f
cw_dn_mirror dn_mirror vss 2f
cw_hp2_up_drain hp2_up_drain vss 2f
cw_hp2_dn_drain hp2_dn_drain vss 2f
cw_upn_low upn_low vss 2f
cw_upn_held upn_held vss 2f
cw_upn_inv upn_inv vss 2f
cw_upn_to_true upn_to_true vss 2f
cw_upn_to_bar upn_to_bar vss 2f
cw_upn_true upn_true vss 2f
cw_upn_bar upn_bar vss 2f
cw_upn_true_hp2 upn_true_hp2 vss 2f
cw_upn_bar_hp2 upn_bar_hp2 vss 2f
cw_dnn_low dnn_low vss 2f
cw_dnn_held dnn_held vss 2f
cw_dnn_inv dnn_inv vss 2f
cw_dnn_to_true dnn_to_true vss 2f
cw_dnn_to_bar dnn_to_bar vss 2f
cw_dnn_true dnn_true vss 2f
cw_dnn_bar dnn_bar vss 2f
cw_dnn_true_hp2 dnn_true_hp2 vss 2f
cw_dnn_bar_hp2 dnn_bar_hp2 vss 2f
cw_hp2n_up_drain hp2n_up_drain vss 2f
cw_hp2n_dn_drain hp2n_dn_drain vss 2f
.ends helper_cp

.subckt helper_cp_inverter out in vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends helper_cp_inverter

.subckt helper_cp_pass_gate in out vdd vss wn=1 wp=2
xn out vdd in vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out vss in vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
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

* unity-gain followers, 30 uA tails
* the dump's mismatch current shifts a follower by that current over its gm, hence three times the replica
* amplifiers' tail
.subckt helper_cp_nfet_follower in out nbias vdd vss
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xplus mirror in tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xminus out out tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xload out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
cw_tail tail vss 2f
cw_mirror mirror vss 2f
.ends helper_cp_nfet_follower

.subckt helper_cp_pfet_follower in out pbias vdd vss
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18 m=3 mult=3
xplus mirror in tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3 mult=3
xminus out out tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3 mult=3
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xload out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
cw_tail tail vss 2f
cw_mirror mirror vss 2f
.ends helper_cp_pfet_follower
