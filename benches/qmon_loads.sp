* quadrature monitor as the loop decks and bench quad hold it: its four swap cells alone
* With qmon_en low the Gilbert cell holds both swap enables at vss and the core draws no
* current, so these benches tie the enables to vss and leave the core out behind the open
* switches, which still load the four clocks as in the whole monitor. Bench qmon prints the
* current of the core that is left out (off_current_ua).

.subckt qmon vdd vss ck_i ck_ib ck_q ck_qb vbn vbp qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe qmon_out
xdirect_i vdd vss ck_i ck_ib qmon_chop vss p_p p_n qmon_swap
xdirect_q vdd vss ck_q ck_qb vss vss r_p r_n qmon_swap
xexchange_i vdd vss ck_i ck_ib qmon_chop vss r_p r_n qmon_swap
xexchange_q vdd vss ck_q ck_qb vss vss p_p p_n qmon_swap
.ends qmon
