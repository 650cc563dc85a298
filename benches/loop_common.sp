* whole IP on transistors with its bench loads, shared by the loop decks

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/analog_top.spice

.param band=4 vpreset=0.9
.param lcoil=2n qcoil=10 fcoil=4g ccoil=20f

vdd vdd 0 {vdd}

* reference: 125 MHz, 100 ps edges, 50 ohm and 1 pF of pad and wire
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p

* logic outputs at manual-mode levels, each through a gate's output resistance
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*floor(band/4)}
vpark park_drive 0 0
vcpen cp_en_drive 0 {vdd}
vqmon qmon_drive 0 0
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k
rpark park_drive park 2k
rcpen cp_en_drive cp_en 2k
rqmon_en qmon_drive qmon_en 2k
rqmon_chop qmon_drive qmon_chop 2k
rqmon_exchange qmon_drive qmon_exchange 2k
rqmon_code0 qmon_drive qmon_code0 2k
rqmon_code1 qmon_drive qmon_code1 2k
rqmon_code2 qmon_drive qmon_code2 2k
rqmon_code3 qmon_drive qmon_code3 2k
rqmon_code4 qmon_drive qmon_code4 2k
rqmon_strobe qmon_drive qmon_strobe 2k

* coils: pi models, Q coil 0.2 % above the I coil
lcoil_i li_p coil_i {lcoil}
rcoil_i coil_i li_n {6.2832*fcoil*lcoil/qcoil}
ccoil_ip li_p 0 {ccoil}
ccoil_in li_n 0 {ccoil}
lcoil_q lq_p coil_q {1.002*lcoil}
rcoil_q coil_q lq_n {6.2832*fcoil*1.002*lcoil/qcoil}
ccoil_qp lq_p 0 {ccoil}
ccoil_qn lq_n 0 {ccoil}

* clock distribution and logic loads
cck_i ck_i 0 120f
cck_ib ck_ib 0 120f
cck_q ck_q 0 120f
cck_qb ck_qb 0 120f
cclk_logic clk_logic 0 20f
cref_buf ref_buf 0 10f

xip vdd 0 refpad ck_i ck_ib ck_q ck_qb li_p li_n lq_p lq_n band0 band1 band2 park cp_en
+ qmon_en qmon_chop qmon_exchange qmon_code0 qmon_code1 qmon_code2 qmon_code3 qmon_code4 qmon_strobe
+ clk_logic ref_buf qmon_out cadquadclock_analog

.option method=trap
