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

The analog blocks are transistor-level xschem schematics on the SKY130 PDK, drawn in xschem or edited as text, with the reason for each size beside its device. Hand-written SPICE above them builds the QVCO (`spice/qvco.spice`), the feedback divider (`spice/divider.spice`) and the analog top (`spice/analog_top.spice`). The SystemVerilog logic, the behavioural model, the quadrature monitor and the drawn divider are not built yet, and `signoff/pending` lists them.

## Results

Every figure below comes from a noiseless transient of the schematic netlists in ngspice, run by `signoff run` from `.ci/run` on a clean clone, on bench `loop` or `loop10`, with the coils as pi models outside the IP. No figure comes from the model or an extracted layout yet.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| lock error, last ten cycles (ps) | 3.6 | 43.0 (missed) | 0.7 | 40 | `loop` |
| phase error at the first comparison (ps) | 696 | 669 | 718 | at least 500 | `loop` |
| supply power, buffers loaded, monitor off (mW) | 23.0 | 19.1 | 27.6 | 36 at tt | `loop10` |
| VCO cycles between feedback edges | 32 | 32 | 32 | 32 | `loop10` |
| correction sign for a 50 ps offset of each sign | 1 | 1 | 1 | 1 | `loop10` |

Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). At ss the loop settles about five times more slowly than at tt, and its offset is still falling through 43 ps at the end of the 1.2 us run, so the lock row misses there and stands in `signoff/pending` (see `doc/notes/loop-slow-corner.md`).

![lock transient at tt](doc/lock_transient.png)

The lock transient above is bench `loop` at tt from that run, plotted by `scripts/plot_lock.py`. `make lock-run` runs the bench again and remakes the plot.

## Block figures

These come from the block testbenches in `benches/dev/`, run once at tt on the schematic netlists outside sign-off. Where a testbench stands in for a neighbouring block, the figure depends on that stand-in, as the notes in `doc/notes/` say.

| Block | Figure at tt | First-cut target |
|---|---|---|
| qvco | 3.70 to 4.44 GHz in 8 bands over vctrl 0.4 to 1.4 V, Kvco 270 to 290 MHz/V near 4 GHz, 3.15 mA for both cores, 0.69 V peak differential swing, Q lagging I by 93.6 degrees with the 0.2 % coil mismatch (`qvco_tb.sp`, tank loads as plain capacitors) | 0.9 V swing, Kvco 150 to 300 MHz/V over the window |
| pump | 396 uA up and 400 uA down at 0.9 V, mismatch at most 0.85 % over 0.4 to 1.4 V, 1.02 mA (`pump_tb.sp`) | 3 % |
| pfd_tspc | reset pulse 184 ps, no dead zone down to 20 ps of offset, 69 uA (`pfd_tb.sp`) | 120 to 200 ps |
| detector and pump | zero-charge offset +3.0 ps at vcp 1.07 V (`offset_tb.sp`) | |
| divider | divides by 32 from 3.6 to 4.4 GHz with the tank down to 55 mV a side (50 to 60 mV at ss and ff), 1.66 mA, I and Q tank loads equal within 0.21 % (`divider_tb.sp`) | equal within 1 % |
| clkbuf | 40 ps edge into 120 fF, 97 ps delay, 2.19 mA, 45 fF a input (`clkbuf_tb.sp`) | 45 ps edge, 60 ps delay |
| bias_cgm | 20.2 uA in the nfet unit on vbn, 19.5 uA in the pfet unit on vbp (`pump_tb.sp`) | 20 uA |

Three first-cut targets of the plan are missed without touching a row yet: the clock buffer's delay, the QVCO's swing, and its gain near the ends of the control window. The QVCO's quadrature error from the coil mismatch alone is 3.6 degrees against 2.0 in the plan's budget, which the quadrature rows will have to absorb.

## Tools

The project needs the following on the PATH: `signoff`, the sign-off command that judges every row of the specification (only a run whose last line is `SIGNOFF PASS` is signed off), ngspice 45, xschem, GNU make and Python 3 with the packages in `requirements.txt`. The SKY130 PDK must be under `$PDK_ROOT` (default `/opt/pdk`).

## Use

On a fresh machine, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lock-run` | netlists every schematic, runs bench `loop` at tt and plots `doc/lock_transient.png` |
| `make test` | netlists every schematic, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |

Both install the Python packages of `requirements.txt` through `make deps` before they run.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| `loop` | the whole IP on transistors, the logic outputs at their manual-mode levels (band preset, park open, pump on), the filter preset to 1.07 V and the reference 900 ps ahead of the first feedback edge (about 700 ps at the PFD after the reference buffer); 1.2 us | `lock_error_ps`, `start_error_ps` |
| `loop10` | the same deck started in phase for ten reference cycles, then with the reference 50 ps late and 50 ps early | `power_mw`, `divide_ratio`, `correction_sign` |

The loop benches drive the logic pins through 2 kohm, the output resistance of a small gate, and the reference through 50 ohm and 1 pF with 100 ps edges. The band code is the one that the band search would return at each corner (4 at tt, 2 at ss, 6 at ff). A short free-running run first finds the first feedback edge, and the reference phase is set from it. `scripts/loop_measure.py` measures the waveforms that the decks write, and `tests/` holds its tests.

Block benches used while designing are in `benches/dev/`. They include the corner files there and run outside sign-off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref | input | 125 MHz CMOS reference |
| ck_i, ck_ib, ck_q, ck_qb | output | 4 GHz CMOS clocks, Q lagging I by 90 degrees, 120 fF each |
| li_p, li_n, lq_p, lq_n | analog | tank nodes of the I and Q cores, to their coils |
| rst_n | input | asynchronous reset, active low |
| reg_clk, reg_wr, reg_addr[3:0], reg_wdata[7:0] | input | host register port, up to 50 MHz; reg_clk must run continuously at 5 MHz or more whenever lock is used |
| reg_rdata[7:0] | output | register read data, reg_clk domain |
| lock, cal_fail | output | status, reg_clk domain |

The analog top takes band[2:0], park, cp_en, qmon_en, qmon_chop, qmon_exchange, qmon_code[4:0] and qmon_strobe from the logic, and gives it clk_logic, ref_buf and qmon_out. The monitor pins are not connected inside until the monitor is built.

## Logic sequences still to be built

The band search starts only after a full window has counted at least 200 reference edges, and shows cal_fail meanwhile, so a missing or late reference never reads as a fast VCO. With relock set, cal_fail is cleared and the search repeated after each failed attempt. These rules and the reg_clk requirement in the port table come from the design review in `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic for each leaf cell |
| `spice/` | hand-written levels above the leaves |
| `benches/` | sign-off benches; `benches/dev/` block benches |
| `scripts/` | edge and phase measurement, lock plot |
| `signoff/` | configuration, locked limits, open items |
| `doc/` | design review, design notes, plots |
| `tests/` | measurement tests; `tests/cases/` inputs written for them |
