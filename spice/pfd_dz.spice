.subckt pfd_dz ref div hlp_en up dn hlp_act vdd vss

* input buffers
xref_in ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
xref_drive ref_n vss vss vdd vdd ref_pfd sky130_fd_sc_hd__inv_2
xref_flag_in ref vss vss vdd vdd ref_flag_n sky130_fd_sc_hd__inv_1
xref_flag_drive ref_flag_n vss vss vdd vdd ref_flag sky130_fd_sc_hd__inv_1
xdiv_in div vss vss vdd vdd div_n sky130_fd_sc_hd__inv_1
xdiv_drive div_n vss vss vdd vdd div_pfd sky130_fd_sc_hd__inv_2
xdiv_dummy div vss vss vdd vdd div_dummy sky130_fd_sc_hd__inv_1 $ matches the second load on ref

* phase-frequency detector
xup_ff ref_pfd vdd reset_n vss vss vdd vdd up_raw sky130_fd_sc_hd__dfrtp_1
xdn_ff div_pfd vdd reset_n vss vss vdd vdd dn_raw sky130_fd_sc_hd__dfrtp_1
xboth up_raw dn_raw vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xreset_delay both_n vss vss vdd vdd both_delayed sky130_fd_sc_hd__buf_1 $ reset pulse 0.29 to 0.51 ns over corners
xreset_enable both_delayed hlp_en vss vss vdd vdd reset_n sky130_fd_sc_hd__and2_1

* up dead zone
xup_gate up_raw vss vss vdd vdd up_gate sky130_fd_sc_hd__buf_1
xup_delay0 up_gate vss vss vdd vdd up_delay0 sky130_fd_sc_hd__dlygate4sd3_1 $ long-channel cell, 0.31 to 0.43 ns over corners
xup_stage1 up_delay0 up_gate vss vss vdd vdd up_stage1 sky130_fd_sc_hd__and2_1 $ five gated stages cancel the reset path over corners and empty the line as the pulse ends
xup_stage2 up_stage1 up_gate vss vss vdd vdd up_stage2 sky130_fd_sc_hd__and2_1
xup_stage3 up_stage2 up_gate vss vss vdd vdd up_stage3 sky130_fd_sc_hd__and2_1
xup_stage4 up_stage3 up_gate vss vss vdd vdd up_stage4 sky130_fd_sc_hd__and2_1
xup_stage5 up_stage4 up_gate vss vss vdd vdd up_inner sky130_fd_sc_hd__and2_1
xup_delay1 up_inner vss vss vdd vdd up_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xup_delay2 up_delay1 vss vss vdd vdd up_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xup_delay3 up_delay2 vss vss vdd vdd up_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xup_delay4 up_delay3 vss vss vdd vdd up_delay4 sky130_fd_sc_hd__buf_1 $ keeps the outer zone 0.85 ns beyond the inner at ff
xup_outer up_delay4 up_gate vss vss vdd vdd up_outer sky130_fd_sc_hd__and2_1
xup_select flag up_pulse vss vss vdd vdd up_select sky130_fd_sc_hd__or2_1 $ holds the inner zone until a pulse ends
xup_zone up_inner up_select up_outer vss vss vdd vdd up_pulse sky130_fd_sc_hd__a21o_1
xup_drive up_pulse vss vss vdd vdd up sky130_fd_sc_hd__buf_2

