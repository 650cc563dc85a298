# cadquadclock

cadquadclock is a 4.000 GHz quadrature receive-clock PLL on SKY130 for a four-lane, 8 Gb/s half-rate serial receiver. It is an integer-N charge-pump loop with a 125 MHz reference and a divide ratio of 32. A phase-shifted, parallel-coupled LC QVCO makes I and Q directly, and four CML-to-CMOS buffers drive them into 120 fF of clock distribution each. The coupling transistors of the two QVCO cores are driven through series res_high_po resistors, which form RC phase shifters with the coupling gates and bring the coupling phase toward zero (Masuch and Delgado-Restituto, "A 350 uW 2.3 GHz integer-N frequency synthesizer for Body Area Network applications", Section II.A).

```
 ref -> refbuf -> pfd_tspc -up/dn-> pump -> filter -vctrl-> qvco: core I <-coupling-> core Q
                     ^                         ^                 | li_p,li_n      | lq_p,lq_n
                     | fb 125 MHz              | park            +-> clkbuf x2    +-> clkbuf x2 -> ck_i ck_ib ck_q ck_qb
                     |                         |                 v                v
 tspc_div16 <- cml2cmos <- div2_cml <- div_inbuf (I)         div_inbuf (Q, dummy load)
     | tspc_div2
     v clk_logic 62.5 MHz to the logic
```

The analog blocks are transistor-level xschem schematics on the SKY130 PDK, drawn in xschem or edited as text, with the reason for each size beside its device. Hand-written SPICE above them builds the QVCO (`spice/qvco.spice`), the feedback divider (`spice/divider.spice`) and the analog top (`spice/analog_top.spice`). The SystemVerilog logic is in `rtl/`, and the behavioural model of the loop, which runs it through d_cosim, is in `model/`. The front end of the feedback divider (div_inbuf and div2_cml) and the QVCO core (qvco_core) are drawn by Magic Tcl scripts in `layout/`, and every bench that holds those cells simulates their extracted layout. The quadrature monitor (`spice/qmon.spice` and its five cells) is instanced in the analog top on the four clocks. With qmon_en low its core (Gilbert cell, filter, comparator and ladder) draws no current and its swap cells are open. The loop decks and bench `quad` therefore hold the monitor as its four swap cells alone (`benches/qmon_loads.sp`), which load the clocks as the whole monitor does, and leave the powered-down core out. The whole monitor made a 3 ns piece of bench `quad` run 76 % longer (18.0 against 10.2 s at tt), and bench `loop` about twice as slow (note "loop: run time with the monitor in the analog top"). Bench `qmon` runs the whole monitor and prints the current of the core that the other benches leave out. The logic goes through the stock OpenROAD flow (`scripts/flow.sh`). `doc/datasheet.md` is the reference manual of the IP, with its ports, registers, operating modes, figures and power by block, and `signoff/pending` lists what is still open.

## Results

The figures below come from the `.ci/run` of commit fc71f64 on a clean clone beside the shared folder, with an empty HOME, on 2026-12-26 ("Sign-off run time"). That run ended SIGNOFF PASS on the divider and QVCO configurations and SIGNOFF OPEN on the main one (spec 34 of 35, open row `qmon_read_buffered`; faults 3 of 3), with 642 tests passed. Its benches `quad`, `model`, `settle`, `noise` and `pump` run the QVCO at coarser steps than before and the loop decks take their lock preset from one run (note "CI: past the hard limit"); the figures that this moved are those of rows `lock`, `phase_margin`, `loop_bandwidth`, `jitter`, `lol_step`, `lol_stop`, `lock_time`, `model_agreement`, `ref_spur` and `clock_swing`, by the amounts between this table and the `.ci/run` of 5722db2 in "Sign-off run time". "Transistors" means the schematic netlists of every cell with the coils as pi models outside the IP, except div_inbuf, div2_cml and qvco_core, which are Magic's capacitance-only extraction of their layout in every bench that holds them (the run's decks hold the extracted netlists, for example qvco_core with 214 devices where its schematic has 70). "Extracted" means the drawn cells with only their own neighbours, and "model" the behavioural loop of `model/`, fitted at that corner to the transistors by the same run. Jitter is an estimate from simulated sensitivities and device noise. The monitor rows of benches `qmon` and `qmon_tails` are judged at a time step that leaves their held level about 0.4 codes off a converged run at tt (`signoff/pending`, note "qmon bench: held level against the time step").

