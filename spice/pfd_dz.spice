.subckt pfd_dz ref div hlp_en up dn up_near dn_near hlp_act vdd vss

* phase-frequency detector
xup_flop ref reset up_state vdd vss pfd_dz_flop
xdn_flop div reset dn_state vdd vss pfd_dz_flop
xmdiv_load vss div vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.9 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ matches the flag register's clock load on ref

* reset when both flops are set or the helper is disabled
xmreset_up reset_stack up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmreset_dn reset_early dn_state reset_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmreset_enable reset_early hlp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrelease_up reset_early up_state release_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrelease_dn reset_early dn_state release_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrelease_enable release_stack hlp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset delay
* the same ramp and low-threshold detector as the zone taps, so that the reset path tracks them over corners
* and a dn pulse across the ref edge outlasts the flag's switch
xreset_drive reset_slow reset_early vdd vss pfd_dz_inverter wn=1 wp=2
xr_reset reset_slow reset_ramp vss sky130_fd_pr__res_high_po w=0.35 l=8
xc_reset vss reset_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_detect reset reset_ramp vdd vss pfd_dz_detector

* dead zones
xup_zone up_state hlp_act up up_near vdd vss pfd_dz_zone
xdn_zone dn_state hlp_act dn dn_near vdd vss pfd_dz_zone

* activity in the reference cycle
* a flop of the detector's kind: set while up or dn is high, cleared by ref_late unless a pulse is still high
xref_invert ref_n ref vdd vss pfd_dz_inverter
xref_delay ref_late ref_n vdd vss pfd_dz_inverter_long
xenable_invert enable_n hlp_en vdd vss pfd_dz_inverter
xmarm_up arm_stack up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarm_dn arm_clock dn arm_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarm_clock activity_arm ref_late arm_clock vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next to the arm node, so a pulse's end shares no charge into it
xmdisarm_up activity_arm up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets on a pulse that crosses vdd/2, as the whole-loop count reads it
xmdisarm_dn activity_arm dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmactive activity activity_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidle_clock activity ref_late idle_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidle_arm idle_stack activity_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidle_enable activity enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flag register, true single-phase clock, on the rising ref edge
xmsample_high sample_stack activity vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsample_clock sample ref sample_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsample_low sample activity vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold_charge hold ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhold_sample hold sample hold_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhold_clock hold_stack ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmflag_clear flag_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmflag_clock flag_n ref flag_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmflag_hold flag_stack hold enable_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmflag_enable enable_stack hlp_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmflag_reset flag_n hlp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper while hlp_en is low
xmkeep_high flag_n hlp_act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkeep_low flag_n hlp_act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_drive hlp_act flag_n vdd vss pfd_dz_inverter wn=1 wp=2

* wire load
cup_state up_state vss 2f
cdn_state dn_state vss 2f
creset_early reset_early vss 2f
creset_slow reset_slow vss 2f
creset_ramp reset_ramp vss 2f
creset reset vss 2f
cref_n ref_n vss 2f
cref_late ref_late vss 2f
cenable_n enable_n vss 2f
cactivity_arm activity_arm vss 2f
cactivity activity vss 2f
csample sample vss 2f
chold hold vss 2f
cflag_n flag_n vss 2f
cup up vss 10f
cdn dn vss 10f
cup_near up_near vss 10f
cdn_near dn_near vss 10f
chlp_act hlp_act vss 10f
.ends pfd_dz

* set on the rising clock edge, held set while reset is high
.subckt pfd_dz_flop clock reset state vdd vss
xmarm_reset arm_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarm_clock arm clock arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdisarm arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclear state arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges state and both taps fast, for a sharp end of a long pulse
xmset_clock state clock set_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmset_arm set_stack arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
carm arm vss 2f
.ends pfd_dz_flop

* pulse = raw pulse (state low) less the zone: outer, or inner while flag is high, held once started
* near = the part of the pulse before the outer tap, which only a pulse of the inner zone has
.subckt pfd_dz_zone state flag pulse near vdd vss

* taps
* high_po resistors into gate or mim capacitance, read by low-threshold detectors on the falling ramp:
* the delay follows the resistor, which spreads far less over corners than gate delays
xr_inner state inner_ramp vss sky130_fd_pr__res_high_po w=0.35 l=31
xc_inner vss inner_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_outer state outer_ramp vss sky130_fd_pr__res_high_po w=0.35 l=39
xc_outer outer_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=1 mult=1
xinner_tap inner inner_ramp vdd vss pfd_dz_detector
xouter_tap outer outer_ramp vdd vss pfd_dz_detector
xmkeep state inner vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds state and the taps at vdd between pulses

* zone gate
xmwait_outer wait_outer outer vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmwait_hold wait_hold pulse wait_outer vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmwait_inner wait inner wait_hold vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmwait_flag wait flag wait_hold vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgo_outer wait outer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgo_hold wait pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgo_inner wait inner go_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgo_flag go_stack flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
xmpulse_state pulse_stack state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpulse_wait pulse wait pulse_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmidle_state pulse state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmidle_wait pulse wait vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* near output
* the outer tap rises before wait falls in the outer zone, so near stays low through such a pulse
xmnear_outer near_stack_outer outer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnear_state near_stack_state state near_stack_outer vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnear_wait near wait near_stack_state vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfar_outer near outer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfar_state near state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfar_wait near wait vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load
cinner_ramp inner_ramp vss 2f
couter_ramp outer_ramp vss 2f
cinner inner vss 2f
couter outer vss 2f
cwait wait vss 2f
cnear_stack_outer near_stack_outer vss 2f
cnear_stack_state near_stack_state vss 2f
.ends pfd_dz_zone

.subckt pfd_dz_inverter out in vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_dz_inverter

.subckt pfd_dz_inverter_long out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_dz_inverter_long

* low-threshold inverter, so that it trips early on the ramp, where the ramp is steep
.subckt pfd_dz_detector out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_dz_detector
