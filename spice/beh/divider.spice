* behavioural twin of divider: digital dividers by 25 and 20, chosen by n25

.subckt divider in n25 div vdd vss
.param vdd_level=1.8
aadc [in n25] [din dsel] divider_adc
adiv25 din d25 divider_by25
adiv20 din d20 divider_by20
ainv dsel dseln divider_inv
aand25 [d25 dsel] s25 divider_and
aand20 [d20 dseln] s20 divider_and
aor [s25 s20] dout divider_or
adac [dout] [div] divider_dac
.model divider_adc adc_bridge(in_low={vdd_level/2 - 0.05} in_high={vdd_level/2 + 0.05} rise_delay=1e-12 fall_delay=1e-12)
.model divider_dac dac_bridge(out_low=0 out_high={vdd_level} out_undef={vdd_level/2} t_rise=60e-12 t_fall=60e-12)
.model divider_by25 d_fdiv(div_factor=25 high_cycles=12 i_count=0 rise_delay=100e-12 fall_delay=100e-12)
.model divider_by20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=100e-12 fall_delay=100e-12)
.model divider_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model divider_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divider_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends divider
