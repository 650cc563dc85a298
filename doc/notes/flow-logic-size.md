# Logic flow: size and power

The flow of the logic before this change counted 2,599 cells with 589 flip-flops, against about 300 in the plan. The status crossing held 258 of them, a held copy and a reg_clk copy of a 126-bit status word, and the sequencer 152, of which 72 kept the eight trial counts. So the eight counts were kept three times for a debug read. OpenSTA on a flat synthesis gave 1.45 mW at default activity and still 1.21 mW with every data activity at zero. The flip-flops' clock pins, not switching activity, set the power.

## Changes

- The sequencer keeps only the counts of the last trial that read fast and the last that read slow, which are those of r and r+1, and the choice reads them directly. Register 0x5 still selects a band code, and the sequencer returns the count of that code when it is r or r+1. The select crosses into clk_logic with the host commands, and the one selected count crosses back in the status word.
- The status word is 60 bits instead of 126. A new word is taken only when it differs from the held one.
- The reference counter keeps its count in Gray code alone (10 flip-flops at 125 MHz instead of 20).
- Eight banks that rarely change run on gated clocks: the held and reg_clk copies of the status word, the window start of the window counter, the sequencer's window history and frequency count, its two trial counts and the parts of its trial window, and the whole quadrature monitor, which runs only while it is busy or being started. `rtl/clock_gate.sv` is a latch and an AND gate in simulation and in `make logic-synth`, and the platform's OPENROAD_CLKGATE cell, which is the kit's sky130_fd_sc_hd__dlclkp_1, in the flow (VERILOG_DEFINES in flow/config.mk).

In the flow runs of 2026-12-22 and 2026-12-23 (below) 269 of the 428 flip-flops sit behind a gate. The flow's CTS takes each gate as a sink of its root clock's tree and builds a tree of its own on each gated net (4_1_cts.log lists the eight gated nets and their sinks). OpenSTA checks each gate's enable against its clock through the kit's clock-gating cell. In the run of 2026-12-22 every enable met setup by 1.73 ns or more and hold by 0.64 ns or more, over both corners.

## Results

From bench flow of the release run of commit 2b9f226 on 2026-12-23, and a `signoff sim signoff/cadquadclock.toml flow --corner tt` on a clean clone of the same commit the same day, which printed the same figures; extracted layout at the flow's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners. The `signoff sim` took 12 min 29 s of CPU time (12 min 14 s user, 15 s system) and 6 min 58 s of wall time on two threads, with one other run going. A run of the same flow on 2026-12-22, on another machine, took 23 min 53 s of CPU time and 13 min 39 s of wall time.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 1.7345 |
| hold_slack_ns | 0.0914 |
| derate_pct | 5.00 |
| cells, without fill, tap and decap cells | 2,168 |
| flip_flops | 428 |
| clock gates | 8 |
| power_slow_mw, default activity | 1.906 |
| power_fast_mw, default activity | 2.792 |

derate_pct is now measured in each timing session as the ratio of the arrival at the worst register path's end with the SDC's derate to its arrival without it, and the smaller of the late and early sides is printed.

The same flow on the same logic without the clock gates (a `signoff sim` of the flow at 19:39 on 2026-12-22, on logic not committed in that form) gave 2,209 cells, 428 flip-flops, 2.096 mW at the slow corner and 3.078 mW at the fast one.

At default activity OpenSTA drives each gate's enable like any data net, so it counts the gated banks as clocked for a large share of cycles. With the enables of the eight gates held low in a session of its own on the final database of the run of 2026-12-22 (outside sign-off), the power is 1.014 mW at the slow corner and 1.479 mW at the fast corner. That is the floor for a loop in lock, where the gated banks change once a window or less. Of it, the clock tree takes 0.47 mW and the ungated flip-flops 0.41 mW at the slow corner.

The logic stays above the plan's 0.3 mW. The remaining flip-flops that run every cycle are the sequencer's state and timer, the Gray count's synchroniser and sample, the command synchronisers, the watchdog and the register file. The two copies of the status word (120 flip-flops) stay, because every register reads back in one reg_clk cycle, so the reg_clk side must hold its own copy, and the held copy is what makes that copy safe. They are clocked only when the status changes.