| Figure | tt | ss | ff | Limit | Run | From |
|---|---|---|---|---|---|---|
| lock error, last ten cycles of 1.3 us (ps), rows `lock_tt` and `lock` | 13.9 | 5.3 | 17.9 | at most 40 | `loop` | transistors |
| phase error at the first comparison (ps), row `lock_start` | 696 | 669 | 718 | at least 500 | `loop` | transistors |
| band code that the search in the run picks | 3 | 1 | 5 | | `loop` | transistors |
| supply power, buffers loaded, monitor off (mW), row `power` | 30.0 | 26.4 | 33.2 | at most 36 at tt | `loop10` | transistors |
| VCO cycles between feedback edges, row `loop10_count` | 32 | 32 | 32 | 32 | `loop10` | transistors |
| correction sign for a 50 ps offset of each sign, row `loop10_correction` | 1 | 1 | 1 | 1 | `loop10` | transistors |
| lowest frequency of continuous coverage up to 4 GHz (GHz), row `tuning_low` | 3.627 | 3.503 | 3.781 | at most 3.90 | `qvco` | transistors |
| highest frequency of continuous coverage from 4 GHz (GHz), row `tuning_high` | 4.333 | 4.213 | 4.465 | at least 4.10 | `qvco` | transistors |
| smallest overlap of adjacent bands (MHz), row `band_overlap` | 145 | 108 | 159 | at least 0 | `qvco` | transistors |
| smallest reach of a band either side of its frequency at vdd/2 (MHz), row `band_reach` | 97.3 | 79.0 | 94.1 | at least 70 | `qvco` | transistors |
| start-up runs with Q not lagging I, of seven, row `quadrature_sense` | 0 | 0 | 0 | 0 | `qvco` | transistors |
| phase margin, worst of bands 0 and 7 over the window (deg), row `phase_margin` | 68.0 | 65.2 | 57.6 | at least 50 | `model` | model fitted to the transistors |
| unity-gain frequency of the loop gain at the lock point (MHz), row `loop_bandwidth` | 1.96 | 2.43 | 1.55 | 1.5 to 2.5 at tt | `model` | model fitted to the transistors |
| closed-loop 3 dB bandwidth at the lock point (MHz) | 2.93 | 3.91 | 2.20 | | `model` | model fitted to the transistors |
| integrated jitter, 10 kHz to 62.5 MHz, worst of three control voltages (ps), rows `jitter` and stretch `jitter_stretch` | | 1.238 | | at most 1.5 at ss (stretch 1.2, missed) | `noise` (run at ss alone) | model estimate |
| loss of lock flagged after a 10 % reference step (us), row `lol_step` | 1.0 | 1.0 | 1.0 | at most 10 | `model` | model |
| loss of lock flagged after the reference stops (us), row `lol_stop` | 1.0 | 1.1 | 1.0 | at most 10 | `model` | model |
| lock from reset, band search included (us), stretch row `lock_time` | 13.5 | 15.9 | 13.4 | at most 20 | `model` | model |
| model against the settling run on a 400 ps reference step (%), row `model_agreement` | 7.3 | 6.9 | 6.8 | at most 20 | `settle` | transistors and model |
| reference spur at 125 MHz (dBc), row `ref_spur` | -79.8 | -78.5 | -80.8 | at most -42 | `pump` | transistors |
| reference spur, worst of 10 mismatch samples at tt (dBc), row `ref_spur_mismatch` | -78.9 | | | at most -42 | `pump` | transistors |
| highest tank frequency divided by exactly two (GHz), row `divider_range` | 6.0 (top of the sweep) | 5.7 | 6.0 (top of the sweep) | at least 4.4 | `frontend` | extracted |
| area of div_inbuf and div2_cml (um2) | 614 and 595 | | | | divider configuration | layout |
| quadrature error at the buffer outputs, no trim (deg), row `quad_error_corners` | 1.57 | 1.92 | 1.44 | at most 6 | `quad` | transistors |
| quadrature error, worst of 20 mismatch samples at tt (deg), row `quad_error` | 4.43 | | | at most 6 | `quad` | transistors |
| smallest peak-to-peak output swing into 120 fF, share of vdd (%), row `clock_swing` | 102.7 | 96.8 | 103.6 | at least 90 | `quad` | transistors |
| monitor reading error over skews of -10 to 10 degrees (deg), row `qmon_read` | 0.5 | 0.5 | 0.5 | at most 2.5 | `qmon` | transistors |
| monitor reading error, worst of 10 mismatch samples at tt (deg), row `qmon_read_mismatch` | 1.25 | | | at most 2.5 | `qmon` | transistors |
| monitor reading error at -10 and 10 degrees, worst of 30 mismatch samples at tt (deg), row `qmon_read_tails` | 2.25 | | | at most 2.5 | `qmon_tails` | transistors |
| monitor reading error at -10 and 10 degrees from the clock buffers, against the rising-edge skew of the clocks, worst of 10 mismatch samples at tt (deg), row `qmon_read_buffered` | 3.43 (missed, open) | | | at most 2.5 | `qmon_buffered` | transistors |
| bias_cgm current after a 1 us supply ramp, lowest of -40 and 125 C at 1.71 and 1.89 V (uA), row `bias_start` | 123.3 | 106.1 | 150.3 | at least 60 | `bias` | transistors |
| pump current after a 1 us supply ramp, smaller of up and down at mid-rail, lowest of -40 and 125 C at 1.71 and 1.89 V (uA), row `pump_start` | 289.6 | 252.0 | 349.4 | at least 220 | `pump_start` | transistors |
| core coverage margin beyond 3.90 and 4.10 GHz, two extracted cores with the coils (MHz), row `core_coverage` | 233.3 | 112.6 | 118.9 | at least 100 | `core` (QVCO configuration) | extracted |
| supply pushing on the start-up band at vdd/2 (MHz/V) | -149 | -173 | -141 | | `qvco` | transistors |
| duty cycle of the four outputs at mid-supply (%) | 47.7 | 49.0 | 46.3 | | `quad` | transistors |
| area of qvco_core (um2) | 12,838 | | | | QVCO configuration | layout |
| routing violations, row `flow_routing` | 0 | | | 0 | `flow` | OpenROAD flow |
| worst setup and hold slack at the slow and fast Liberty corners, 5 % derate (ns), rows `flow_setup`, `flow_hold`, `flow_derate` | 1.73 and 0.09 | | | at least 0 | `flow` | OpenROAD flow |
| logic bench cases failed, of 28, rows `logic_bench` and `logic_cases` | 0 | | | 0, at least 8 cases | `logic` | logic in the model |
| logic outputs unknown after reset, row `logic_reset` | 0 | | | 0 | `logic` (Icarus) | RTL |

Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The logic rows run once, without corners, because the logic runs in Verilator and the model. In the model's loss-of-lock runs the step or the stop comes 1 us after lock is first asserted and is flagged at the next window end; an event just after a window end would wait up to one window (2.05 us) longer.

Bench `qvco` also prints, without a row: Kvco at each band's lock point (201 to 276 MHz/V at tt, 191 to 273 at ss and 210 to 282 at ff), the control-port C-V, the I-Q phase error that the 0.2 % coil mismatch alone leaves (1.41 degrees at tt, 2.08 at ss and 1.18 at ff, against 2.0 in the plan's budget), and the supply pushing in the table. The varactors' gates hang from a resistor ladder on vdd while their wells sit on vctrl, so the supply moves the bias across them (datasheet, "QVCO core").

![lock transient at tt](doc/lock_transient.png)

The lock transient above is bench `loop` at tt of the `.ci/run` of commit 8ae4953, plotted by `scripts/plot_lock.py`. `make lock-run` runs the bench again and remakes the plot.

![tuning curves at tt, ss and ff](doc/tuning_curves.png)

The tuning curves above are bench `qvco` at the three corners of the `.ci/run` of commit 8ae4953, plotted by `scripts/plot_tuning.py` from the ramps that the bench writes. `make tuning-plot` runs the bench again and remakes the plot.

### Release run

The last release predates the drawn QVCO core, the clock buffers on the shared bias and the pump's start-up row, and none has been cut since.

`signoff run signoff/cadquadclock.toml --release` and `signoff run signoff/cadquadclock_divider.toml --release` ran once each on 2026-12-23, side by side, on a clean clone of commit 2b9f226 beside the shared folder, after `make deps netlists logic-cosim qmon-cosim layout`, on an eight-core machine with nothing else running. Both ended `SIGNOFF PASS`.

