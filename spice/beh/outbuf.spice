* behavioural twin of outbuf: one sharp inverter with 100 ohm of output resistance

.subckt outbuf in clk_out vdd vss
bdrive drive vss v={v(vdd,vss)/2*(1 - tanh(12*(v(in,vss) - v(vdd,vss)/2)))}
rdrive drive clk_out 100
cin in vss 3f
.ends outbuf
