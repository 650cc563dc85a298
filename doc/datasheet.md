# cadquadclock datasheet

cadquadclock is a 4.000 GHz quadrature clock generator for a four-lane, 8 Gb/s half-rate serial receiver on SKY130. It is an integer-N charge-pump PLL with a 125 MHz reference and a divide ratio of 32. A parallel-coupled quadrature LC VCO makes I and Q directly. Its coupling transistors are driven through series res_high_po resistors that form RC phase shifters with the coupling gates, which brings the coupling phase toward zero. Four CML-to-CMOS buffers drive ck_i, ck_ib, ck_q and ck_qb into 120 fF of clock distribution each. The I phases clock the data samplers and the Q phases the edge samplers.

A synthesised logic block, clocked at 62.5 MHz from the feedback divider, runs the start-up sequence, a binary band search, lock and loss-of-lock detection, a register file and the quadrature monitor. The IP runs from 1.71 to 1.89 V over -40 to 125 C.

```
 ref -> refbuf -> pfd_tspc -up/dn-> pump -> filter -vctrl-> qvco: core I <-coupling-> core Q
                     ^                         ^                 | li_p,li_n      | lq_p,lq_n
                     | fb 125 MHz              | park            +-> clkbuf x2    +-> clkbuf x2 -> ck_i ck_ib ck_q ck_qb
                     |                         |                 v                v                        |
 tspc_div16 <- cml2cmos <- div2_cml <- div_inbuf (I)         div_inbuf (Q, dummy load)                     v
     | tspc_div2                                                       qmon: swap cells, Gilbert cell, RC filter,
     v clk_logic 62.5 MHz to the logic                                       StrongARM comparator, ladder
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref | input | 125 MHz CMOS reference |
| ck_i, ck_ib, ck_q, ck_qb | output | 4.000 GHz CMOS clocks, Q lagging I by 90 degrees, 120 fF each |
| li_p, li_n, lq_p, lq_n | analog | tank nodes of the I and Q cores, to their coils (about 2 nH differential, Q of 10) |
| rst_n | input | asynchronous reset, active low |
| reg_clk, reg_wr, reg_addr[3:0], reg_wdata[7:0] | input | host register port, up to 50 MHz |
| reg_rdata[7:0] | output | register read data, reg_clk domain |
| lock, cal_fail | output | status, reg_clk domain |

reg_clk must run continuously at 5 MHz or more whenever lock is used, because a watchdog in the reg_clk domain clears lock when clk_logic stops. The register file leaves reset through its own synchroniser, so writes in the first two reg_clk cycles after rst_n rises are ignored. reg_rdata is registered and shows the register addressed in the previous reg_clk cycle.

Between the logic and the analog top run band[2:0], park, cp_en, qmon_en, qmon_chop, qmon_exchange, qmon_code[4:0] and qmon_strobe from the logic, and clk_logic, ref_buf and qmon_out into it. Every logic output is a flip-flop output in the clk_logic domain.

## Operating modes

### Reset and start-up

While rst_n is low every register holds its reset value, the band is 000, park is open and the pump is off. The VCO starts from bias_cgm alone, so clk_logic runs shortly after power-up whatever the logic does. After rst_n rises the sequencer waits 64 clk_logic cycles for the bias, then closes park, which pulls vctrl and the C1 node to vdd/2 through a poly divider, disables the pump, and waits 1 us.

### Band search

Each bit is set from the top. A trial waits 16 clk_logic cycles, then counts reference edges over 256 feedback cycles with a Gray-coded counter in the reference domain. Fewer than 256 edges means the VCO is fast, so the bit is kept. A trial counts only if the reference ran through the whole window. The window is checked in eight parts of 16 clk_logic cycles, which a running reference fills to within 2 edges of each other, and it must count at least 200 edges in all. A trial that fails either check is repeated on the same band, so a reference that starts or pauses inside a window never picks a band, and cal_fail is shown while the windows count fewer than 200 edges. The counts of the last trial that read fast and the last that read slow are kept, which are those of the result r and of r+1 (code 000 gets a fourth trial), and the search keeps whichever counted nearer 256. One count is 0.39 %, about 16 MHz, and a band step about 5 counts. If the chosen count is more than 3 counts off, no band reaches the target, so cal_fail is set and the loop is closed on that band.

### Lock

After the search park opens and the pump is enabled. Lock is declared after two successive windows within 1 count of 256, and never while the chosen band is out of reach. If lock is not declared within eight windows of the band choice (or of entering manual mode), cal_fail is set, and a lock declared later clears it. This time-out ends at the first lock, so a later loss of lock shows on lock alone and the loop locks again when it can. Loss of lock is one window more than 4 counts off, or a running sum of (count - 256) over the last four windows beyond 2, which catches a loop slipping a cycle every few microseconds. A stopped reference counts zero in a window that clk_logic still closes.

### Relock

With the register bit relock set, a loss of lock, a band out of reach or a lock time-out starts the band search again at the next window end. Writing 1 to control bit 3 starts a new search at any time outside manual mode.

### Manual

The register bit manual holds the loop closed on the band register's code, with park open and the pump on. Entering manual during the bias wait takes over at its last cycle, so park never closes. Lock and loss of lock are still judged in manual mode. The transistor lock benches hold the logic's outputs at the manual-mode levels.

### Monitors

Writing 1 to control bit 2 starts the quadrature monitor. The logic raises qmon_en and makes four successive-approximation conversions of 5 bits each, with qmon_chop low and high, each with qmon_exchange low and high. The chop swaps I and Ī in a swap cell while Q passes an identical cell held straight, and the exchange swaps I and Q between the Gilbert cell's two ports. The readings with chop high count negative, so the detector's and comparator's offsets and the difference between the ports cancel, and the skew register holds the sum of the four signed readings. Code 16 is 90 degrees. One code step, the ladder step over the detector slope of "Quadrature monitor", is about 1 degree (0.94 to 1.06 at tt, ss and ff, bench `qmon`, `signoff sim` 2026-12-25, schematics) for the clocks of bench `qmon`, which are ideal sources through inverters, and 0.87 degree of rising-edge skew at tt from the four clock buffers (bench `qmon_buffered`, `signoff sim` 2026-12-25, schematics). A conversion sequence takes 477 clk_logic cycles (7.6 us), and qmon_en falls at its end, so the monitor draws no current in normal operation.

The frequency monitor keeps the feedback count of the last window (256 at 4.000 GHz, one count 15.6 MHz).

## Registers

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 manual, 1 relock, 2 monitor start (reads busy), 3 recalibrate | read and write; bits 2 and 3 are commands | 0 | manual holds the loop on the band register's code with park open and the pump on; relock restarts the search after a loss of lock, a band out of reach or a lock time-out; writing 1 to bit 2 starts a monitor conversion, to bit 3 a new band search |
| 0x1 | band | 2:0 | read and write | 0 | band code for manual mode |
| 0x2 | status | 0 lock, 1 cal_fail, 2 search running, 3 busy, 6:4 band in use | read | 0 | |
| 0x3, 0x4 | frequency | 0x3 bits 7:0, 0x4 bit 0 (bit 8) | read | 0 | feedback count of the last window, 256 at 4.000 GHz |
| 0x5 | trial select | 2:0 | read and write | 0 | band code whose trial count 0x6 and 0x7 show |
| 0x6, 0x7 | trial count | 0x6 bits 7:0, 0x7 bit 0 (bit 8), 0x7 bit 1 held | read | 0 | the count of the selected code when it is r or r+1 of the last completed search, and whether it is held; other codes read as not held |
| 0x8 | monitor skew | 7:0, signed | read | 0 | sum of the four signed monitor readings, in quarter degrees |
| 0x9 to 0xC | monitor codes 0 to 3 | 4:0 | read | 0 | the four conversions' codes: 0 chop and exchange low, 1 exchange high, 2 chop high, 3 both high |
| 0xD | state | 2:0 state, 3 out of reach, 4 lock time-out, 5 no reference | read | 0 | sequencer state: 0 bias, 1 park, 2 settle, 3 count, 4 choose, 5 track, 6 manual; bits 3 to 5 are the causes of cal_fail: no band reaches the target, no lock within eight windows of the band choice, and a search window that counted fewer than 200 reference edges |
| 0xE, 0xF | | | read | 0 | read as 0 |

The read-only registers from 0x2 to 0xD show a copy of the logic's state in the reg_clk domain, which is taken whenever that state changes. The copy follows the logic within about 8 reg_clk and 10 clk_logic cycles, and a new trial select shows in 0x6 and 0x7 after the same delay. lock and cal_fail cross on their own synchronisers and lead the copy.

## Performance

"Transistors" means the schematic netlists of every cell, with the coils as pi models outside the IP, except div_inbuf, div2_cml and qvco_core, which are the capacitance-only extraction of their layout in every bench that holds them. "Extracted" means the drawn cells with only their own neighbours, and "model" the behavioural loop, fitted at that corner to the transistors in the same run. Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

Runs named "CI" are the `.ci/run` of commit fc71f64 on a clean clone beside the shared folder with an empty HOME, 2026-12-26 (README, "Sign-off run time"), with the QVCO core drawn and extracted in every bench. The monitor rows of benches `qmon` and `qmon_tails` are judged at a time step that leaves their held level about 0.4 codes off a converged run at tt (note "qmon bench: held level against the time step").

| Figure | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| lowest frequency of continuous coverage up to 4 GHz (GHz) | at most 3.90 | 3.627 | 3.503 | 3.781 | transistors | `qvco`, CI |
| highest frequency of continuous coverage from 4 GHz (GHz) | at least 4.10 | 4.333 | 4.213 | 4.465 | transistors | `qvco`, CI |
| smallest overlap of adjacent bands (MHz) | at least 0 | 145 | 108 | 159 | transistors | `qvco`, CI |
| smallest reach of a band either side of its frequency at vdd/2 (MHz) | at least 70 | 97.3 | 79.0 | 94.1 | transistors | `qvco`, CI |
| start-up runs settling with Q leading I, of seven | 0 | 0 | 0 | 0 | transistors | `qvco`, CI |
| integrated jitter, 10 kHz to 62.5 MHz, worst of three control voltages (ps rms) | at most 1.5 at ss (stretch 1.2) | | 1.238 | | model estimate, drawn cells extracted | `noise`, CI, run at ss alone |
| reference spur at 125 MHz (dBc) | at most -42 | -79.8 | -78.5 | -80.8 | transistors | `pump`, CI |
| reference spur, worst of 10 mismatch samples (dBc) | at most -42 | -78.9 | | | transistors | `pump`, CI |
| quadrature error at the buffer outputs, no trim (deg) | at most 6 | 1.57 | 1.92 | 1.44 | transistors | `quad`, CI |
| quadrature error, worst of 20 mismatch samples (deg) | at most 6 | 4.43 | | | transistors | `quad`, CI |
| smallest peak-to-peak output swing into 120 fF, share of vdd (%) | at least 90 | 102.7 | 96.8 | 103.6 | transistors | `quad`, CI |
| phase margin, worst of bands 0 and 7 over the control window (deg) | at least 50 | 68.0 | 65.2 | 57.6 | model | `model`, CI |
| unity-gain frequency of the loop gain at the lock point (MHz) | 1.5 to 2.5 at tt | 1.96 | 2.43 | 1.55 | model | `model`, CI |
| closed-loop 3 dB bandwidth at the lock point (MHz) | | 2.93 | 3.91 | 2.20 | model | `model`, CI |
| supply power, buffers loaded, monitor off (mW) | at most 36 at tt | 30.0 | 26.4 | 33.2 | transistors | `loop10`, CI |
| monitor reading error over injected skews of -10 to 10 degrees, clocks from ideal sources through inverters (deg) | at most 2.5 | 0.5 | 0.5 | 0.5 | transistors | `qmon`, CI |
| monitor reading error, worst of 10 mismatch samples, clocks from ideal sources through inverters (deg) | at most 2.5 | 1.25 | | | transistors | `qmon`, CI |
| monitor reading error at -10 and 10 degrees, worst of 30 mismatch samples, clocks from ideal sources through inverters (deg) | at most 2.5 | 2.25 | | | transistors | `qmon_tails`, CI |
| monitor reading error at -10 and 10 degrees from the four clock buffers, against the rising-edge skew of the clocks, worst of 10 mismatch samples (deg) | at most 2.5 | 3.43, missed | | | transistors | `qmon_buffered`, CI |
| monitor core current with qmon_en low (uA) | | 0.013 | 0.240 | 0.003 | transistors | `qmon`, CI |
| loss of lock flagged after a 10 % reference step (us) | at most 10 | 1.0 | 1.0 | 1.0 | model | `model`, CI |
| loss of lock flagged after the reference stops (us) | at most 10 | 1.0 | 1.1 | 1.0 | model | `model`, CI |
| lock from reset, band search included (us) | stretch, at most 20 | 13.5 | 15.9 | 13.4 | model | `model`, CI |
| model against the transistor settling run on a 400 ps phase step (%) | at most 20 | 7.3 | 6.9 | 6.8 | model and transistors | `settle`, CI |
| lock error over the last ten reference cycles of 1.3 us (ps) | at most 40 | 13.9 | 5.3 | 17.9 | transistors | `loop`, CI |
| phase error at the first comparison (ps) | at least 500 | 696 | 669 | 718 | transistors | `loop`, CI |
| VCO cycles between feedback edges | 32 | 32 | 32 | 32 | transistors | `loop10`, CI |
| correction sign for a 50 ps reference offset of each sign | 1 | 1 | 1 | 1 | transistors | `loop10`, CI |
| highest tank frequency divided by exactly two (GHz) | at least 4.4 | 6.0 | 5.7 | 6.0 | extracted | `frontend`, CI |
| bias_cgm current after a 1 us supply ramp, -40 and 125 C, 1.71 and 1.89 V (uA) | at least 60 | 123.3 | 106.1 | 150.3 | transistors | `bias`, CI |
| pump current after a 1 us supply ramp, smaller of up and down at mid-rail, -40 and 125 C, 1.71 and 1.89 V (uA) | at least 220 | 289.6 | 252.0 | 349.4 | transistors | `pump_start`, CI |
| core coverage margin beyond 3.90 and 4.10 GHz (MHz) | at least 100 | 233.3 | 112.6 | 118.9 | extracted | `core`, CI |
| supply pushing on the start-up band at vdd/2 (MHz/V) | | -149 | -173 | -141 | transistors | `qvco`, CI |
| duty cycle of the four outputs at mid-supply (%) | | 47.7 | 49.0 | 46.3 | transistors | `quad`, CI |
| logic bench cases failed, of 28 | 0 | 0 | | | logic in the model | `logic`, CI |
| logic outputs unknown after reset | 0 | 0 | | | RTL in Icarus | `logic`, CI |
| routing violations after the OpenROAD flow | 0 | 0 | | | flow | `flow`, CI |
| worst setup and hold slack, slow and fast Liberty corners, 5 % derate (ns) | at least 0 | 1.73 and 0.09 | | | flow | `flow`, CI |

Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). A divider range of 6.0 GHz is the top of its sweep. The bias row is the lowest of its four temperature and supply points at each corner. The figure of merit, 10 log10((jitter / 1 s)^2 (power / 1 mW)), is -223.9 dB at ss, with the jitter of `noise` and the power of `loop10` at ss in the same CI run. Bench `noise` runs at ss alone in sign-off, so no figure is given at tt and ff.

Bench `quad` holds the QVCO with its coils, bias_cgm, the divider with its extracted front end, the four clkbufs into 120 fF and the monitor's four swap cells, off, without the powered-down core behind them. Both tanks start near full swing with Q a quarter period behind I, and the phase of each output pair is averaged over 12 cycles before the supply step at 14 ns. Over the 20 mismatch samples the core devices move the tank phase by up to 3.20 degrees (0.5 in the plan's budget) and the buffers add up to 2.27 degrees (2.6 in the budget), a standard deviation of 0.49 ps for one buffer against 0.4 ps in the plan (note "quad: core and buffer mismatch above their budget lines").

## Loop filter

The filter is third order, of res_high_po and cap_mim_m3_1. R1 and C1 set the stabilising zero, C2 holds the pump's pulses at vcp, and R3 with the varactors' control port behind it forms the third pole.

| Element | Value at tt | Drawn as |
|---|---|---|
| R1 | 3.94 kohm | res_high_po, 1.41 by 15.9 um |
| C1 | 168 pF | eight cap_mim_m3_1 of 102.3 um square, about 84,000 um2 |
| C2 | 0.88 pF | cap_mim_m3_1, 20.8 um square |
| R3 | 1.22 kohm | res_high_po, 1.41 by 4.1 um |
| C3 | 1.0 to 1.9 pF | the varactors' control port over the window |

With Icp of 367 to 377 uA and Kvco of 246 to 274 MHz/V at the lock point, the loop gain crosses unity at 1.96 MHz at tt, 2.43 at ss and 1.55 at ff, and the closed loop falls 3 dB at 2.93, 3.91 and 2.20 MHz (bench `model`, CI). Kvco falls to 84 MHz/V at the bottom of the window in band 7 at ff, where the crossover comes closest to the zero, and that point sets the worst phase margin, 57.6 degrees. At the four corner crossings the worst margin is 51.4 degrees at ff_rc_high and 66.7 to 68.3 at the others (note "Filter: loop bandwidth").

## Jitter

The integrated jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. Bench `noise` measures each block's noise at its bias points along the reference or VCO cycle and passes it through the fitted loop. It evaluates the loop at the lock point and at both ends of the control window of the lock band, and the worst of the three is the figure of the jitter rows. One bias_cgm feeds the QVCO tails, the pump, the divider and the buffers, so its parts are added in amplitude as one source, and the other sources add in power.

| Source, rms jitter 10 kHz to 62.5 MHz at ss (fs) | vctrl 0.400 V | lock point, 0.854 V | 1.310 V |
|---|---|---|---|
| pump | 117 | 123 | 112 |
| filter resistors | 102 | 108 | 95 |
| QVCO, extracted | 109 | 97 | 101 |
| divider, front end extracted | 218 | 233 | 212 |
| reference buffer | 17 | 19 | 17 |
| detector (pfd_tspc) | 134 | 143 | 131 |
| bias_cgm, shared | 594 | 532 | 1200 |
| total | 674 | 627 | 1238 |

Bench `noise` at ss, CI (band 1). The stretch row `jitter_stretch` (1.2 ps) is missed at the top of the window, and row `jitter` (1.5 ps) is met.

At the top of the window the QVCO's sensitivity to injected charge nearly vanishes, and its slow response to a step of the bias current then lets the bias cell's flicker noise through, so the shared bias sets the worst point. The notes "Noise budget", "Noise: pump noise weighted by the reset pulse's duty", "Noise: QVCO white noise at low offsets", "Noise: QVCO at one control voltage", "Noise: shared bias added in power" and "Noise: detector device noise not counted" give the method and the faults that it mends.

## Clock path

Each clkbuf takes the two nodes of one tank, DC-coupled, into a CML pre-amplifier: an nfet_01v8_lvt pair of 8 um on a tail of 28 units of the 4/1 um vbn diode of bias_cgm (112 um) and 1.8 kohm res_high_po loads. The tail mirrors the shared vbn, so the buffer's current follows the constant-gm bias and not the supply. The constant-gm current is lowest at ss and -40 C, and 28 units keep the swing there (note "clkbuf: pre-amplifier tail on the shared bias"). One output of the pre-amplifier is AC-coupled through 128 fF into an inverter of an nfet_01v8_lvt and a pfet_01v8 that biases itself at its trip point through 14 kohm, which keeps the tank and pre-amplifier common modes out of the duty cycle. A second inverter (6 / 18 um) and the driver (14 um nfet_01v8_lvt against 36 um pfet_01v8) follow. The other output of the pre-amplifier sees an equal load, the same coupling capacitor into the gates of a copy of the first inverter whose drains sit on the rails. A 3.7 x 3.7 um cap_mim_m3_1 on each input brings the tank load to the 45 fF an input that the band plan holds. The buffers for ck_ib and ck_qb take their tank's nodes swapped.

cml2cmos converts the halved 2 GHz CML clock for tspc_div16. A resistively loaded CML stage (nfet_01v8 pair of 2 um on a 16/1 um tail of four vbn units, about 10 kohm loads) drives AC-coupled self-biased inverters of pfet_01v8_lvt and nfet_01v8, a weak latch and the output inverter. Its duty cycle is 47.9 to 51.8 % over the three corners and the four crossings at 3.6 to 4.4 GHz of tank frequency, and it draws 291 uA at tt (development testbench `benches/dev/cml2cmos_corners.sp`, extracted divider, 2026-12-22).

| Clock outputs, bench `quad`, CI | tt | ss | ff |
|---|---|---|---|
| smallest swing of the four outputs into 120 fF, share of vdd (%) | 102.7 | 96.8 | 103.6 |
| delay from the tank crossing to 50 % of ck_i (ps) | 149.1 | 177.8 | 124.1 |
| delay change for a 10 mV supply step, worst output (ps/mV) | -0.082 | -0.166 | -0.068 |
| duty cycle of each of the four outputs, which agree within 0.02 % (%) | 47.7 | 49.0 | 46.3 |
| quadrature error, no trim (deg) | 1.57 | 1.92 | 1.44 |

Transistors, with div_inbuf, div2_cml and qvco_core extracted. After its 14 ns of phases the bench steps vdd by 10 mV in 20 ps and compares each output's delay over the cycles from 0.5 to 2 ns after the step with its delay before it. The figure is the prompt response of a shared supply, which the quadrature rows cannot see. With the tail on the shared bias the prompt response at ss is larger than the settled one: in a 22 ns copy of the ss deck (schematic cells, 2026-12-23) the change read -0.159, -0.134, -0.118 and -0.111 ps/mV over 0.5 to 2, 2 to 4, 4 to 6 and 6 to 7.7 ns after the step (note "clkbuf: pre-amplifier tail on the shared bias"). The duty cycle is below 50 % because the lvt nfet of the driver pulls down faster than its pfet pulls up. Only the rising edges of the four outputs are the quadrature clocks. At the four corner crossings the smallest swing is 94.0 % of vdd and the quadrature error at most 1.93 degrees ("Corner crossings").

One buffer draws 2.55 mA at tt, 2.29 mA at ss and 2.73 mA at ff, against 2.46, 2.14 and 2.76 mA with the former tail (development testbench `benches/dev/clkbuf_tb.sp`, schematic cells, 2026-12-23). A 2 mV step on vbn moves the delay by -0.087 ps/mV at tt, and the vbn noise of bias_cgm from 10 kHz to 62.5 MHz is 0.16 to 0.33 mV rms, so the shared bias adds at most about 28 fs to the output edges, equal on all four. Bench `noise` does not hold that term, because it takes the buffers only as tank load.

## Quadrature monitor

The detector filter is two RC sections, each about 2.3 kohm of res_high_po into 0.17 pF of cap_mim_m3_1. The second section holds while any code bit is high, and the logic presents code 0 while the filter settles after the enable and after each chop or exchange change, so each successive-approximation step compares a held level. The ladder takes refp from four coarse taps and refn from eight fine taps of one res_high_po string, so refp - refn is (code - 16) steps and the tap selection is monotonic by construction. The string current (about 42 uA at tt) is the sum of two shares. About 26 uA mirror the shared vbn, as the Gilbert tails do, so the bias cell's corner and its mismatch move the step and the detector slope together. The other 17 uA come from a resistor from vdd through two diodes, so the step also follows the supply and the thresholds as the detector slope does. The Gilbert cell's quads are nfet_01v8_lvt. Each swap gate is a 2 um nfet beside a 4 um pfet, since the delay mismatch of the gates that carry I against those that carry Q reads as a skew of the clocks, and no chop or exchange state cancels it.

The comparator is a StrongARM behind a continuous two-stage preamplifier. The first stage sums the detector pair and the ladder pair, each on a tail of its own, so the two pairs have the same gain at any common level of the ladder, and the held level sees no strobe kickback. Its input-referred offset is 3.6 mV (standard deviation over 20 draws of the kit's mismatch models at tt in `benches/dev/qmon_cmp_mismatch.sp`, run outside sign-off), against about 5 codes of range that the four conversions leave for offsets at 10 degrees.

| Figure | tt | ss | ff |
|---|---|---|---|
| detector slope, four chop and exchange states (mV/deg) | 3.46 | 3.47 | 3.26 |
| ladder step (mV) | 3.28 | 3.69 | 3.07 |
| readings at -10, -5, 0, 5 and 10 degrees (deg) | -10.5, -5.5, -0.25, 5.25, 10.5 | -9.5, -4.5, 0.0, 4.5, 9.5 | -10.5, -5.5, 0.5, 5.5, 10.5 |
| scale error at 10 degrees, fitted line (deg) | +0.55 | -0.60 | +0.60 |
| largest distance of a reading from the fitted line (deg) | 0.15 | 0.20 | 0.40 |
| offset residue (deg) | -0.10 | 0.00 | +0.10 |
| reading error, row `qmon_read` (deg) | 0.50 | 0.50 | 0.50 |

These come from bench `qmon` on the schematics (`signoff sim`, 2026-12-25), with the scale and residue fitted as a straight line over the five skews, and the detector slope taken as the ladder step times the fitted scale. The held level moved by at most 0.015 codes within a conversion. At the four corner crossings the monitor reads ±10 degrees as ±8.5 at ss_cold and ff_rc_high and ±11.5 at ff_hot_low and ss_rc_low, 1.5 degrees off at each ("Corner crossings").

Mismatch moves the reading in two ways that the four conversions do not cancel. A ratio of detector slope to ladder step away from nominal scales every reading, and the delay mismatch of the swap gates reads as a skew of the clocks. Over 120 draws of the kit's mismatch models at tt, taken from operating points of the bench deck outside sign-off, the step has a standard deviation of 3.7 % and the ratio of the Gilbert tail current to the step 2.7 %. The rest of the slope's spread comes from the Gilbert cell itself. Bench `qmon_tails` runs -10 and +10 degrees over 30 samples at tt (row `qmon_read_tails`), which hold three steps more than two standard deviations from nominal (-2.1, -2.1 and +2.6). There the scale of the readings has a standard deviation of 5.9 % and the skew-like term one of 0.40 degrees, and the reading error is 0.25 to 2.25 degrees. Over the 10 samples of bench `qmon` (row `qmon_read_mismatch`) it is 0.25 to 1.25 degrees (0.75, 0.25, 1.00, 1.25, 1.00, 0.50, 1.00, 0.50, 0.25 and 1.25), against 0.5 to 2.0 before the ladder mirrored vbn (note "qmon: reading scale and clock path mismatch over the mismatch run").

The detector switches on every edge of the four clocks, and a falling edge counts about as much as a rising one, so the monitor reads the mean skew of the rising and falling edges of I against Q and of Ib against Qb. Moving the falling edge of ck_q alone by 10 degrees moves the reading by 2.6 degrees at tt and by 2.3 to 3.9 degrees at the other corners and crossings (the mean of the four chop and exchange states in a copy of `benches/dev/qmon_gilbert.sp`, which now runs that case at its end, outside sign-off on the schematics, 2026-12-26). Only the rising edges are the receiver's clocks, so a difference between the duty cycles of the I and Q buffers reads as skew. Bench `qmon_buffered` drives the monitor from the four clkbufs on the shared bias, from tank-like sources with the skew on the Q tank, with the clocks running through every conversion, and compares the reading with the skew of the rising clock edges at vdd/2. Without mismatch at tt the clocks carry 9.40 degrees on their rising edges for 10 degrees at the tanks, the held level is 35.6 mV (3.79 mV per degree of rising-edge skew, against 3.46 in bench `qmon`), and the monitor reads ±10.50, 1.11 degrees off. Over its 10 mismatch samples at tt (row `qmon_read_buffered`) the reading is 1.38 to 3.43 degrees off the rising-edge skew of the worse pair, and six samples miss the row's 2.5 degrees (`signoff sim`, 2026-12-25, schematics). The row is open (note "qmon: readings from the clock buffers").

The monitor is instanced in the analog top. With qmon_en low its swap cells are open and its core draws no current (0.013, 0.24 and 0.003 uA at tt, ss and ff in bench `qmon`), so the loop benches and bench `quad` hold its four swap cells alone as the load of the clocks and leave the core out. That made a piece of bench `quad` run 43 % faster at the same time points. Bench `qmon` stops its 4 GHz clock sources while the hold is closed, so the coupling of running clocks into the held level is not simulated there. Bench `qmon_buffered` keeps them running.

## Power by block

| Block (mW) | tt | ss |
|---|---|---|
| bias_cgm | 0.21 | 0.20 |
| refbuf and pfd_tspc | 0.19 | 0.18 |
| pump and park | 1.67 | 1.61 |
| qvco, two cores | 6.32 | 5.77 |
| divider, front end extracted | 2.98 | 2.66 |
| clkbuf x4 into 120 fF | 17.56 | 14.43 |
| total, monitor off | 28.92 | 24.85 |
| quadrature monitor, on (its own supply) | 0.92 | 0.85 |

These block figures predate the drawn QVCO core and the clock buffers' shared-bias tail, which adds about 0.6 mW at tt. The power row of the CI run is in "Performance". They come from `benches/dev/power_blocks.sp`, run outside sign-off on 2026-12-22 with the headers and cells of the sign-off runs (transistors with the front end extracted). It gives each group of blocks its own supply and averages over 32 ns of free running at the corner's lock band with vctrl at 0.95 V. They add up to slightly more than the `loop10` figure because the pump runs unlocked here. The power row is judged on `loop10`. At ff the testbench's operating point did not converge with the current cells, neither by gmin nor by source stepping, and its transient operating point had not finished after 11 minutes of CPU, so the ff column is left out. Charging the four 120 fF loads and their 10 fF of wire at 4 GHz alone takes 6.7 mW at tt. The clock buffers take more than they did before the clock path was rebuilt (14.65 mW at tt), because they now reach full swing at ss and at every crossing (note "clkbuf: power against full swing at ss"). The monitor's row comes from `benches/dev/qmon_top.sp`, run outside sign-off on 2026-12-25 with the models of the sign-off corners, which averages its supply over 2 ns with the 4 GHz clocks running and qmon_en high. It gives 1.02 mW at ff. The ladder draws about 58 uA of that at tt.

## Divider front end

div_inbuf and div2_cml are drawn by `layout/frontend.tcl` in Magic and extracted for capacitance.

| Cell | Area (um2) | Wiring capacitance (fF) | DRC | LVS |
|---|---|---|---|---|
| div_inbuf | 614 | 60.6 | no violation (KLayout deck and Magic) | 14 devices match |
| div2_cml | 595 | 62.9 | no violation (KLayout deck and Magic) | 18 devices match |

## QVCO core

qvco_core is drawn by `layout/qvco_core.tcl` in Magic, mirrored about its vertical axis with the outp side on the left, and extracted for capacitance. The cross-coupled and coupling pairs are split ABBA, outp and outn run as 2 um metal4 buses to ports at the top edge, and the coils connect there from outside the IP.

| Cell | Area (um2) | Wiring capacitance (fF) | DRC | LVS |
|---|---|---|---|---|
| qvco_core | 12,838 | 1,108 | no violation (KLayout deck and Magic) | 70 devices match |

Bench `core` of the QVCO configuration couples two extracted cores through the coil pi models (the Q coil 0.2 % above the I coil), with an extracted div_inbuf and two clkbufs into 120 fF on each tank, and ramps vctrl from 0.35 V to vdd - 0.35 V in every band. The coverage is read over the control window, 0.4 V from each rail.

| Figure | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| lowest frequency of the pair's continuous coverage (GHz) | | 3.627 | 3.503 | 3.781 | extracted | `core`, CI |
| highest frequency of the pair's continuous coverage (GHz) | | 4.333 | 4.213 | 4.465 | extracted | `core`, CI |
| core coverage margin beyond 3.90 and 4.10 GHz, row `core_coverage` (MHz) | at least 100 | 233.3 | 112.6 | 118.9 | extracted | `core`, CI |
| supply pushing on the start-up band at vdd/2 (MHz/V) | | -149 | -173 | -141 | transistors | `qvco`, CI |

The varactors' gates are biased from a resistor ladder between vss and vdd, while their wells sit on vctrl, so the bias across each varactor follows vdd and the supply pushes the frequency. Bench `qvco` reads the pushing from two 5 ns runs at vdd - 25 mV and vdd + 25 mV, each from its own operating point, compared 2 to 5 ns after the start. The ladder's decoupling capacitors and the varactor gates drift for tens of nanoseconds after a start, and in a 40 ns run at tt on the schematic core the figure moved from -165 to -159 MHz/V, so the printed figure reads about 4 % high (note "QVCO measurements"). For a supply-independent varactor bias the ladder would have to be fed from a reference, which this revision does not have.

## Logic

The logic goes through the stock OpenROAD flow for sky130hd (`scripts/flow.sh`), repaired and timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % on-chip derate. clk_logic is constrained at 62.5 MHz, reg_clk at 50 MHz and ref_buf at 125 MHz, and every crossing between them is bounded to 8 ns. The flow's own `make lvs` fails as installed and is not run. Bench `flow` prints the figures below from the flow's reports and from an OpenSTA session at each corner, and the table gives bench flow of the release run of commit 2b9f226 (CI), apart from the power with the enables held low, which comes from a session outside sign-off on the database of a flow run of 2026-12-22 with the same figures (note "Logic flow: size and power").

| Figure | Value |
|---|---|
| standard cells, without fill, tap and decap cells | 2,168, of which 428 are flip-flops |
| flip-flops behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) | 269, in eight banks |
| power from report_power, default activity | 1.91 mW at the slow corner, 2.79 mW at the fast corner |
| power with the eight gate enables held low | 1.01 mW at the slow corner, 1.48 mW at the fast corner |
| derate measured in the timing session | 5.00 % |

The logic's power is reported apart from the analog power row. The flip-flops' clock pins set it, not their data activity, so the banks that change once a window or less run on gated clocks. In lock the power comes close to the figure with the enables held low, which is still above the plan's 0.3 mW. The clock tree takes 0.47 mW of it and the ungated flip-flops 0.41 mW at the slow corner.

## Corner crossings

The specification allows any supply from 1.71 to 1.89 V and any temperature from -40 to 125 C, and the passive corners need not follow the transistors. Each block's shortest bench was run at four crossings outside CI (`make crossings`, 2026-12-22, with benches `quad` and `qmon` run again on 2026-12-25), and the results are in "Corner crossings". Every block works and meets its rows at every crossing: the QVCO covers 3.90 to 4.10 GHz with every band reaching at least 83 MHz either side, the clock outputs swing at least 94.0 % of vdd, the divider divides up to 5.0 GHz or more, the loop counts 32 and corrects a 50 ps offset of either sign, the monitor reads ±10 degrees within 1.5 degrees, and the loop keeps at least 51.4 degrees of phase margin over the control window (bench `model` on the resized filter).

## Plots

![tuning curves at tt, ss and ff](tuning_curves.png)

![lock transient at tt](lock_transient.png)

![phase noise by source at ss](phase_noise.png)

![div_inbuf, div2_cml and qvco_core](layout.png)

The tuning curves are bench `qvco` at the three corners, the lock transient bench `loop` at tt, the phase noise bench `noise` at ss (an estimate from simulated sensitivities and device noise), and the layout is drawn from the GDS.