- Main configuration, 2,653 s (44.2 minutes) in all: lock 2 of 2 items, spec 32 of 32 items in 2,348 s, planted faults 3 of 3 in 304 s. Not applicable: logic, liberty, arcs and reference (no Liberty is given; the specification rows judge the IP), rebuilt (no view is listed) and goals (no goal has a bound). Its figures are the ones in the table above.
- Divider configuration, 268 s: lock, DRC, LVS and extraction of div_inbuf and div2_cml (2 of 2 items each), spec 2 of 2 in 262 s, planted fault 1 of 1. Not applicable: lef, rebuilt and goals.
- An earlier pair of release runs on the same day, on a commit of the same design, benches and scripts that did not stay in this repository's history, also ended `SIGNOFF PASS` on both configurations with the same figures (main 41 minutes, divider about 6). A second start on a clean clone of commit 3212c4a, on a machine that ran the transistor decks about 3.5 times slower, gave `SIGNOFF PASS` for the divider and was stopped unfinished after 67 minutes for the main configuration, with no result.
- Notes that the runs printed, which leave these out of the judgement: every cell but div_inbuf and div2_cml is simulated from its schematic netlist; in benches loop and loop10 an operating point converged only by ngspice's transient fallback (note "loop: preset dropped by the operating point"); the logic rows run in Verilator, Icarus and the model, and the flow rows at the standard-cell Liberty corners, apart from the transistor corners; the divider's spec run simulates no mismatch; DRC runs no antenna rules; extraction is capacitance only.
- signoff/pending holds only the rows of the QVCO core's own configuration, which is not built yet, so neither release run had an open item of its own.

## Clock path

Each of the four clkbufs is a CML pre-amplifier DC-coupled to its tank, with its tail mirrored from the shared vbn of bias_cgm, an AC-coupled self-biased inverter of an lvt nfet and a pfet_01v8, a second inverter and a 14 / 36 um driver (datasheet, "Clock path"). cml2cmos has a resistively loaded CML stage ahead of its AC-coupled inverters.

| Clock buffers, bench `quad`, `.ci/run` of fc71f64 | tt | ss | ff |
|---|---|---|---|
| smallest swing of the four outputs into 120 fF, share of vdd (%) | 102.7 | 96.8 | 103.6 |
| delay from the tank crossing to 50 % of ck_i (ps) | 149.1 | 177.8 | 124.1 |
| delay change for a 10 mV supply step, worst output (ps/mV) | -0.082 | -0.166 | -0.068 |
| duty cycle of each of the four outputs, which agree within 0.02 % (%) | 47.7 | 49.0 | 46.3 |

One buffer draws 2.55 mA at tt, 2.29 mA at ss and 2.73 mA at ff (development testbench `benches/dev/clkbuf_tb.sp` with the shared-bias tail, schematic cells, 2026-12-23, note "clkbuf: pre-amplifier tail on the shared bias"). The four buffers draw more than the 12 mW aimed for, because the driver is sized for 90 % of vdd at ss and 125 C, and charging the four 120 fF loads and their 10 fF of wire alone takes 6.7 mW (note "clkbuf: power against full swing at ss"). The duty cycle is below 50 % because the lvt nfet of the driver pulls down faster than its pfet pulls up, and only the rising edges are the quadrature clocks.

## Layout

Two blocks are drawn: the front end of the feedback divider and the QVCO core. `layout/frontend.tcl` draws div_inbuf and div2_cml and `layout/qvco_core.tcl` draws qvco_core, each in Magic from the PDK's device generators, placed and wired by coordinates, with the drawing primitives they share in `layout/draw.tcl`. `make layout` writes the GDS of the three cells into `build/layout/`. The coils stay outside the cells as pi models.

In div_inbuf and div2_cml each differential pair is a mirror image, apart from the crossing of the two latches in div2_cml, and the tails of the halver share one bias bar. Substrate taps are on vss alone.

qvco_core is drawn about its vertical axis, the outp side on the left and the outn side on the right. The cross-coupled pairs and the coupling pair are split into halves of six fingers, placed ABBA. The switched capacitors of the bank sit with their switches on the axis, the fixed capacitor is two antiparallel halves stacked on the axis so that both tank nodes carry one bottom plate, and the RC shifters, the coupling capacitors, varactors and their bias resistors are mirror images. outp and outn run as 2 um metal4 buses to their ports at the top edge. The tails lie at the bottom, the varactor bias ladder and its capacitors at the bottom corners under a channel of metal2 bias lines, and vdd and vss come in on metal5 straps. A vss tap spine runs under the pairs, with tap columns at both edges.

| Cell | Area (um2) | Wiring capacitance (fF) | DRC (KLayout deck and Magic) | LVS |
|---|---|---|---|---|
| div_inbuf | 614 | 60.6 | no violation | 14 devices and 7 ports match |
| div2_cml | 595 | 62.9 | no violation | 18 devices and 7 ports match |
| qvco_core | 12,838 | 1,108 | no violation | 70 devices and 12 ports match |

Extraction is capacitance only. Each tank node of qvco_core carries 37 fF to the supplies and 19 to 22 fF to the two tails, against the 10 fF that the schematic used to estimate, and 25 fF between outp and outn. The extracted netlist also holds, beside each MIM, a wiring capacitor of about 5 % of its value between its two plates (41 fF from outp to vg1p beside the 20.7 um coupling capacitor, about 15 fF of the 25 fF from outp to outn beside the halves of the fixed capacitor). It is the metal4 of the top plate counted over the metal3 of the bottom plate, which the MIM model already holds, so the tank carries slightly more capacitance in simulation than in silicon, and the tuning is centred with it. In `signoff/cadquadclock.toml` the three cells carry their layout key, so every bench that holds them simulates them extracted, with every other cell schematic. The schematics of drawn cells carry no estimated wire loads.

`signoff/cadquadclock_divider.toml` holds the divider's two cells and bench `frontend`. The bench drives the extracted buffer and halver from a tank at 0.2 V a side, loads the halver with cml2cmos, and sweeps the tank from 3.6 GHz in 0.1 GHz steps. It prints `max_input_ghz`, the highest frequency before the first one that is not divided by exactly two.

`signoff/cadquadclock_qvco.toml` holds qvco_core with bench `core` (row core_coverage). The bench couples two extracted cores through the coil pi models, the Q coil 0.2 % above the I coil, biases them from bias_cgm, and loads each tank with an extracted div_inbuf and two clkbufs into 120 fF. bias_cgm and clkbuf come from their schematic netlists as support cells, so the configuration lists only the two drawn cells. It ramps vctrl over the control window in every band and prints `coverage_margin_mhz`, the smaller of the distances by which the continuous coverage reaches below 3.90 GHz and above 4.10 GHz. The coils lie outside the IP, and 5 % of spread in their inductance moves the tank by 2.5 %, so the row asks 100 MHz at every corner. Its planted fault leaves out the via that joins the outp drain track of MN1 and MNC1 to the outp bus, which LVS must catch.

