* feedback divider, tank to fb (divide by 32) and clk_logic (divide by 64)

.subckt divider vdd vss li_p li_n lq_p lq_n fb clk_logic vbn

* input buffers
xbuf_i vdd vss li_p li_n ck_p ck_n vbn div_inbuf
xbuf_q vdd vss lq_p lq_n dq_p dq_n vbn div_inbuf

* dummy load on the q buffer
* the q buffer is there only to load the q tank like the i tank. Its outputs carry 21 fF mim caps
* where the i buffer drives div2_cml's clock inputs, about half that. The neutralized pair keeps
* the two input capacitances within 0.3 % of each other at every corner all the same.
xload_p dq_p vss sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1
xload_n dq_n vss sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1 m=1

* cml divide by two
xhalf vdd vss ck_p ck_n half_p half_n vbn div2_cml

* tspc chain
xconv vdd vss half_p half_n half vbn cml2cmos
xdiv16 vdd vss half fb tspc_div16
xdiv2 vdd vss fb clk_logic tspc_div2

.ends divider
