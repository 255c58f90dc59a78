* andsam: top level of the sub-sampling ring pll, wiring only

.subckt andsam ref iref band0 band1 band2 band3 pcode0 pcode1 pcode2 n25 hold ss_en hlp_en clk_out div hlp_act vdd vss

xbias iref ibias_ss ibias_hp vmid vdd vss bias
xring vtune band0 band1 band2 band3 out tap vdd vss ring
xoutbuf out clk_out vdd vss outbuf
xdivider out n25 div vdd vss divider
xpfd ref div hlp_en up dn up_near dn_near hlp_act vdd vss pfd_dz
xsspd ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias_ss vdd vss sspd
xhelper up dn up_near dn_near vctrl x ibias_hp vdd vss helper_cp
xfilter vctrl x vtune vmid hold vdd vss filter

.ends andsam
