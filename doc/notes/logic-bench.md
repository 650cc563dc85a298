# Logic bench

Bench `logic` closes the logic's loops around the behavioural model. The logic runs as the d_cosim library that Verilator builds from the RTL (`make logic-cosim`, build/logic/cadquadclock_logic_cosim.so), and its band, park, cp_en and monitor outputs drive the closed loop of model/loop_model.sp, which returns clk_logic and ref_buf. Every sequence therefore runs through the model's QVCO, dividers, PFD, pump and filter. `scripts/logic_bench.py` writes one ngspice deck for each run, runs the decks one after another, checks each case from the digital events that the deck records, and runs the Icarus reset test of the logic (`scripts/logic_reset.sh`).

The bench has no corners, because the logic runs in Verilator and the model, apart from the transistor corners. It prints one line for each case (name, pass or FAIL, and the measured time or band) and these figures:

| Figure | Meaning |
|---|---|
| unknown_outputs | outputs unknown after reset in the Icarus test |
| failures | cases that failed, including every case of a run that could not finish |
| cases | cases run |

The command exits non-zero when ngspice, openvaf, iverilog or the logic library is missing, when the reset test cannot run, or when any run fails. A run fails when ngspice exits with an error, when its log holds an error, or when it ends short of its length without a stop condition. Note that ngspice goes on when d_cosim cannot load its library, so the log is always read (see the note "logic bench: a logic library that fails to load").

## Deck

`benches/logic/logic_common.sp` holds the model, the logic instance and the host side, and `benches/logic/logic_monitor.sp` the behavioural quadrature monitor, which only the monitor run includes. A d_source plays reset, the reference, the host port and the VCO enable from a file that the script writes for each run. The reference enters the model through 50 ohm and 1 pF with 100 ps edges, and stays phase-continuous across a frequency step. rst_n rises 0.2 us after the start.

The model keeps the parameters of model/nominal.sp, except for the QVCO's tuning. Each run sets vco_y0 and vco_yband so that the bands count where the case needs them at the park level, a band's count being 256 × 4 GHz / f. A case that needs a band of short reach also clamps the control range (vco_vmax or vco_vmin), so that the chosen band rails at a given count. The QVCO is compiled by openvaf into the run folder, and the logic library is copied there once, so a rebuild during the bench cannot mix two versions.

The d_cosim outputs change 100 ps after their clock edge. The transient runs with trap at a fixed step of 80 ps, so that the divider's bridge samples every half cycle of the VCO up to 6 GHz. The loss-of-lock runs stop as soon as lock falls after the event.

The host port runs reg_clk at 20 MHz unless a case says otherwise. Inputs change on the falling edge ahead of the rising edge that takes them, and a read is sampled 1 ns before the falling edge that ends its cycle. The first write comes 0.4 us after rst_n rises, because the register file leaves reset through its own synchroniser and drops writes in its first reg_clk cycles.

## Cases

A window below is 128 clk_logic cycles, 2.048 us at 4 GHz.

| Case | Set-up | Passes when |
|---|---|---|
| band_0_1 to band_6_7 | target between bands r and r+1, one of them 1.5 counts from 256 and the other 3.5; band_3_4 uses the counts of the design review's finding 3 (251.5 and 256.5) | the last search chooses the band nearer 256, lock is asserted after it and held, cal_fail is low, the loop counts 256 ± 0.5 over the last microsecond, and every status read after lock shows lock, no cal_fail and that band |
| beyond_band_0, beyond_band_7 | every band slow, band 0 at 258; every band fast, band 7 at 254 | as for the pairs |
| out_of_range_high, out_of_range_low | band 0 at 276, band 7 at 236, both beyond the model's reach | the end band is chosen, cal_fail is held from 1 us after the choice, and lock is never asserted |
| slip | chosen band 2.5 counts slow at park, railing at 256.8 counts | the loop slips (its count is at least 0.3 from 256), lock is never high for more than four windows, it is low over the last two, and cal_fail stays low |
| running_sum_loss | the slip run | lock follows the lock rules on the counted windows, and falls on the running sum with no window more than 4 off |
| two_window_lock, one_window_loss | band_4_5_jump: as band_4_5, then 16 extra reference edges in 128 ns at 16.2 us | lock follows the lock rules on the counted windows, rises at the second successive window within 1 count and falls at the first window more than 4 off |
| lock_timeout | chosen band 3.4 counts fast at park, railing at 254 counts | cal_fail is not set by the choice, rises between seven and nine windows after the loop closes, and lock is never asserted |
| manual | band register 6 and manual written before the sequencer leaves its bias wait | park is never asserted, band holds code 6 and cp_en stays high from 2 us after the write, no status read shows a search, and lock is asserted |
| reference_stop, reference_step, reg_clk_5mhz | reference stopped, or stepped up by 10 %, 14.3 us after rst_n, after lock; reg_clk_5mhz runs the host port at 5 MHz | lock falls within 10 us of the event, and for reg_clk_5mhz the search and lock also pass at 5 MHz |
| vco_stop, reg_clk_50mhz | the model's VCO disabled after lock, with reg_clk at 20 MHz and at 50 MHz, where the watchdog's margin is thinnest | lock falls within 10 us, and for reg_clk_50mhz the search and lock also pass at 50 MHz |
| reference_loss_relock | relock set, reference stopped for 30 us after lock | park never opens while the reference is missing, cal_fail is shown meanwhile, and the loop ends locked on the right band |
| reference_late | relock set, reference starting 6 us after rst_n | as for reference_loss_relock |
| partial_first_trial | relock clear, reference starting 0.3 us into the first trial window | the window counted more than 200 edges after the start, and the search passes as for the pairs |
| partial_last_trial | relock clear, reference paused for 3 us from 1.8 us into the third trial window | the window counted more than 200 edges before the pause, and the search passes as for the pairs |
| reference_gap | relock clear, reference stopped for 20 us after lock | lock falls within 10 us, no search runs, cal_fail stays low, and lock returns and holds with the loop at 256 ± 0.5 |
| monitor | manual mode, one quadrature-monitor measurement on a behavioural detector and ladder with a skew of −4.6 codes, a port term of 0.7 and an offset of 1.45 | the skew register, read as a signed value over four, is within one code of −4.6 |

