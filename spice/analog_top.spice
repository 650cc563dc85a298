* cadquadclock analog top

.subckt cadquadclock_analog vdd vss ref ck_i ck_ib ck_q ck_qb li_p li_n lq_p lq_n
+ band0 band1 band2 park cp_en qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe
+ clk_logic ref_buf qmon_out

* bias
xbias vdd vss vbn vbp bias_cgm

* reference path and detector
xrefbuf vdd vss ref ref_buf refbuf
xpfd vdd vss ref_buf fb up upb dn dnb pfd_tspc

* pump and filter
xpump vdd vss up upb dn dnb cp_en vbn vbp vcp pump
xfilter vss vcp vc1 vctrl filter
xpark vdd vss park vctrl vc1 park

* oscillator
xqvco vdd vss li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco

* feedback divider
xdivider vdd vss li_p li_n lq_p lq_n fb clk_logic vbn divider

* output buffers, inputs swapped for the complements
xbuf_i vdd vss li_p li_n ck_i vbn clkbuf
xbuf_ib vdd vss li_n li_p ck_ib vbn clkbuf
xbuf_q vdd vss lq_p lq_n ck_q vbn clkbuf
xbuf_qb vdd vss lq_n lq_p ck_qb vbn clkbuf

* quadrature monitor on the four clocks
xqmon vdd vss ck_i ck_ib ck_q ck_qb vbn vbp qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe qmon_out qmon

.ends
