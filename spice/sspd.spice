.subckt sspd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sspd_inv

* long channel for about 1 ns of delay in two stages
.subckt sspd_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sspd_slow

.subckt sspd_nand2 a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sspd_nand2

* drives the two pulse drivers alone; three in series, wide for a sharp edge into them at ss
.subckt sspd_nand3 a b c y vdd vss
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends sspd_nand3

* drives pulse or pulseb along the pump row, about 60 fF each with the switch gates
.subckt sspd_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends sspd_driver

.subckt sspd_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends sspd_nor2

* low-threshold switches, so that both halves conduct near vmid
.subckt sspd_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sspd_switch

.subckt sspd_track a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends sspd_track

.subckt sspd_steer a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sspd_steer

* pump unit: pair on the held dummy (ga) and sample (gb), output from the a side
.subckt sspd_unit ga gb out dump pulse pulseb nbase nbit0 nbit1 nbit2 pbias vdd vss

* tail, 4 + code cells of 1.33 uA
xtail0 src nbase vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xtail1 src nbit0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
xtail2 src nbit1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xtail4 src nbit2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* pair, moderate inversion for headroom above the tail at vmid
xma a ga src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb dump gb src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* standing current, half the tail a side; its mismatch is an offset only
xpa a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb dump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* a to the output during the pulse, to the clamp otherwise
xout a out pulse pulseb vdd vss sspd_steer
xdump a dump pulseb pulse vdd vss sspd_steer

.ends sspd_unit

* unity-gain clamp: nfet and pfet pairs in parallel cover the window and the helper's step;
* large input and mirror devices, because the multiplication follows the clamp's offset
.subckt sspd_clamp in out nbias pbias vdd vss
xnt ns nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 mult=18
xn1 nd in ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out out ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl1 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnl2 out nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpt ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xp1 pd in ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 out out ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl1 pd pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 out pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sspd_clamp

.subckt sspd ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias vdd vss

* bias, 0.67 uA a cell
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15
xpbn pbc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xpbp pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the timer has its own small bias line, so that its swing stays off the pump tails
xtmp ntm pbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmn ntm ntm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code bits
xc0 pcode0 pcode0b vdd vss sspd_inv
xc1 pcode1 pcode1b vdd vss sspd_inv
xc2 pcode2 pcode2b vdd vss sspd_inv
xs0 ibias pcode0 nbit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0z nbit0 pcode0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 ibias pcode1 nbit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1z nbit1 pcode1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 ibias pcode2 nbit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2z nbit2 pcode2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica tail sets the standing current at every code
xrt0 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrt1 pbias nbit0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
xrt2 pbias nbit1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xrt4 pbias nbit2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

* isolation inverter; the ring's tap swings slowly, so this threshold sets the triangle's duty and its mean
* against vmid: with a 1 um pfet the real ring's triangle sat 68 to 141 mV below vmid and CP1's charge at tt
* never crossed zero; with 2 um it never went below zero at ss; 1.25 um leaves it crossing at every corner
xisn iso tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp iso tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 0.7 ns of rc turns the edges into a triangle about their mean, linear through the lock point
xrf iso tri vss sky130_fd_pr__res_high_po w=0.69 l=19 m=1 mult=1
xcf tri vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1 mult=1

* quiet vmid for the dummy plate and the gate reset; it absorbs the dummy's 1 GHz current
xrv vmid vmidq vss sky130_fd_pr__res_high_po w=0.69 l=4 m=1 mult=1
xcv vss vmidq vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* clocks: track while ref is low, transfer after a non-overlap delay, pulse 2 ns after ref
xr1 ref refb vdd vss sspd_inv
xr2 refb refd vdd vss sspd_inv
xd1 refd d1 vdd vss sspd_inv
xd2 d1 late vdd vss sspd_inv
xtrk refd late trk vdd vss sspd_nor2
xtrkb trk trkb vdd vss sspd_inv
xxfb refd late xferb vdd vss sspd_nand2
xxf xferb xfer vdd vss sspd_inv
xd3 late d3 vdd vss sspd_slow
xd4 d3 start vdd vss sspd_slow

* sampler: a floating capacitor holds the triangle against the vmid dummy, then spreads across the
* pair's gates, so that the pair sees the difference with no common-mode step
xts tri ctop trk trkb vdd vss sspd_track
xtd vmidq cbot trk trkb vdd vss sspd_track
xcs1 ctop cbot sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1 mult=1
xcs2 cbot ctop sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1 mult=1
xrs samp vmidq trk trkb vdd vss sspd_switch
xrd dum vmidq trk trkb vdd vss sspd_switch
xxs ctop samp xfer xferb vdd vss sspd_track
xxd cbot dum xfer xferb vdd vss sspd_track
* samp and dum have no capacitors of their own: each carries about 37 fF of drawn wiring, more than the
* 20 fF MIMs that once stood here, and with both the sampled difference fell by a fifth

* pulse timer: held at vdd until start, then discharged by 8 uA for about 4 ns
xen ss_en ss_enb vdd vss sspd_inv
xact ss_enb hlp_act enable vdd vss sspd_nor2
xtr tmr start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti tmr ntm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xct tmr vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1 mult=1
xt1 tmr tdone vdd vss sspd_inv
xt2 tdone trun vdd vss sspd_inv
* pulse one stage and pulseb two from the nand3, through equal drivers; with pulse driven from pulseb its drawn
* bus made the edges 450 ps slow and 310 ps apart at ss, and the pumps' offset charge twice the schematic's
xpl start trun enable pn vdd vss sspd_nand3
xpi pn pulse vdd vss sspd_driver
xpm pn pm vdd vss sspd_inv
xpb pm pulseb vdd vss sspd_driver

* cp1 into vctrl, cp2 out of x
xu1 dum samp vctrl dump pulse pulseb ibias nbit0 nbit1 nbit2 pbias vdd vss sspd_unit
xu2 dum samp vctrl dump pulse pulseb ibias nbit0 nbit1 nbit2 pbias vdd vss sspd_unit
xu3 dum samp vctrl dump pulse pulseb ibias nbit0 nbit1 nbit2 pbias vdd vss sspd_unit
xu4 samp dum x dump pulse pulseb ibias nbit0 nbit1 nbit2 pbias vdd vss sspd_unit
xu5 samp dum x dump pulse pulseb ibias nbit0 nbit1 nbit2 pbias vdd vss sspd_unit

* clamp; 14 pF holds dump through each pulse, because its drift under the pumps' net current
* moves the multiplication; the MIM is four 16 um squares, as the kit's generator stops at 30 um
xclamp vctrl dump ibias pbc vdd vss sspd_clamp
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4 mult=4
xcdmos vss dump vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12

.ends sspd
