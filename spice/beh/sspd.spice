* behavioural twin of sspd: track and hold of the inverted tap, and a pulse of two pumps in a 3 to 2 ratio

.subckt sspd ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias vdd vss
.param gm_unit=4.4u limit_unit=1.6u vdd_level=1.8
rbias ibias vss 60k

* isolation inverter and sampler, tracking while ref is low
binv inv vss v={v(vdd,vss)/2*(1 - tanh(8*(v(tap,vss) - v(vdd,vss)/2)))}
rinv inv invr 200
ssample invr held ref vss sspd_switch
chold held vss 50f

* a 1 ns pulse after ref rises, while ss_en is high and hlp_act low
aadc [ref ss_en hlp_act] [dref den dact] sspd_adc
adelay dref dlate sspd_delay
alaten dlate dlaten sspd_inv
aactn dact dactn sspd_inv
apulse [dref dlaten den dactn] dpulse sspd_and
adac [dpulse] [pulse] sspd_dac

* unit count sets the ratio: three units on vctrl, two on x
bcode scale vss v={4 + (v(pcode0,vss) > v(vdd,vss)/2) + 2*(v(pcode1,vss) > v(vdd,vss)/2) + 4*(v(pcode2,vss) > v(vdd,vss)/2)}
bcp1 vss vctrl i={3*v(pulse,vss)/v(vdd,vss)*v(scale,vss)/7*limit_unit*tanh(gm_unit*(v(held,vss) - v(vmid,vss))/limit_unit)}
bcp2 x vss i={2*v(pulse,vss)/v(vdd,vss)*v(scale,vss)/7*limit_unit*tanh(gm_unit*(v(held,vss) - v(vmid,vss))/limit_unit)}

.model sspd_switch sw(vt=0.9 vh=0.05 ron=1e12 roff=400)
.model sspd_adc adc_bridge(in_low={vdd_level/2 - 0.05} in_high={vdd_level/2 + 0.05} rise_delay=1e-12 fall_delay=1e-12)
.model sspd_dac dac_bridge(out_low=0 out_high={vdd_level} out_undef={vdd_level/2} t_rise=50e-12 t_fall=50e-12)
.model sspd_delay d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model sspd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sspd_and d_and(rise_delay=50e-12 fall_delay=50e-12)
.ends sspd
