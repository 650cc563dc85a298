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

The analog blocks are transistor-level xschem schematics on the SKY130 PDK. Hand-written SPICE above them builds the QVCO (`spice/qvco.spice`), the feedback divider (`spice/divider.spice`) and the analog top (`spice/analog_top.spice`). The SystemVerilog logic, the behavioural model, the quadrature monitor and the drawn divider are not built yet, and `signoff/pending` lists them.

## Results

Every figure below comes from a noiseless transient of the schematic netlists in ngspice, run by `signoff run` or `signoff sim` on bench `loop` or `loop10`, with the coils as pi models outside the IP. No figure comes from the model or an extracted layout yet.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| lock error, last ten cycles (ps) | RESULT | RESULT | RESULT | 40 | `loop` |
| phase error at the first comparison (ps) | RESULT | RESULT | RESULT | at least 500 | `loop` |
| supply power, buffers loaded, monitor off (mW) | RESULT | RESULT | RESULT | 36 at tt | `loop10` |
| VCO cycles between feedback edges | RESULT | RESULT | RESULT | 32 | `loop10` |
| correction sign for a 50 ps offset of each sign | RESULT | RESULT | RESULT | 1 | `loop10` |

Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

![lock transient at tt](doc/lock_transient.png)

The lock transient above is bench `loop` at tt, made by `make lock-run`.

## Tools

The project needs the following on the PATH: `signoff`, the sign-off command that judges every row of the specification (only a run whose last line is `SIGNOFF PASS` is signed off), ngspice 45, xschem, GNU make and Python 3 with the packages in `requirements.txt`. The SKY130 PDK must be under `$PDK_ROOT` (default `/opt/pdk`).

## Use

On a fresh machine, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lock-run` | netlists every schematic, runs bench `loop` at tt and plots `doc/lock_transient.png` |
| `make test` | netlists every schematic, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |

`pip install -r requirements.txt` must come first where the Python packages are missing; `.ci/run` does it.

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
