# loop: preset in one run

The band search of the loop decks ended with two preset runs of 106 ns, with vctrl held by the bench source at vdd/2 and then at a second level, each read from 96 ns (note "loop: preset after the varactor gates settle"). Together with the four band trials of 16 ns, the search simulated 276 ns of the whole IP at each corner in each of benches `loop` and `loop10`, about 13 wall minutes a run in the `.ci/run` of 5722db2 (bench `loop10` at tt wrote its first waveform 1,198 s after it started, and each of its two later runs of about 110 ns took 234 to 252 s).

The two runs are now one of 146 ns: the source holds vdd/2 until 106 ns and then steps to the second level in 100 ps. The first frequency is read over 32 tank cycles from 96 ns, as before. At the step the tank already swings at its full amplitude, and the second frequency is read over 32 cycles from 136 ns; the deck fails if the source has not reached the second level by 140 ns. After the step the frequency still creeps up by about 0.3 MHz every 10 ns for the rest of the run, so the read is not fully settled, as the first read was not either.

Scratch copies of the search on the extracted cells of the `.ci/run` of 5722db2, run on 2026-12-26 with sign-off's start-up file (`ngbehavior=hsa`), against that run's two-run search:

| Corner | Band | Second level (V) | Second frequency, two runs (GHz) | Second frequency, one run (GHz) | Preset, two runs (V) | Preset, one run (V) |
|---|---|---|---|---|---|---|
| tt | 3 | 0.95 | 4.00971 | 4.00982 | 0.913469 | 0.913358 |
| ss | 1 | 0.6972 | 3.98212 | 3.98188 | 0.760632 | 0.761139 |
| ff | 5 | 1.01332 | 4.02318 | 4.02445 | 0.921567 | 0.923173 |

The tuning slope between the two reads is 0.8 %, 0.5 % and 7.4 % above that of the two runs at tt, ss and ff, and the preset moves by 0.1, 0.5 and 1.6 mV. The lock runs end some 17 mV or more from their presets (the same note), so the change is far inside what the loop pulls in. The search now simulates 210 ns instead of 276.

A first scratch run of the search without sign-off's start-up file read every band 3 to 5 MHz away from sign-off's runs, because ngspice then treats the kit's models without the HSPICE compatibility mode; every figure above comes from runs with it.
