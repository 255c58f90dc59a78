.subckt outbuf in clk_out vdd vss

* inverter chain, tapered by three
* the input nfet is low-vt because a narrow standard nfet spreads the switching point about three times as much under
* mismatch, and the ring's slow edges turn that spread into duty error
* the narrow pfet of the second stage offsets the low switching point of the first
xm1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 s1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2
xm6 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 clk_out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=6 mult=6
xm8 clk_out s3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2

* wire load
cs1 s1 vss 2f
cs2 s2 vss 2f
cs3 s3 vss 2f
cout clk_out vss 10f

.ends outbuf
