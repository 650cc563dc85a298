# loop: run time with the monitor in the analog top

With the quadrature monitor instanced in the analog top (off, every control held low through 2 kohm), bench `loop` ran past its 60-minute time-out at tt in the `.ci/run` of commit 4fa242d, so rows `lock_tt`, `lock` and `lock_start` gave no value. Bench `loop10` with the monitor met its rows in the same run.

Two `signoff sim` runs of bench `loop` at tt, started side by side on 2026-12-21 at 11:36 while the CI's fault runs shared the machine, took 3.6 minutes without the monitor and 7.7 minutes with it to reach the end of the band search (about 90 ns of simulated time). The monitor adds about a quarter of the transistors, but it doubles the run time, so its open swap cells and keeper nodes, which the 4 GHz clocks drive through the gate capacitance of the open switches, seem to hold the time step down. That cause was not confirmed. The run without the monitor went on to lock at tt with a lock error of 10.04 ps and a start error of 696 ps, 44 minutes after it started.

The monitor is therefore not instanced in the analog top yet. Bench `quad` holds it as the load of the four clocks, and the loop benches load the clocks with the 120 fF of the distribution alone, which leaves out the monitor's 9.9 fF a clock. The monitor goes back into the analog top once the loop run with it fits its time-out.