The lock-rule cases rebuild the logic's windows from the record. After the loop closes, a window ends every 128 clk_logic cycles, and it counts the ref_buf rises between the clk_logic edges three cycles before its start and its end, which is where the Gray count is sampled through its synchroniser. The rules are applied to those counts with relock clear, and every lock change must follow its window's end within 0.5 us. The trial windows of the partial cases are rebuilt the same way from the rise of park.

The behavioural detector gives 16 + c·(s + e·p) + o codes, where c is −1 with qmon_chop high, e is −1 with qmon_exchange high, s the skew, p the port term and o the offset. A comparator latched on qmon_strobe compares it with the code on qmon_code. The case therefore checks the logic's conversion sequence and arithmetic, and not the analog monitor.

## Results

These come from bench logic of the release run of commit 2b9f226 on 2026-12-23, on the behavioural model with each case's tuning and the nominal parameters otherwise. A `signoff sim signoff/cadquadclock.toml logic --corner tt` on a clean clone of the same commit, the same day, gave the same line for every case and took 4 min 11 s of CPU time (3 min 51 s user, 20 s system) on one core, with one other run going.

| Case | Result | Figure |
|---|---|---|
| band_0_1 | pass | band 1, lock 15.73 us after rst_n |
| band_1_2 | pass | band 1, lock 13.70 us after rst_n |
| band_2_3 | pass | band 3, lock 17.93 us after rst_n (reference 6 us late) |
| band_3_4 | pass | band 4, lock 13.03 us after rst_n |
| band_4_5 | pass | band 5, lock 13.13 us after rst_n |
| band_5_6 | pass | band 5, lock 13.03 us after rst_n |
| band_6_7 | pass | band 6, lock 12.93 us after rst_n |
| beyond_band_0 | pass | band 0, lock 15.98 us after rst_n |
| beyond_band_7 | pass | band 7, lock 12.73 us after rst_n |
| out_of_range_high | pass | band 0, cal_fail held, no lock |
| out_of_range_low | pass | band 7, cal_fail held, no lock |
| slip | pass | a cycle slipped every 2.56 us, lock high for 4.10 us at most |
| running_sum_loss | pass | lock fell at the window ending 17.34 us, last four windows +1, 0, +1, +1 |
| two_window_lock | pass | lock rose at the window ending 13.19 us, the second within 1 count |
| one_window_loss | pass | lock fell at the window ending 17.28 us, which counted +14 |
| lock_timeout | pass | cal_fail 8.0 windows after the loop closed |
| manual | pass | band 6 held, lock 5.13 us after rst_n |
| reference_stop | pass | lock cleared 0.78 us after the stop |
| reference_step | pass | lock cleared 0.73 us after the step |
| reg_clk_5mhz | pass | lock cleared 1.60 us after the stop |
| vco_stop | pass | lock cleared 1.98 us after the stop |
| reg_clk_50mhz | pass | band 6, lock cleared 0.63 us after the VCO stopped |
| reference_loss_relock | pass | lock 12.73 us after the reference returned |
| reference_late | pass | lock 11.93 us after the reference started |
| partial_first_trial | pass | 225 edges in the first trial, band 1, lock 15.78 us after rst_n |
| partial_last_trial | pass | 228 edges in the third trial, band 2, lock 20.28 us after rst_n |
| reference_gap | pass | lock cleared 0.98 us after the stop, back 8.53 us after the return, cal_fail low |
| monitor | pass | reading -4.50 codes |

unknown_outputs is 0.

On the logic before partial windows were rejected, partial_first_trial chose band 5 and partial_last_trial band 4, both out of reach, and neither locked. reference_gap set cal_fail during the gap and never locked again, and reference_loss_relock locked 20.5 us after the return, after a failed search (notes "logic: partial trial windows" and "logic: lock time-out re-armed by a loss of lock").