![div_inbuf, div2_cml and qvco_core](doc/layout.png)

The plot is drawn from the GDS by `scripts/plot_layout.py` (`make layout-plot`).

## Noise and reference spur

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from simulated sensitivities and device noise. Bench `noise` measures the blocks and fits the loop as bench `model` does, then runs the noise budget (`scripts/noise_budget.py`) in the band nearest 4.000 GHz at three control voltages: the lock point and both ends of the control window, 0.4 V from each rail. The worst of the three is `jitter_ps`. The pump and filter come from .noise at the bias points of the reference cycle, the pump weighted by the sum over its harmonics of the reset pulse's duty squared times sinc squared. The QVCO's phase noise comes from its impulse sensitivity function, measured with charge kicks across one transient, and from .noise of every generator, white and flicker, at 12 bias points along the cycle (`scripts/noise_qvco.py`). The divider, extracted, the reference buffer and the detector come from the same method applied to their edges (`scripts/noise_edges.py`). One bias_cgm feeds the QVCO tails, the pump, the divider and the buffers, so its parts in each block are added in amplitude as one source, and the other sources add in power. Each source passes through the fitted loop's transfer function, and the sum is integrated from 10 kHz to 62.5 MHz.

| Source, rms jitter at ss (fs) | vctrl 0.400 V | lock point, 0.854 V | 1.310 V |
|---|---|---|---|
| pump | 117 | 123 | 112 |
| filter resistors | 102 | 108 | 95 |
| QVCO, extracted | 109 | 97 | 101 |
| divider, front end extracted | 218 | 233 | 212 |
| reference buffer | 17 | 19 | 17 |
| detector (pfd_tspc) | 134 | 143 | 131 |
| bias_cgm, shared | 594 | 532 | 1200 |
| total | 674 | 627 | 1238 (`jitter_ps`) |

The table is bench `noise` at ss of the `.ci/run` of commit fc71f64, band 1, Icp 377 uA and Kvco 274 MHz/V at the lock point. All of it is an estimate from simulated sensitivities and device noise. The shared bias sets the jitter, most of all at the top of the window, where the QVCO's sensitivity to injected charge nearly vanishes and its slow response to a step of the bias current dominates. The total meets row `jitter` (at most 1.5 ps) and misses the stretch row `jitter_stretch` (1.2 ps), which gates nothing. It rose from 0.876 ps with the schematic core (release run of 2b9f226), because the bias part at the top of the window grew from 821 to 1220 fs (`.ci/run` of 8ae4953; 1200 fs in this run). The cause of that growth was not looked into. The clock buffers' own edges are not in the budget (datasheet, "Clock path").

The figure of merit is 10 log10((jitter / 1 s)^2 (power / 1 mW)), with the jitter of bench `noise` and the power of bench `loop10` at the same corner: -223.9 dB at ss (1.238 ps, 26.4 mW), both from the `.ci/run` of commit fc71f64. Bench `noise` runs at ss alone in sign-off, so there is no figure at tt and ff.

![phase noise by source at ss](doc/phase_noise.png)

The plot is the worst of the three control voltages of the same run (commit fc71f64), drawn by `scripts/plot_noise.py` from that run's `noise.csv`. `make noise-plot` remakes it from bench `noise` at ss, and `make noise-corners` runs bench `noise` at tt, ss and ff outside sign-off, since the jitter rows run at ss alone.

Bench `pump` measures the reference spur. It runs the QVCO at the corner to find the band nearest 4.000 GHz, the vctrl of 4.000 GHz, Kvco and the control port's capacitance there, then bias, refbuf, pfd_tspc, pump and filter on transistors with that capacitance on vctrl. The feedback edge comes from a source through 1 kohm and is moved until the pump's net charge a cycle is zero, which is where the locked loop sits. The spur is 20 log10(Kvco A / (2 f_ref)) for the 125 MHz component A of vctrl.

| Corner | Band | vctrl at 4.000 GHz | Kvco (MHz/V) | Control port (pF) | fb after ref_buf at lock (ps) | 125 MHz ripple (uV) | Spur at 125, 250, 375 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0.993 V | 248 | 1.94 | 0.99 | 103 | -79.8, -88.2, -94.0 |
| ss | 1 | 0.803 V | 260 | 1.94 | 2.90 | 115 | -78.5, -87.5, -93.7 |
| ff | 5 | 1.017 V | 238 | 2.02 | -0.04 | 96 | -80.8, -88.4, -93.8 |

Bench `pump` of the `.ci/run` of commit fc71f64, whose tuning ramp runs at 5 ps and so puts the vctrl of 4.000 GHz 17 to 19 mV above the ramp at 2 ps of the `.ci/run` of 8ae4953. The ten mismatch samples at tt give -81.3 to -78.9 dBc. The locked loop cancels the pump's up and down mismatch with a few picoseconds of feedback phase, so the mismatch barely moves the spur, and the plan's estimate of -64 dBc was pessimistic.

## Block figures

These come from the block testbenches in `benches/dev/`, run once at tt on the schematic netlists outside sign-off, before the QVCO core and the filter were reworked for the corners. Where a testbench stands in for a neighbouring block, the figure depends on that stand-in, as the notes in `doc/notes/` say.

| Block | Figure at tt | First-cut target |
|---|---|---|
| pump | 396 uA up and 400 uA down at 0.9 V, mismatch at most 0.85 % over 0.4 to 1.4 V, 1.02 mA (`pump_tb.sp`) | 3 % |
| pfd_tspc | reset pulse 184 ps, no dead zone down to 20 ps of offset, 69 uA (`pfd_tb.sp`) | 120 to 200 ps |
| detector and pump | zero-charge offset +3.0 ps at vcp 1.07 V (`offset_tb.sp`) | |
| divider | divides by 32 from 3.6 to 4.4 GHz with the tank down to 55 mV a side (50 to 60 mV at ss and ff), 1.66 mA, I and Q tank loads equal within 0.21 % (`divider_tb.sp`) | equal within 1 % |
| clkbuf | 39.6 ps rising and 31.7 ps falling edge into 130 fF, 154 ps delay, duty 45.6 %, 2.46 mA, 45 fF an input (`clkbuf_tb.sp`, run again on 2026-12-22 for the rebuilt cell with its former resistor-referenced tail) | 45 ps edge, 60 ps delay |
| bias_cgm | 20.2 uA in the nfet unit on vbn, 19.5 uA in the pfet unit on vbp (`pump_tb.sp`) | 20 uA |