* dn dead zone
xdn_gate dn_raw vss vss vdd vdd dn_gate sky130_fd_sc_hd__buf_1
xdn_delay0 dn_gate vss vss vdd vdd dn_delay0 sky130_fd_sc_hd__dlygate4sd3_1 $ long-channel cell, 0.31 to 0.43 ns over corners
xdn_stage1 dn_delay0 dn_gate vss vss vdd vdd dn_stage1 sky130_fd_sc_hd__and2_1 $ five gated stages cancel the reset path over corners and empty the line as the pulse ends
xdn_stage2 dn_stage1 dn_gate vss vss vdd vdd dn_stage2 sky130_fd_sc_hd__and2_1
xdn_stage3 dn_stage2 dn_gate vss vss vdd vdd dn_stage3 sky130_fd_sc_hd__and2_1
xdn_stage4 dn_stage3 dn_gate vss vss vdd vdd dn_stage4 sky130_fd_sc_hd__and2_1
xdn_stage5 dn_stage4 dn_gate vss vss vdd vdd dn_inner sky130_fd_sc_hd__and2_1
xdn_delay1 dn_inner vss vss vdd vdd dn_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdn_delay2 dn_delay1 vss vss vdd vdd dn_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdn_delay3 dn_delay2 vss vss vdd vdd dn_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xdn_delay4 dn_delay3 vss vss vdd vdd dn_delay4 sky130_fd_sc_hd__buf_1 $ keeps the outer zone 0.85 ns beyond the inner at ff
xdn_outer dn_delay4 dn_gate vss vss vdd vdd dn_outer sky130_fd_sc_hd__and2_1
xdn_select flag dn_pulse vss vss vdd vdd dn_select sky130_fd_sc_hd__or2_1 $ holds the inner zone until a pulse ends
xdn_zone dn_inner dn_select dn_outer vss vss vdd vdd dn_pulse sky130_fd_sc_hd__a21o_1
xdn_drive dn_pulse vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* activity latch and flag
* the clear follows the flag sample and ends before a dn pulse that spans the ref edge,
* so such a pulse sets the latch again and also counts in the next cycle
xclear_start ref_flag vss vss vdd vdd ref_flag_inverted sky130_fd_sc_hd__inv_1
xclear_end ref_flag vss vss vdd vdd ref_flag_late sky130_fd_sc_hd__dlygate4sd3_1
xclear ref_flag_inverted ref_flag_late hlp_en vss vss vdd vdd clear_n sky130_fd_sc_hd__o21a_1
xactivity up_pulse dn_pulse clear_n activity vdd vss pfd_dz_latch
xflag_ff ref_flag activity hlp_en vss vss vdd vdd flag sky130_fd_sc_hd__dfrtp_1
xflag_drive flag vss vss vdd vdd hlp_act sky130_fd_sc_hd__buf_2

* wire load
cref_n ref_n vss 2f
cref_pfd ref_pfd vss 2f
cref_flag_n ref_flag_n vss 2f
cref_flag ref_flag vss 2f
cdiv_n div_n vss 2f
cdiv_pfd div_pfd vss 2f
cdiv_dummy div_dummy vss 2f
cup_raw up_raw vss 2f
cdn_raw dn_raw vss 2f
cboth_n both_n vss 2f
cboth_delayed both_delayed vss 2f
creset_n reset_n vss 2f
cup_gate up_gate vss 2f
cup_delay0 up_delay0 vss 2f
cup_stage1 up_stage1 vss 2f
cup_stage2 up_stage2 vss 2f
cup_stage3 up_stage3 vss 2f
cup_stage4 up_stage4 vss 2f
cup_inner up_inner vss 2f
cup_delay1 up_delay1 vss 2f
cup_delay2 up_delay2 vss 2f
cup_delay3 up_delay3 vss 2f
cup_delay4 up_delay4 vss 2f
cup_outer up_outer vss 2f
cup_select up_select vss 2f
cup_pulse up_pulse vss 2f
cup up vss 10f
cdn_gate dn_gate vss 2f
cdn_delay0 dn_delay0 vss 2f
cdn_stage1 dn_stage1 vss 2f
cdn_stage2 dn_stage2 vss 2f
cdn_stage3 dn_stage3 vss 2f
cdn_stage4 dn_stage4 vss 2f
cdn_inner dn_inner vss 2f
cdn_delay1 dn_delay1 vss 2f
cdn_delay2 dn_delay2 vss 2f
cdn_delay3 dn_delay3 vss 2f
cdn_delay4 dn_delay4 vss 2f
cdn_outer dn_outer vss 2f
cdn_select dn_select vss 2f
cdn_pulse dn_pulse vss 2f
cdn dn vss 10f
cref_flag_inverted ref_flag_inverted vss 2f
cref_flag_late ref_flag_late vss 2f
cclear_n clear_n vss 2f
cactivity activity vss 2f
cflag flag vss 2f
chlp_act hlp_act vss 10f
.ends pfd_dz

.subckt pfd_dz_latch set_up set_dn clear_n activity vdd vss
xmset_up state set_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set wins over the clear pfet
xmset_dn state set_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclear state clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout_n activity state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmout_p activity state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold_n state activity vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmhold_p state activity vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cstate state vss 2f $ wire load
.ends pfd_dz_latch
