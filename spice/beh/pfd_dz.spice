* behavioural twin of pfd_dz: a digital pfd with two dead zones, the near part of inner-zone pulses and the activity flag

.subckt pfd_dz ref div hlp_en up dn up_near dn_near hlp_act vdd vss
.param vdd_level=1.8 inner=0.45e-9 outer=1.5e-9
aadc [ref div hlp_en] [dref ddiv den] pfd_dz_adc
aone one pfd_dz_one
adisable den denn pfd_dz_inv

* phase-frequency detector with a reset delay
aup one dref NULL reset qup NULL pfd_dz_dff
adn one ddiv NULL reset qdn NULL pfd_dz_dff
aboth [qup qdn] both pfd_dz_reset_and
areset [both denn] reset pfd_dz_or

* dead zones: the raw pulse less the zone of the present state
aup_inner qup qup_inner pfd_dz_inner
aup_outer qup qup_outer pfd_dz_outer
adn_inner qdn qdn_inner pfd_dz_inner
adn_outer qdn qdn_outer pfd_dz_outer
aui [qup qup_inner state] ui pfd_dz_and3
auo [qup qup_outer staten] uo pfd_dz_and3
adi [qdn qdn_inner state] di pfd_dz_and3
ado [qdn qdn_outer staten] do pfd_dz_and3
aupo [ui uo] upo pfd_dz_or
aup_outer_n qup_outer qup_outer_n pfd_dz_inv
adn_outer_n qdn_outer qdn_outer_n pfd_dz_inv
aun [ui qup_outer_n] un pfd_dz_and
adn_near [di qdn_outer_n] dn_near_digital pfd_dz_and
adno [di do] dno pfd_dz_or

* activity in the cycle before each rising ref edge selects the zone and is the flag
aany [upo dno] any pfd_dz_or
aact one any NULL clear act NULL pfd_dz_dff
astate act dref NULL denn state staten pfd_dz_dff
arefd dref drefd pfd_dz_clear_delay
arefdn drefd drefdn pfd_dz_inv
aedge [dref drefdn] edge pfd_dz_and
aclear [edge denn] clear pfd_dz_or

adac [upo dno un dn_near_digital state] [up dn up_near dn_near hlp_act] pfd_dz_dac
.model pfd_dz_adc adc_bridge(in_low={vdd_level/2 - 0.05} in_high={vdd_level/2 + 0.05} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dz_dac dac_bridge(out_low=0 out_high={vdd_level} out_undef={vdd_level/2} t_rise=40e-12 t_fall=40e-12)
.model pfd_dz_one d_pullup
.model pfd_dz_dff d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_dz_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dz_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dz_and3 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dz_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dz_reset_and d_and(rise_delay=150e-12 fall_delay=150e-12)
.model pfd_dz_inner d_buffer(rise_delay={inner} fall_delay={inner})
.model pfd_dz_outer d_buffer(rise_delay={outer} fall_delay={outer})
.model pfd_dz_clear_delay d_buffer(rise_delay=50e-12 fall_delay=50e-12)
.ends pfd_dz