The clock buffer's delay and the QVCO's swing (0.69 V peak differential on the first core, against 0.9 V) miss first-cut targets of the plan without touching a row yet. The QVCO's gain falls to about 70 MHz/V at the bottom of the window in band 7 at ff, against the plan's 150 MHz/V, and its control port reaches 1.8 pF against the plan's 1.2 pF; the filter was resized for both (note "Filter: phase margin over the control window").

## Tools

The project needs the following on the PATH: `signoff`, the sign-off command that judges every row of the specification (only a run whose last line is `SIGNOFF PASS` is signed off), ngspice 45 with its XSPICE code models and d_cosim, xschem, Magic, OpenVAF (`openvaf`), Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (bench `flow`), GNU make and Python 3 with the packages in `requirements.txt` (KLayout's Python module among them, for the layout plot). `signoff` itself runs KLayout, Magic and Netgen for the drawn cells. The SKY130 PDK must be under `$PDK_ROOT` (default `/opt/pdk`).

## Use

On a fresh machine, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lock-run` | netlists every schematic, draws the divider front end and the QVCO core, runs bench `loop` at tt and plots `doc/lock_transient.png` |
| `make test` | netlists every schematic, builds the logic's d_cosim library, runs the tests, then `signoff run` on each configuration in `signoff/` |

Both install the Python packages of `requirements.txt` through `make deps` before they run. `make layout` draws the divider front end and the QVCO core, `make logic-synth` reads the logic into Yosys and fails on any warning, `make flow` runs the logic's OpenROAD flow alone, `make crossings` runs the block benches at the crossings of the supply, temperature and passive ranges ("Corner crossings", outside CI), `make noise-corners` runs bench `noise` at tt, ss and ff (the jitter rows run at ss alone), and `make tuning-plot`, `make noise-plot` and `make layout-plot` remake the plots.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| `loop` | the whole IP on transistors, the logic outputs at their manual-mode levels (park open, pump on), the band that a short search in the same run picks and the filter preset to the vctrl at which that band ran at 4 GHz, the reference 900 ps ahead of the first feedback edge (about 700 ps at the PFD after the reference buffer); 1.3 us | `lock_error_ps`, `start_error_ps` |
| `loop10` | the same deck started in phase for ten reference cycles, then with the reference 50 ps late and 50 ps early | `power_mw`, `divide_ratio`, `correction_sign` |
| `qvco` | the QVCO with its real loads (div_inbuf and the divider on I, the dummy div_inbuf on Q, two clkbufs into 120 fF on each tank), bias_cgm and the coils of the loop benches; a vctrl ramp across the window for each band code, then seven start-up runs from different kicks of both tanks, then the two pushing runs | `f_low_ghz`, `f_high_ghz`, `overlap_mhz`, `reach_mhz`, `wrong_sense_starts`, Kvco at each band's lock point, the control-port C-V, `iq_error_deg` and `pushing_mhz_per_v`, the supply pushing on the start-up band at vdd/2 from two 5 ns runs at vdd - 25 mV and vdd + 25 mV |
| `model` | measures the QVCO's tuning and control-port C-V, the pump currents over the window, the PFD's reset pulse and clock delay, the divider's delay and the filter and park values at the corner, fits the model (`scripts/model_loop.py`), takes the phase margin over the window in both end bands and the loop gain's unity-gain frequency and closed-loop 3 dB bandwidth at the lock point, then runs the model with the logic from reset, followed by a 10 % reference step or a stopped reference | `phase_margin_deg`, `crossover_mhz`, `bandwidth_3db_mhz`, `lol_step_us`, `lol_stop_us`, `lock_time_us` |
| `noise` | the same block measurements and fit as `model`, then the noise budget at the lock point and both ends of the control window: .noise of the pump and filter, charge kicks and .noise along the cycle of the QVCO, the divider, the reference buffer and the detector, the shared bias added in amplitude (`scripts/noise_budget.py`); run at ss alone in sign-off, where the jitter rows are | `jitter_ps` (the worst point), and the term of each source and the QVCO's L(1 MHz) at each point |
| `settle` | transistor PFD, pump, filter, park and bias around the QVCO and dividers of the model fitted at that corner, given a 400 ps reference phase step on the band that runs at 4 GHz, and the model given the same step | `model_error_pct` |
| `pump` | the QVCO for its band, lock voltage, Kvco and control-port capacitance, then bias_cgm, refbuf, pfd_tspc, pump and filter locked in phase, that capacitance on vctrl (`scripts/pump_spur.py`) | `ref_spur_dbc` |
| `frontend` (in `signoff/cadquadclock_divider.toml`) | the extracted div_inbuf and div2_cml, loaded by cml2cmos, on a tank at 0.2 V a side swept from 3.6 GHz (`scripts/frontend_range.py`) | `max_input_ghz` |
| `quad` | the QVCO with its coils, bias_cgm, the divider with its extracted front end, the four clkbufs into 120 fF and the monitor's swap cells (off), both tanks started near full swing with Q a quarter period behind I; 14 ns, then vdd 10 mV higher for 2 ns (`scripts/quad_measure.py`) | `quad_error_deg`, `swing_pct` (the smallest peak-to-peak output swing as a share of vdd), the phase of each output pair and of the tanks, read before the step, `supply_ps_per_mv`, the delay change of each output from its tank crossing for the step, and `duty_i_pct`, `duty_ib_pct`, `duty_q_pct` and `duty_qb_pct` at mid-supply before the step |
| `qmon` | the whole monitor, its clocks through inverters into 120 fF with the skew on Q, the logic's monitor sequencer in d_cosim with shortened waits; skews of -10, -5, 0, 5 and 10 degrees (`scripts/qmon_bench.py`) | `read_error_deg`, `off_current_ua`, `ladder_step_mv`, the four codes and the reading of each skew |
| `qmon_tails` | the deck of `qmon` at -10 and 10 degrees alone, over 30 mismatch samples at tt (row `qmon_read_tails`) | as `qmon` |
| `qmon_buffered` | the whole monitor on the four clkbufs and bias_cgm, as the analog top connects them, into 120 fF, from tank-like 4 GHz sine sources (0.9 V common mode, 0.4 V a side, 100 ohm) with the skew on the Q tank and the clocks running through every conversion; the sequencer of `qmon`; -10 and 10 degrees over 10 mismatch samples at tt (row `qmon_read_buffered`) | `read_error_deg` against the rising-edge skew of each clock pair, as `qmon` otherwise, and both clock skews of each run |
| `bias` | bias_cgm after a 1 us supply ramp, at both ends of the supply and temperature ranges | `supply_ua` |
| `pump_start` | bias_cgm and the pump, enabled, after a 1 us supply ramp with no initial condition, the output held at vdd/2, then a 3 ns pulse of up alone and one of dn alone, at both ends of the supply and temperature ranges (row `pump_start`, at least 220 uA) | `up_ua`, `down_ua`, `start_ua` (the smaller) |
| `core` (in `signoff/cadquadclock_qvco.toml`) | two extracted qvco_core cells with the coil pi models, bias_cgm, an extracted div_inbuf and two clkbufs into 120 fF on each tank; a vctrl ramp across the window for each band code (`scripts/core_measure.py`) | `coverage_margin_mhz`, `f_low_ghz`, `f_high_ghz` |
| `flow` | the logic through the stock OpenROAD flow, then OpenSTA at each Liberty corner on the routed design (`scripts/flow.sh`, `scripts/flow_report.py`) | `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `derate_pct` (measured in each timing session), `cells`, `flip_flops`, `power_slow_mw`, `power_fast_mw` |
| `logic` | the logic through d_cosim in the behavioural loop: 19 runs of 12 to 70 us at an 80 ps step, 28 named cases (a reference starting or pausing inside a trial window, a 20 us reference gap after lock with relock clear, the dead VCO with reg_clk at 50 MHz, and the lock rules checked window by window among them), plus the Icarus reset test | `failures`, `cases`, `unknown_outputs` |

The loop benches drive the logic pins through 2 kohm, the output resistance of a small gate, and the reference through 50 ohm and 1 pF with 100 ps edges. A short free-running run first finds the feedback edges: bench `loop` places the reference ahead of the first one, and bench `loop10` starts it on the first edge that ends an interval within 2 ns of the reference period, after the start-up intervals, and counts from there (note "loop10: first feedback interval at ff"). `scripts/loop_measure.py`, `scripts/qvco_measure.py`, `scripts/model_fit.py` and `scripts/logic_bench.py` measure what the benches write, and `tests/` holds their tests. Five planted faults, each a patch that sign-off applies to a copy, must be caught. `fault_logic` (`tests/faults/logic_nearer_trial.patch`) makes the band search keep the nearer of its last two trials, which the logic bench must catch. `fault_circuit_model` (`tests/faults/filter_short_r1.patch`) draws R1 a tenth of its length, which row `phase_margin` must catch. `fault_circuit` (`tests/faults/pump_dump_source_on_out.patch`) ties a dump-buffer device of the pump to the pump output, about 120 uA into the filter, which row `ref_spur` must catch. `fault_layout` (`tests/faults/div2_cml_open_mp_via.patch`) leaves out the via that joins the halver's master node mp to its crossing track, which LVS must catch. In the QVCO configuration, `fault_layout` (`tests/faults/qvco_core_open_outp_drain_via.patch`) leaves out the via that joins the outp drain track of MN1 and MNC1 to the outp bus, which LVS must catch.

Block benches used while designing are in `benches/dev/`. They run outside sign-off.

Bench `qmon` (`scripts/qmon_bench.py`, `benches/qmon_bench.sp`, `make qmon-cosim`) runs the whole monitor on transistors with the logic's monitor sequencer in d_cosim, at shortened waits, for injected skews of -10, -5, 0, 5 and 10 degrees on Q. Its clocks come through inverters sized like the clkbuf output stage into 120 fF. The monitor holds the second section of its filter while any code bit is high, so the bench stops its 4 GHz clock sources, resting high, from 1 ns after each hold closes until 1 ns before the next track phase. The coupling of running clocks into the held level is therefore not simulated. The clock sources are smooth waves without breakpoints (note "qmon bench: smooth clock sources"). The bench prints `read_error_deg`, the worst distance of a reading from its skew, `off_current_ua`, the current of the monitor with qmon_en low, which the loop decks and bench `quad` leave out, and `ladder_step_mv`, the ladder step fitted from the strobes. In `signoff sim` runs of 2026-12-25 with up to eight runs going, the five skews of a run took 265 to 375 s of CPU together at tt, ss, ff and the crossings, and the two skews of a `qmon_tails` sample 112 to 176 s (64 CPU minutes for the 30 samples). The mismatch run of `qmon_tails` holds draws of the ladder step beyond two standard deviations from nominal (note "qmon: reading scale and clock path mismatch over the mismatch run"). Bench `qmon_buffered` (`benches/qmon_buffered.sp`) reads the skew that the clocks carry from their rising edges at vdd/2 in the track phases of the same run, I against Q and Ib against Qb, and judges the reading against the worse pair. It holds its time step at 5 ps, since the steps of up to 15 ps that the truncation error allowed left the clock skew 0.25 degrees and the held level 0.6 codes off a run at 2 ps, and it solves with KLU. In `signoff sim` runs of 2026-12-25 a run of its two skews took 416 s of CPU without mismatch and 412 to 523 s a mismatch sample, 75 CPU minutes for the ten, with three runs going.

### Sign-off run time

The `.ci/run` of commit e2f0ec8, which changed only a block testbench in `benches/dev/`, documents and `signoff/pending` after aa4b4d5, ran on 2026-12-26 on a clean clone beside the shared folder with an empty HOME on this eight-core machine, nothing else running, and exited 0 after 5,285 s (88.1 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`, and the main configuration `SIGNOFF OPEN` with 34 of 35 rows met in 4,915 s and the planted faults 3 of 3 in 287 s; the open row is `qmon_read_buffered` (3.431 degrees). The row figures of `lock`, `jitter`, `phase_margin`, `clock_swing`, `qmon_read`, `qmon_read_mismatch`, `qmon_read_tails` and `qmon_read_buffered` in its values file are those of the run of fc71f64; the others were not compared. The commit that adds this paragraph was not run through CI again.

On CI's own machine the `.ci/run` of commit aa4b4d5, whose benches are those of fc71f64, passed in 4,699 s (78.3 minutes); that of 03b03ad had been stopped there at the hard limit of 7,200 s.

The `.ci/run` of commit fb2e20e, which changed only documents, comments of the sign-off configuration and `signoff/pending` after fc71f64, ran on 2026-12-26 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 4,773 s (79.6 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`, and the main configuration `SIGNOFF OPEN` with 34 of 35 rows met in 4,409 s and the planted faults 3 of 3 in 293 s; every row figure in its values file is the same as in the run of fc71f64. Its spec check took 578 run-minutes against 674 for the same benches two hours earlier (`loop` 49.3 to 54.7 wall minutes a run, `loop10` 21.3 to 24.2, `noise` 23.1, `qmon_buffered` 7.5 to 9.2 a sample), so this machine's own speed moved the run time by about 11 minutes between the two.

The `.ci/run` of commit fc71f64, whose benches do less work (note "CI: past the hard limit"), ran on 2026-12-26 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 5,449 s (90.8 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`, and the main configuration `SIGNOFF OPEN` with 34 of 35 rows met in 5,108 s and the planted faults 3 of 3 in 260 s (558 s in the run of 5722db2); the open row is `qmon_read_buffered` (3.431 degrees at tt sample 5). Wall minutes a run, with every core busy: `loop` 60.6 to 69.9, `loop10` 30.5 to 33.3, `noise` 28.6, `flow` 10.4, `qmon_buffered` 8.0 to 8.9 a sample, `settle` 5.7 to 6.7, `qvco` 5.0 to 5.7, `model` 4.8 to 5.7, `qmon` 4.5 to 6.5, `qmon_tails` 2.3 to 2.7 a sample, `pump` 1.3 to 2.3, `logic` 1.6, `quad` 1.0 to 1.5. The spec check took 674 run-minutes against 685 in the run of 5722db2: `quad`, `model`, `settle`, `pump` and `logic` took 43 fewer, and `loop` and `loop10` 32 more although their search is 66 ns shorter, so the machine ran the loop decks slower this time; its speed was not measured apart. The run is 0.8 minutes past the project's 90. Against the `.ci/run` of 5722db2 the row figures moved as follows, and every other row figure is the same to the precision of "Results": lock error 14.02, 5.68 and 17.25 ps to 13.94, 5.27 and 17.88 (tt, ss, ff); phase margin at ff 57.69 to 57.64 degrees; crossover at tt 1.951 to 1.960 MHz; jitter 1.258 to 1.238 ps; loss of lock after the step 1.1 to 1.0 us at tt and ff, after the stop 1.1 to 1.0 us at tt and ff; lock from reset 13.35 to 13.45 us at tt; model agreement 7.44 to 7.28 % at tt, 6.3 to 6.9 at ss and 7.7 to 6.8 at ff; reference spur -79.64 to -79.83 dBc at tt, -78.2 to -78.5 at ss and -80.6 to -80.8 at ff, worst mismatch sample -78.7 to -78.9; smallest clock swing 102.76, 96.86 and 103.66 % to 102.75, 96.84 and 103.63.

The `.ci/run` of commit 5722db2, which changed only the datasheet and README after that of 301e36f, ran on 2026-12-26 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 6,044 s (100.7 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`, and the main configuration `SIGNOFF OPEN` with 34 of 35 rows met in 5,408 s and the planted faults 3 of 3 in 558 s; the open row is `qmon_read_buffered` (3.431 degrees at tt sample 5), and the row figures in the values files of the three configurations are those in "Results". Bench `loop` took 55.4 to 61.6 wall minutes a run, and a sample of `qmon_buffered` 8.0 to 8.9 wall minutes and 479 to 532 s of CPU. The run is 10.7 minutes past the project's 90; bringing it back inside the budget is open.

The `.ci/run` of commit 301e36f, which changed only the datasheet, ran on 2026-12-26 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 6,695 s (111.6 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`, and the main configuration `SIGNOFF OPEN` with 34 of 35 rows met in 6,040 s and the planted faults 3 of 3 in 565 s; the open row is again `qmon_read_buffered` (3.431 degrees at tt sample 5), and every row figure in "Results" is the same as in the values files of this run's three configurations, read after the run; the figures without a row, such as the closed-loop bandwidth, the supply pushing and the duty cycle, were not compared. Bench `loop` took 67.2 to 75.1 wall minutes a run, and a sample of `qmon_buffered` 7.5 to 8.4 wall minutes and 445 to 503 s of CPU. The run is 21.6 minutes past the project's 90 and 505 s inside CI's hard limit of 7,200 s; bringing it back inside the budget is open.

The `.ci/run` of commit cce7630, with bench `qmon_buffered` and its row, ran on 2026-12-25 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 6,266 s (104.4 minutes), with 642 tests passed. The divider and QVCO configurations ended `SIGNOFF PASS`. The main configuration ended `SIGNOFF OPEN`: 34 of 35 rows met in 5,674 s and the planted faults 3 of 3 in 502 s, and the open row is `qmon_read_buffered` (3.431 degrees at tt sample 5, as in the `signoff sim` run), which `signoff/pending` lists with the missed stretch row. Every other figure in "Results" is the same as in the run of fd4f4bd. A sample of `qmon_buffered` took 419 to 460 s of CPU. The run is 14 minutes past the project's 90, of which the ten samples of `qmon_buffered` (about 72 CPU minutes) are a part, and the run of 2026-12-25 afternoon (5,431 s) was already at the limit on this machine.

The `.ci/run` of commit fd4f4bd, with the time-outs of benches `loop10`, `noise` and `core` at 60, 60 and 10 minutes, ran on 2026-12-25 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 0 after 5,431 s (90.5 minutes) and 669 minutes of CPU, with 621 tests passed and `SIGNOFF PASS` on all three configurations (main: spec 34 of 34 in 4,842 s, planted faults 3 of 3 in 503 s). Bench `loop` took 61.1 to 68.3 wall minutes a run, `loop10` 32.0 to 34.3, `noise` 27.9, `qmon` 5.9 to 7.5 and `qmon_tails` 2.3 to 2.7 a sample. The only open item is the missed stretch row `jitter_stretch` (1.258 ps at ss against 1.2). The figures of the monitor and the clock outputs in "Results" are the same in this run as in the `signoff sim` runs, and bench `loop10` read 30.0, 26.4 and 33.2 mW at tt, ss and ff with the wider swap gates of the monitor on the clocks.

The `.ci/run` of commit 2ddeef9, with the monitor's vbn ladder, bench `qmon_tails` and the smooth clock sources of bench `qmon`, ran on 2026-12-25 on a clean clone beside the shared folder with an empty HOME on this eight-core machine and exited 2 after 6,250 s, with 621 tests passed and 770 minutes of CPU. The divider configuration ended `SIGNOFF PASS`. In the main configuration 31 of 34 rows and the three planted faults passed, and the three rows of bench `loop10` gave no value, because its runs went past their 30-minute time-out at every corner (they took 20 to 25 minutes on 2026-12-23). Bench `core` of the QVCO configuration went past its 5 minutes at tt. The machine ran the same decks slower than on 2026-12-23: bench `loop` took 74 to 85 wall minutes a run against 43 to 49, and a scratch run of the monitor deck alone took 85 s against 61 s four hours earlier. The time-outs of benches `loop10`, `noise` and `core` are now 60, 60 and 10 minutes. On that machine the run is past the project's 90 minutes whatever the monitor benches cost. Bench `qmon` took 5.8 to 8.1 wall minutes a run and bench `qmon_tails` 2.4 to 3.2 a sample, about 175 minutes of CPU together, against about 100 for bench `qmon` with the former clock sources in the run of 4c6fb5a.

The `.ci/run` of commit 4c6fb5a on a clean clone beside the shared folder, with an empty HOME and nothing else running, took 4,437 s (74.0 minutes) on an eight-core machine on 2026-12-23 and exited 0, with the main (spec 33 of 33 in 3,840 s, planted faults 3 of 3 in 539 s), divider and QVCO configurations SIGNOFF PASS and 615 tests passed. The three configurations run side by side. The `.ci/run` of commit 39650e3, the same design before that change, failed on CI's machine after 5,230 s: bench `noise` ran its three control voltages one after another and went past its 40 minutes, as a `signoff sim` of it reproduced here (note "noise: the bench ran past its time-out"). Bench `noise` now runs the lock point, the two ends of the control window and the edge noise side by side, and benches `noise`, `model` and `settle` measure their end bands beside the other blocks, in folders of their own; their CPU time is unchanged. The `.ci/run` of commit a4bc8cc, with only the noise bench side by side, took 4,731 s and passed; the planted filter fault, which reruns bench `model` at every corner, then took 12.4 minutes after the spec check against 8.9 now.

Drawing the QVCO core and extracting it in every bench made the transistor decks slower: the extraction holds 214 devices a core where the schematic has 70, after the tails and varactors were drawn with wider fingers (with 352 devices bench `qvco` took four times its schematic CPU time, note "qvco_core layout fingers"), and the loop decks run about 180 ns more for the lock preset (note "loop: preset after the varactor gates settle"). The `.ci/run` of commit 8ae4953 took 4,359 s on the same kind of machine, and that of commit 0deb66e, on the schematic core, 2,632 s. Bench `loop`, whose deck is the same in both, took 42.9 to 49.1 minutes a run in the run of 4c6fb5a against 35.7 to 42.6 in that of 8ae4953. The runs side by side take cores from the other benches while they last, and the machine's own speed on each day was not measured apart, so the share of each cause is not known.

The wall minutes of each run below are read from the times of the files in its run folder (first to last written), with every core busy. A run of bench `noise` runs up to four ngspice runs at once, and a run of `model` or `settle` up to three.

| Bench | Runs | Wall minutes a run, 4c6fb5a | Wall minutes a run, 8ae4953 | Wall minutes a run, 0deb66e (schematic core) |
|---|---|---|---|---|
| `loop` | 3 | 42.9 to 49.1 | 35.7 to 42.6 | 18.5 to 22.0 |
| `noise` | 1 | 22.2 | 37.7 | 9.5 |
| `loop10` | 3 | 20.4 to 24.5 | 13.6 to 15.4 | 6.1 to 8.1 |
| `qmon` | 13 | 7.2 to 8.5 | 7.9 to 8.8 | 7.4 to 8.2 |
| `flow` | 1 | 8.3, started 55.6 minutes in, on two threads | 7.7, started 51 minutes in | 7.5, started 31 minutes in |
| `settle` | 3 | 6.8 to 7.7 | 6.7 to 7.0 | 3.5 to 3.7 |
| `model` | 3 | 5.1 to 7.6 | 5.7 to 7.5 | 2.7 to 3.7 |
| `logic` | 1 | 4.3 | 4.2 | 4.1 |
| `qvco` | 3 | 3.5 to 3.9 | 3.6 to 3.9 | 1.4 to 2.1 |
| `pump` | 13 | 1.9 to 2.6 | 2.1 to 2.8 | 0.8 to 1.2 |
| `quad` | 23 | 1.2 to 1.8 | 1.2 to 1.6 | 0.6 to 0.9 |
| `core` (QVCO configuration) | 3 | 2.8 to 3.1 | 2.0 to 2.3 | |
| `frontend` (divider configuration) | 3 | 5.4 to 5.7 | 4.1 to 4.5 | |
| `pump_start` | 12 | 0.1 to 0.2 | 0.1 to 0.2 | |
| `bias` | 12 | under 0.1 | under 0.1 | under 0.1 |

## Ports, registers and logic

`doc/datasheet.md` gives the ports, the register map and the operating modes (reset, band search, lock, relock, manual and the monitors). The logic (`rtl/cadquadclock_logic.sv` and the modules beside it) runs on clk_logic, and reg_clk must run continuously at 5 MHz or more whenever lock is used.

Bench `flow` runs the logic through the stock OpenROAD flow for sky130hd (`scripts/flow.sh`, `flow/`), repaired and timed at the slow and fast Liberty corners with a 5 % derate. The flow's own `make lvs` fails as installed and is not run. The band search keeps only the counts of its result r and of r+1, the status word that crosses into reg_clk is 60 bits and is copied only when it changes, and eight banks that change once a window or less run behind the kit's clock gate (note "Logic flow: size and power"). Bench flow prints:

| Figure | Value |
|---|---|
| standard cells, without fill, tap and decap cells | 2,168, of which 428 are flip-flops |
| power from report_power, default activity | 1.91 mW at the slow corner (1.60 V), 2.79 mW at the fast corner (1.95 V) |
| power with the eight clock-gate enables held low, outside sign-off | 1.01 and 1.48 mW |
| flow time | 7 minutes of wall time and 12.5 minutes of CPU time on two threads (`signoff sim` of bench flow on commit 2b9f226) |

The figures are bench flow of the release run of commit 2b9f226, and a `signoff sim` of the bench on the same commit printed the same; the power with the enables held low comes from a session outside sign-off on the database of a flow run of 2026-12-22 with the same figures (note "Logic flow: size and power"). The logic's power is reported apart from the analog power row. The flip-flops' clock pins set it, not their data activity, and it stays above the 0.3 mW of the plan's budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic for each leaf cell |
| `spice/` | hand-written levels above the leaves |
| `benches/` | sign-off benches; `benches/dev/` block benches |
| `rtl/` | SystemVerilog logic and its d_cosim wrapper |
| `model/` | behavioural loop: Verilog-A QVCO and XSPICE divider, PFD, pump and filter |
| `scripts/` | measurement, model fit and logic bench scripts, plots |
| `layout/` | Magic script of the divider front end |
| `signoff/` | configurations, locked limits, open items |
| `doc/` | design review, design notes, plots |
| `tests/` | measurement tests and logic tests; `tests/cases/` inputs written for them, `tests/faults/` planted faults |
