# CI: run time on a slower machine

A `.ci/run` of the design with the resized filter, on a commit that did not stay in this repository's history, on a clean clone beside the shared folder with an empty HOME and nothing else running, exited 0 with both configurations SIGNOFF PASS, but took 7,222 s, 22 s over CI's limit. The run of commit d66c148, the landing before it, took 2,610 s on the machine it ran on. The same decks ran about three times slower here: loop10 20.8 to 26.6 wall minutes a run against 6.2 to 8.1, settle 11.3 to 12.2 against 3.6 to 3.7, quad 2.2 to 3.0 against 0.6 to 0.8. Bench qmon, whose time is shared between ngspice and the monitor sequencer in d_cosim, ran about 2.5 times slower. A 30 ns piece of the loop10 deck took 47.7 s of analysis time alone and 45.5 s with seven other runs going, so the runs did not slow each other. The same piece with the former filter took 44.9 s, so the resized filter does not slow the transistor decks.

This change adds to the work itself: bench loop runs 1.3 us instead of 1.1 (18 % more), bench noise evaluates three control voltages and the detector (about 1.4 times its former work, 28 wall minutes here), and bench logic runs 19 runs instead of 14.

The signed-off rows start in the order of the locked limits, so bench flow, whose rows come last, started 95 minutes into the run and ran alone on two threads at the end of the spec check, with six cores idle, and the planted faults ran after it.

On this machine the run does not fit CI's 7,200 s. The levers that keep every row, sample and corner are, in order of their share of the run: bench qmon (13 runs, about a third of the CPU time), bench loop (three runs of about an hour), the flow's thread count while it runs alone, and the model's lock runs, which the planted filter fault repeats at every corner though only the phase-margin row is judged there.

A flow thread count taken from `nproc` was tried in a `signoff sim` of bench flow and withdrawn: inside the bench `nproc` gave 1, because sign-off sets OMP_NUM_THREADS to the one core it gives each job and `nproc` honours it, so detailed routing ran on one thread, slower than the two it has now.

The same design ran again on 2026-12-23 on another eight-core machine, on a commit that did not stay in the history either: its `.ci/run` on a clean clone beside the shared folder, with an empty HOME and nothing else running, took 2,465 s and ended SIGNOFF PASS on both configurations with the same figures. Bench quad, the quickest check of a machine, took 34 to 48 s a run with eight runs at a time there (`signoff sim` of bench quad at ss with -j 8, before the run), and 0.6 minutes a run inside that `.ci/run`, against 2.2 to 3.0 minutes on the slower machine. So the 7,222 s came from the machine, not from the design; none of the levers above was taken.

Later that day a `.ci/run` of commit 2b9f226, the same design, started on a clean clone on a machine that again ran the decks about 3.5 times slower (bench quad 2.8 to 3.2 minutes a run, loop10 24 to 27, model 8 to 10.5, noise 30, settle 14). It passed the 569 tests and the divider's configuration, and was still running the main configuration's loop and qmon benches when it was last read, 72 minutes in; that machine was shut down before the run ended, so it gave no elapsed time and no verdict. The same day, on an eight-core machine of the faster kind, the release run of commit 2b9f226 took 2,653 s and the `.ci/run` of commit 0deb66e (documents changed since 2b9f226) 2,632 s, both SIGNOFF PASS with the same figures, with bench quad at 0.6 to 0.9 minutes a run, loop 18.5 to 22.0 and qmon 7.4 to 8.2.

The run fits CI's limit and the project's budget of 90 minutes on a machine of that speed, and not on the slower machines. Bench loop (three runs of 18.5 to 22 minutes at 1.3 us, started first) and bench qmon (13 runs of about 8 minutes, about a third of the CPU time) remain the levers for a slower machine.
