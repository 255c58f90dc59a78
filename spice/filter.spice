* loop filter and its hold switches to vmid

.subckt filter vctrl x vtune vmid hold vdd vss

* r1 3.3 k and r3 1.1 k, head resistance included
xr1 vctrl x vss sky130_fd_pr__res_high_po w=1.41 l=13.12 mult=1
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=3.57 mult=1

* c1 36 pF as twenty 1.8 pF units, c2 1.35 pF, c3 0.2 pF (the ring input adds about 0.3 pF)
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=20 mult=20
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.83 l=25.83 m=1 mult=1
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1 mult=1

* hold drive
xhold_inverter hold_bar hold vdd vss filter_inverter wn=0.5 wp=1
xhold_buffer hold_true hold_bar vdd vss filter_inverter wn=1 wp=2

* hold switches
* low-vt devices, because standard ones barely conduct at mid-rail when slow and hot; off, the rails hold their gates far past cut-off
xhold_x_n x hold_true vmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhold_x_p x hold_bar vmid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold_vctrl_n vctrl hold_true vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_vctrl_p vctrl hold_bar vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
cw_vtune vtune vss 10f
cw_hold_bar hold_bar vss 2f
cw_hold_true hold_true vss 2f
.ends filter

.subckt filter_inverter out in vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends filter_inverter
