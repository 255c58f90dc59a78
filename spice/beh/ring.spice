* behavioural twin of ring: a quadrature oscillator whose rate follows vtune and the band
* band edges over vmid +- 0.3 v from the ring bench at tt, straight between them

.subckt ring vtune band0 band1 band2 band3 out tap vdd vss
.param cint=1p
bband code vss v={(v(band0,vss) > v(vdd,vss)/2) + 2*(v(band1,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2) + 8*(v(band3,vss) > v(vdd,vss)/2)}
blow low vss v=pwl(v(code,vss), 0,0.463,1,0.482,2,0.504,3,0.527,4,0.556,5,0.583,6,0.615,7,0.648,8,0.697,9,0.739,10,0.791,11,0.845,12,0.919,13,0.989,14,1.077,15,1.167)
bhigh high vss v=pwl(v(code,vss), 0,0.677,1,0.705,2,0.738,3,0.771,4,0.814,5,0.854,6,0.902,7,0.950,8,1.022,9,1.083,10,1.158,11,1.233,12,1.337,13,1.432,14,1.548,15,1.660)
bomega omega vss v={6.2831853*max(0.1, v(low,vss) + (v(high,vss) - v(low,vss))*(v(vtune,vss) - v(vdd,vss)/2 + 0.3)/0.6)}

* cos and sin states, with a slow pull towards unit amplitude
cx xs vss {cint}
cy ys vss {cint}
bx vss xs i={cint*1e9*(-v(omega,vss)*v(ys,vss) + 0.05*v(omega,vss)*(1 - v(xs,vss)^2 - v(ys,vss)^2)*v(xs,vss))}
by vss ys i={cint*1e9*(v(omega,vss)*v(xs,vss) + 0.05*v(omega,vss)*(1 - v(xs,vss)^2 - v(ys,vss)^2)*v(ys,vss))}

bout outi vss v={v(vdd,vss)/2*(1 + tanh(1.2*v(xs,vss)))}
* tap lags out by a third of a cycle, as one stage of three
btap tapi vss v={v(vdd,vss)/2*(1 + tanh(1.2*(v(xs,vss)*(-0.5) + v(ys,vss)*0.8660254)))}
rout outi out 50
rtap tapi tap 50
cvtune vtune vss 0.2p
.ic v(xs)=1 v(ys)=0
.ends ring
