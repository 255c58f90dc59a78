.subckt ring_stage in out pbias vtune sel0 sel1 sel2 sel3 vdd vss

* switching pair
xmn out in foot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=4 mult=4
xmp out in head vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=14 mult=14

* foot, a tuned part and a fixed part
* the fixed part beside the tuned one keeps the starving light, and the long channels keep flicker low
xtune foot vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.6 ad=0.841 as=0.841 pd=6.38 ps=6.38 m=4 mult=4
xfix foot vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.6 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4 mult=4

* head, a part mirrored from the replica and a fixed part
* wide for a low overdrive, so the mirror stays saturated at the top of the window
xhead head pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=8 mult=8
xhfix head vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=5 mult=5

* fixed load
xc out vss sky130_fd_pr__cap_mim_m3_1 w=5.595 l=5.595

* band bank, binary weighted from 22.7 fF
xc0 out bank0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
xc1 out bank1 sky130_fd_pr__cap_mim_m3_1 w=4.615 l=4.615
xc2 out bank2 sky130_fd_pr__cap_mim_m3_1 w=6.585 l=6.585
xc3 out bank3 sky130_fd_pr__cap_mim_m3_1 w=9.375 l=9.375
xs0 bank0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xs1 bank1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 mult=2
xs2 bank2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4
xs3 bank3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8 mult=8

* off-plate keepers, on while their bit is off
* each ties its plate to the output, so an off capacitor holds no charge and its plate stays inside the rails
* one minimum device a bit settles even the largest plate within tens of nanoseconds, and a larger one would only
* load out more in every band
xk0 bank0 sel0 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1 bank1 sel1 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 bank2 sel2 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 bank3 sel3 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cfoot foot vss 2f
chead head vss 2f
cbank0 bank0 vss 2f
cbank1 bank1 vss 2f
cbank2 bank2 vss 2f
cbank3 bank3 vss 2f

.ends ring_stage

.subckt ring vtune band0 band1 band2 band3 out tap vdd vss

* head bias replica, half the tuned foot's w/l into a diode of half the head
xrep pbias vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.9 ad=0.841 as=0.841 pd=6.38 ps=6.38 m=3 mult=3
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=4 mult=4

* band select, a low bit switches its capacitors in
xselp0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselp1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselp2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselp3 sel3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stages
x1 out tap pbias vtune sel0 sel1 sel2 sel3 vdd vss ring_stage
x2 tap mid pbias vtune sel0 sel1 sel2 sel3 vdd vss ring_stage
x3 mid out pbias vtune sel0 sel1 sel2 sel3 vdd vss ring_stage

* wire load, out and tap carry their stage's 5 fF and the port's 10 fF
cout out vss 15f
ctap tap vss 15f
cmid mid vss 5f
cpbias pbias vss 2f
csel0 sel0 vss 2f
csel1 sel1 vss 2f
csel2 sel2 vss 2f
csel3 sel3 vss 2f

.ends ring
