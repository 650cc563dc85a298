# loop: run time with the monitor in the analog top

With the quadrature monitor instanced in the analog top (off, every control held low through 2 kohm), bench `loop` ran past its 60-minute time-out at tt in the `.ci/run` of commit 4fa242d, so rows `lock_tt`, `lock` and `lock_start` gave no value. Bench `loop10` with the monitor met its rows in the same run.

Two `signoff sim` runs of bench `loop` at tt, started side by side on 2026-12-21 at 11:36 while the CI's fault runs shared the machine, took 3.6 minutes without the monitor and 7.7 minutes with it to reach the end of the band search (about 90 ns of simulated time). The monitor adds about a quarter of the transistors, but it doubles the run time, so its open swap cells and keeper nodes, which the 4 GHz clocks drive through the gate capacitance of the open switches, seem to hold the time step down. That cause was not confirmed. The run without the monitor went on to lock at tt with a lock error of 10.04 ps and a start error of 696 ps, 44 minutes after it started.

The monitor is therefore not instanced in the analog top yet. Bench `quad` holds it as the load of the four clocks, and the loop benches load the clocks with the 120 fF of the distribution alone, which leaves out the monitor's 9.9 fF a clock. The monitor goes back into the analog top once the loop run with it fits its time-out.

The monitor is now instanced in the analog top, and the loop decks and bench `quad` hold it as its four swap cells alone (`benches/qmon_loads.sp`), with both swap enables at vss as the Gilbert cell holds them while qmon_en is low. The core left out sits behind the open switches and draws no current. Timing runs at tt on 2026-12-21, each one ngspice thread on a lightly loaded machine, gave the cost of each part. A 40 ns piece of the loop deck took 41.3 s with the swap cells and 35.9 s without any monitor, at the same 8022 time points, so the swap cells cost about 15 % a time point, in proportion to their devices. A 3 ns piece of bench `quad` took 18.0 s with the whole monitor and 10.2 s with the swap cells alone, at the same 2432 time points, so the powered-down core, not the time step, made the earlier runs slow.
