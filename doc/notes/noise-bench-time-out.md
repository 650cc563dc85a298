# noise: the bench ran past its time-out

The `.ci/run` of commit 39650e3 (the design of 8ae4953 with documents changed) failed with exit code 2 after 5,230 s: the divider and QVCO configurations ended SIGNOFF PASS, and `make test` failed. The part of CI's output that was kept ends with the QVCO configuration's log, so the main configuration's verdict was not in it.

The cause, reproduced here: bench `noise` ran past its 40 minutes. It had taken 37.7 wall minutes in the `.ci/run` of 8ae4953 on this machine, which ran the whole `.ci/run` in 4,359 s against 5,230 s on CI's machine. A `signoff sim` of bench noise at ss on commit 39650e3 stopped at the time-out ("the command of bench noise had not finished after 40 minutes"), 40.1 wall minutes and 39.7 minutes of CPU, so rows `jitter` and `jitter_stretch` had no value. Extracting qvco_core made the bench four times slower (9.5 wall minutes on the schematic core): each control voltage runs three transients of 70 to 122 ns at a 1.25 ps step on the two extracted cores, 4.6 to 5.5 minutes each at the lock point.

The script ran its work one step after another: the two end bands, then the other blocks, then the edge noise, then the lock point and the two ends of the control window. The ends need only the slow mode's time constant from the lock point, and only at their last fit, after their three transients. Now `scripts/model_loop.py noise` runs them side by side, each in a folder of its own under the run's folder, with its log lines marked by its name (`side_by_side` in `scripts/bench_run.py`): the two end bands beside the other blocks, then the lock point, the two ends and the edge noise at once, the ends waiting for the lock point's time constant before their fit. Every simulation and every fit is the one it was.

| Run, `signoff sim` of bench noise at ss | Wall minutes | CPU minutes | jitter_ps |
|---|---|---|---|
| one step after another (39650e3) | 40.1, stopped | 39.7 | none |
| side by side, at most four threads | 17.8 | 38.5 | 1.258 |

The two runs of the table shared the eight-core machine for 13 minutes and had it to themselves otherwise.

The figures of the side-by-side run (jitter at the lock point 0.643 ps, low end 0.6875 ps, high end 1.258 ps, and every term) are the ones of the CI run of 8ae4953. The bench's CPU time is unchanged, so the budget of 90 minutes on 8 cores is not helped; the run now ends well inside its time-out when the other benches leave cores free.

The `.ci/run` of commit a4bc8cc, with the noise bench side by side, exited 0 in 4,731 s with all three configurations SIGNOFF PASS and every figure as in the run of 8ae4953; bench noise ran 21.1 wall minutes with every core busy. Its planted filter fault ended the run: the model bench ran 6.4 wall minutes a corner for it, at tt and ss together and then ff, 12.4 minutes after the spec check. Benches model and settle now measure their blocks side by side too (`measure_blocks`): a `signoff sim` of bench model at ff took 3.95 wall minutes and 5.8 minutes of CPU, with the figures of that run (phase margin 57.689 deg, crossover 1.5298 MHz).
