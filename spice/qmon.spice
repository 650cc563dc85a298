* quadrature monitor, buffered clocks to qmon_out

.subckt qmon vdd vss ck_i ck_ib ck_q ck_qb vbn vbp qmon_en qmon_chop qmon_exchange
+ qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe qmon_out

* swap cells, one closed gate between every clock and its Gilbert port
* The Q cells have swap tied low, so Q passes the same kind of gate as the chopped I.
* The direct pair conducts while qmon_exchange is low, the exchanging pair while it is high.
xdirect_i vdd vss ck_i ck_ib qmon_chop enable_direct p_p p_n qmon_swap
xdirect_q vdd vss ck_q ck_qb vss enable_direct r_p r_n qmon_swap
xexchange_i vdd vss ck_i ck_ib qmon_chop enable_exchange r_p r_n qmon_swap
xexchange_q vdd vss ck_q ck_qb vss enable_exchange p_p p_n qmon_swap

* detector, filter and hold
* The filter's second section holds while any code bit is high, so the successive
* approximation runs on a held level and the sequencer's code 0 opens it to track.
xgilbert vdd vss p_p p_n r_p r_n qmon_en qmon_exchange vbn det_p det_n
+ enable_direct enable_exchange qmon_gilbert
xfilter vdd vss qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 det_p det_n filt_p filt_n
+ qmon_rc

* threshold and decision
xladder vdd vss qmon_en vbn qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4
+ ref_p ref_n qmon_ladder
xcmp vdd vss filt_p filt_n ref_p ref_n qmon_strobe qmon_en qmon_out qmon_cmp

.ends qmon
