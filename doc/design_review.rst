Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst
corner and recomputing its budgets. Every fault below was shown with a failing case, and the plan was
fixed without easing a requirement. A second review of the plan added rows 9 and 10, a review of the
built loop rows 11 and 12, a review of the logic, the noise budget and the filter rows 13 to 17, and a review of a clean-clone sign-off run, the clock buffers and the loop decks rows 18 to 21, and a review of the monitor's mismatch run row 22. Where the part that a finding concerns is not built yet, the covering row
stands in ``signoff/pending`` and the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A third-pole capacitor five times the varactor capacitance is larger than C2, so it only adds to C2.
       With Icp 100 uA, R1 27 kohm and C1 14 pF the phase margin falls to 24 to 41 degrees, while a model
       without the varactors shows 62 degrees.
     - blocks ``phase_margin``
     - The varactors are the third-pole capacitor behind R3. The filter impedance is scaled down to
       Icp 400 uA, R1 about 5 kohm, C1 about 70 pF, C2 = C1/40, R3 1 to 2 kohm. The model will take the
       control-port C-V from the QVCO bench. The park divider drives the C1 node as well as vctrl.
     - ``filter`` and ``park`` built and run in bench ``loop`` (rows ``lock_tt``, ``lock``). Bench
       ``model`` takes the varactors' control-port C-V from the QVCO at each corner as C3 (row
       ``phase_margin``), and bench ``settle`` compares the model with the transistor filter and pump
       (row ``model_agreement``). The filter was later resized to R1 6.5 kohm, C1 84 pF, C2 0.88 pF and
       R3 1.2 kohm for the QVCO's gain at the window edges (note "Filter: phase margin over the control
       window"), and then to R1 3.9 kohm and C1 168 pF for the loop bandwidth (row 17).
   * - 2
     - The constant-gm bias makes Icp go as 1/(mu R^2), so Icp R1 C1 follows the passive corners.
       At ss and 125 C the crossover moves to 2.7 times nominal and the first filter had 45 to 48 degrees
       of margin, less 3 degrees of PFD sampling delay.
     - blocks ``phase_margin`` at ss
     - The loop is budgeted over the whole spread with C1/C2 = 40, about 54 degrees at worst, sampling
       delay included. The model must include that delay.
     - Row ``lock`` runs bench ``loop`` at tt, ss and ff, and row ``phase_margin`` runs bench ``model``
       at the three corners, the PFD's sampling delay and the divider's delay included.
   * - 3
     - The band search kept the nearer of its last two trials, so codes 100 and 000 were never chosen.
       A die 0.5 to 1.7 % fast ends on a band 72 MHz off against a 60 MHz reach.
     - loop fails to lock
     - Every trial's count is stored, and the search chooses between its result r and r+1. A result of
       000 gets a fourth trial.
     - Logic bench cases ``band_0_1`` to ``band_6_7``, ``beyond_band_0`` and ``beyond_band_7`` (rows
       ``logic_bench`` and ``logic_cases``), and the planted nearer-trial fault ``fault_logic``.
   * - 4
     - The status thresholds did not match a band's reach and the lock wait had no end. A railed loop
       counting 254.7 was neither locked nor unlocked, and a band 73 MHz low was declared locked while
       slipping a cycle every 2.5 us.
     - wrong status, hang
     - cal_fail when the chosen count is more than 3 off, each band reaches at least 70 MHz on either side,
       loss of lock also on a four-window running sum beyond 2 counts, no lock while cal_fail is set, and
       cal_fail after eight windows without lock.
     - Row ``band_reach`` (bench ``qvco``) and logic bench cases ``out_of_range_high``,
       ``out_of_range_low``, ``slip`` and ``lock_timeout``.
   * - 5
     - A transistor lock run from reset collides with the sequencer, which closes park after 1.02 us and
       walks the phase by 3.4 ns. Holding reset instead leaves one band, which misses 4 GHz at ss.
     - blocks ``lock_tt`` and ``lock``
     - A register bit manual holds the loop closed on the band register's code with park open and the
       pump on. The transistor benches hold the logic outputs at those levels through a gate-like
       impedance.
     - Benches ``loop`` and ``loop10`` drive band, park and cp_en at the manual-mode levels, and logic
       bench case ``manual`` checks that manual mode holds the register's band with park open and the pump
       on, with no park pulse on entering it.
   * - 6
     - The monitor's chop switches delay I but not Q. Half the difference of the two chop readings is the
       skew plus that delay, which reads 2.9 degrees even for a 2 ps switch delay.
     - blocks ``qmon_read``
     - An identical swap cell on Q, held straight, a second pair of conversions with I and Q exchanged
       between the Gilbert cell's ports, and equal load on all four clocks.
     - Rows ``qmon_read`` and ``qmon_read_mismatch``. The monitor is built with four identical swap cells,
       so every clock passes one closed gate, and its inputs load each clock with 9.9 fF off and 24.6 fF on
       in every chop and exchange state. Bench ``qmon`` runs it in sign-off, and both rows are met. The
       swap cells' own delay mismatch still reads as a skew, 2.25 degrees at skew 0 in one of the ten
       samples (note "qmon: clock path mismatch through the swap cells").
   * - 7
     - The quadrature budget counted one buffer and the best coupling ratio. A pair of buffers at 0.6 ps
       each and m = 0.3 give 6.4 degrees, over the limit for a quarter of seed draws.
     - blocks ``quad_error``
     - sigma(delay) at most 0.4 ps for each clkbuf, coupling ratio at least 0.4 with residual coupling
       phase at most 20 degrees, and equal monitor loading. The budget is 5.4 degrees.
     - Rows ``quad_error`` and ``quad_error_corners`` (bench ``quad``): 1.40 to 1.78 degrees at the corners
       and 4.48 degrees worst of 20 samples with the rebuilt clock buffer. The buffer term measures 0.98
       degrees for a pair (0.49 ps for one buffer) and 2.27 degrees at worst, within the 2.6 of the budget,
       and the core term 3.20 degrees in the worst sample against 0.5 (note "quad: core and buffer mismatch
       above their budget lines").
   * - 8
     - The bench table came to 246 to 267 CPU-minutes, at least 31 minutes on eight cores, with the
       20-minute loop runs started late.
     - CI time
     - Loop runs of 1.2 us, listed first in the locked limits so that they start first. Quadrature and
       monitor runs start from designed initial conditions. The model runs its simulations one after
       another.
     - The elapsed time that ``.ci/run`` prints at every landing.
   * - 9
     - With relock set, a reference that stops for 30 us makes every band trial count zero, which reads as
       a fast VCO. The search ends on code 7 with cal_fail set, lock is barred while cal_fail is set, and no
       loss of lock can start another search, so the loop stays on a band that cannot reach 4 GHz until
       rst_n. A reference that starts after rst_n rises does the same.
     - loop dead until reset
     - A search starts only after a full window has counted at least 200 reference edges, with cal_fail
       shown meanwhile. With relock set, cal_fail is cleared and the search repeated after each failed
       attempt.
     - Logic bench cases ``reference_loss_relock`` (reference lost for 30 us with relock set) and
       ``reference_late`` (reference starting after rst_n), each ending locked on the right band.
   * - 10
     - lock and cal_fail are reg_clk-domain outputs, and so is the watchdog for a dead VCO. A host that
       gates reg_clk after seeing lock never sees it fall when the reference stops, against a limit of
       10 us. A very slow reg_clk misses that limit as well.
     - wrong status
     - The port table requires reg_clk to run continuously at 5 MHz or more whenever lock is used. The
       loss-of-lock and watchdog cases run at that minimum reg_clk.
     - Rows ``lol_step`` and ``lol_stop`` (bench ``model``), and logic bench case ``reg_clk_5mhz``, in
       which the host clock runs at 5 MHz.
   * - 11
     - The built sign-off took about two hours on eight cores against CI's limit of 7,200 s, before the
       monitor's rows were added. The noise budget took 14 of bench ``model``'s 21 minutes at every corner
       though its rows run at ss alone, the powered-down monitor doubled the loop decks' run time, and one
       run of bench ``qmon`` cost 5.4 CPU-hours.
     - every landing
     - The noise budget in its own bench ``noise``, run at ss. The loop decks and bench ``quad`` hold the
       monitor's swap cells alone, with its powered-down core left out and its current printed by bench
       ``qmon``. The two configurations run side by side. A two-section monitor filter with a hold.
     - The elapsed time that ``.ci/run`` prints at every landing (2,632 s on a clean clone of commit
       0deb66e with nothing else running; 7,222 s for an earlier commit of the same design on a machine
       that ran the transistor decks three times slower, note "CI: run time on a slower machine"); rows
       ``qmon_read`` and ``qmon_read_mismatch`` (both met).
   * - 12
     - At the ss sign-off corner the clock outputs swing 0.27 to 1.33 V on 1.71 V, and at ss, -40 C and
       1.71 V cml2cmos and clkbuf give no output, because their self-biased inverters need Vthn + abs(Vthp)
       close to the supply. No row saw the swing.
     - no clock at a legal operating point
     - A clock path without self-biased input inverters on the tank, with full swing at every corner and
       crossing. clkbuf and cml2cmos each put a resistively loaded CML stage between their inputs and
       their AC-coupled inverters.
     - Row ``clock_swing`` (bench ``quad``, at least 90 % of vdd at every corner): 102.7, 95.5 and 103.8 %
       at tt, ss and ff, and 92.5 to 103.9 % at the four crossings, where cml2cmos now divides
       (document "Corner crossings").
   * - 13
     - The band search took any trial window as valid. A reference that started inside the first trial
       counted 224 edges, read as fast, and the loop closed on band 5 where band 1 was nearest. A pause of a
       few microseconds inside the last trial gave band 4 where band 2 was nearest. With relock clear the
       loop then never locked.
     - loop fails to lock
     - A trial counts only if its eight parts of 16 clk_logic cycles count within 2 edges of each other
       and the window at least 200 edges. Otherwise it is repeated on the same band.
     - Logic bench cases ``partial_first_trial`` and ``partial_last_trial`` (row ``logic_bench``).
   * - 14
     - The eight-window lock time-out was armed again at every loss of lock, and the cal_fail it set never
       cleared, because lock was never declared while cal_fail was set. After a 20 us reference gap the loop
       counted 256 on its band while lock stayed low until reset.
     - wrong status
     - The time-out runs only from the band choice or entering manual to the first lock, and a later lock
       clears its cal_fail. A band out of reach is a cause of its own, which alone bars lock. Register 0xD
       gives the cause.
     - Logic bench cases ``reference_gap``, ``reg_clk_50mhz`` (the dead VCO with the watchdog at its
       thinnest margin), ``two_window_lock``, ``one_window_loss`` and ``running_sum_loss``.
   * - 15
     - The logic held 589 flip-flops against about 300 planned, the eight trial counts three times over,
       and its power was set by the flip-flops' clock pins, not by their activity.
     - power
     - Only the counts of r and r+1 are kept, the status word is 60 bits and copied when it changes, and
       eight rarely changing banks run behind the kit's clock gate.
     - Bench ``flow`` prints ``cells``, ``flip_flops``, ``power_slow_mw`` and ``power_fast_mw``: 428
       flip-flops, 1.9 and 2.8 mW at default activity. The plan's 0.3 mW is not met.
   * - 16
     - The noise budget weighted the pump's slow noise by the reset pulse's duty and not its square, left
       out the QVCO's white noise at low offsets and the detector's own noise, took the QVCO at one control
       voltage, and added the shared bias cell's parts in power.
     - ``jitter`` unsafe in both directions
     - The pump is weighted by the sinc squared sum, every QVCO generator is taken, the detector is counted
       by the edge method, the budget runs at both ends of the control window as well as the lock point,
       and the bias cell's parts are added in amplitude.
     - Rows ``jitter`` and ``jitter_stretch`` (bench ``noise`` at ss, the worst of the three points), and
       the tests of ``scripts/noise_budget.py``, ``noise_qvco.py`` and ``noise_edges.py``.
   * - 17
     - With the QVCO's gain raised for band reach at -40 C, the loop gain crossed unity at 3.06 MHz at tt,
       above the 2.5 MHz allowed.
     - blocks ``loop_bandwidth``
     - R1 3.9 kohm and C1 168 pF, for 2.0 MHz at tt with at least 55 degrees of margin over the window.
       The narrower loop settles with a slow tail, so bench ``loop`` runs 1.3 us.
     - Rows ``loop_bandwidth``, ``phase_margin`` (also at the four crossings, 51.4 degrees at worst), ``lock``
       and ``model_agreement`` (note "Filter: loop bandwidth").
   * - 18
     - The QVCO core, whose parasitics set the tuning range and the loop gain, was simulated as a schematic
       with 10 fF of estimated wire load a tank node, and at ss the coverage reached 4.299 GHz against the
       4.10 GHz row. Drawn and extracted, each tank node carries about 37 fF to the supplies, 19 to 22 fF
       to the tails and 25 fF to the other node, and with the former fixed capacitor no band reached
       4.10 GHz at ss.
     - blocks ``tuning_high`` and ``band_reach`` at ss
     - qvco_core drawn in Magic (``layout/qvco_core.tcl``) and extracted in every bench that holds it.
       The fixed capacitor was cut to two 8.1 um halves, and the tails and varactors were drawn with
       wider fingers so that the extracted core simulates in reasonable time (notes "qvco_core: tuning of
       the extracted core" and "qvco_core layout fingers"). The diluted varactors lowered the loop gain,
       so R1 went to 4.1 kohm to keep the crossover above 1.5 MHz at ff (note "Filter: loop bandwidth"),
       and the loop decks read the lock preset after the varactor gates have settled (note "loop:
       preset after the varactor gates settle").
     - Row ``core_coverage`` in the QVCO configuration (bench ``core``, at least 100 MHz beyond 3.90 and
       4.10 GHz at every corner), its DRC, LVS and planted layout fault, and the tuning rows of bench
       ``qvco`` on the extracted core.
   * - 19
     - With the pump on, the loop decks' operating point at ff and at the ss, -40 C crossing converged only
       by ngspice's transient fallback, and an ``.ic`` on the replica amplifier's output let gmin stepping
       converge, so the amplifier might have a second state at power-up.
     - pump may start dead
     - A supply-ramp run of bias_cgm and the pump at both ends of the supply and temperature ranges, and
       runs that start the replica amplifier in each wrong state that could be set up. Every run reached
       the same working state, so the pump has no start-up path of its own (note "Pump start-up after a
       supply ramp").
     - Project row ``pump_start`` (bench ``pump_start``, at least 220 uA of up and of down current at
       mid-rail at every corner, supply and temperature end).
   * - 20
     - clkbuf's vbn port reached only a dummy gate, while its tail mirrored a resistor reference of its own
       from vdd, so the buffers' current followed the supply and the resistor corner. The duty cycle of the
       four outputs was printed nowhere.
     - supply sensitivity, unseen duty
     - The tail mirrors the shared vbn, 28 units so that the swing holds at ss and -40 C where the
       constant-gm current is lowest, and the dummy gate is gone (note "clkbuf: pre-amplifier tail on the
       shared bias"). Bench ``quad`` prints the duty cycle of each output.
     - Rows ``clock_swing``, ``quad_error`` and ``quad_error_corners``; bench ``quad`` figures
       ``duty_i_pct``, ``duty_ib_pct``, ``duty_q_pct`` and ``duty_qb_pct``.
   * - 21
     - The varactor bias ladder divides vdd, so the supply pushes the QVCO, about 160 MHz/V at tt from a
       50 mV step in lock. No row or figure showed it.
     - deterministic jitter from supply noise
     - Bench ``qvco`` prints the pushing at each corner. A supply-independent varactor bias is left for a
       later revision, and the datasheet gives the figure and its cause.
     - Bench ``qvco`` figure ``pushing_mhz_per_v``.
   * - 22
     - A ladder step drawn 17 % low read 10 degrees 3 degrees off; the ten samples held no such draw.
     - blocks ``qmon_read_mismatch``
     - The string mirrors vbn beside the RK share, and the swap gates are twice as wide.
     - Project row ``qmon_read_tails``, 30 samples at ±10 degrees.
   * - 23
     - Fed by its own clock buffers, the monitor read up to 3.4 degrees off the rising-edge skew.
     - reading over mismatch
     - Open: falling edges count as rising ones, and the slope follows the clock waveform.
     - Project row ``qmon_read_buffered``.

The review also checked the jitter sum (about 0.4 to 0.45 ps at ss), the reference spur and the divider's
range at ss, and found them sound. Rows now cover all three. Bench ``noise`` estimates the jitter from
simulated sensitivities and device noise at ss (row ``jitter``, 0.88 ps at the top of the control window,
above the review's sum because the shared bias cell takes more than its share; row 16 and note "Noise
budget"). Bench ``pump``
measures the reference spur of the locked pump and filter with the QVCO's own gain (rows ``ref_spur`` and
``ref_spur_mismatch``, -75 dBc at worst against the review's -64 dBc, since the locked loop cancels the
pump's mismatch charge with a few picoseconds of phase). Bench ``frontend`` drives the drawn and extracted
input buffer and halver (row ``divider_range``, 5.5 GHz at ss).
