# loop: preset after the varactor gates settle

The loop decks preset vctrl from two runs with vctrl held by the bench source, each reading the frequency over 32 tank cycles. The runs were 16 ns long and read from 6 ns. The varactor gates are biased through 18.6 kohm (RB) behind the 0.7 to 0.9 pF coupling capacitors, and the ladder's decoupling settles behind it, so the gates' mean level drifts for tens of ns once the tank swings. The early reading was therefore off the settled tuning.

In the `.ci/run` of commit 23cfedb, with qvco_core extracted, the lock run of bench `loop` ended at a vctrl 110 mV below its preset at ff (1.015 against 0.905 V) and 55 mV above it at ss. The loop first swung 620 ps away at ff and had not settled at 1.3 us, so row `lock` read 53.8 ps at ff and 40.5 ps at ss against 40. The same offsets were smaller but present on the schematic core (92 mV at ff in the release run of 2b9f226).

| Reading window of the preset runs | ff preset (V) | ss preset (V) |
|---|---|---|
| 6 to 14 ns (before) | 1.015 | 0.720 |
| 46 to 54 ns | 0.951 | 0.746 |
| 96 to 104 ns (now) | 0.922 | 0.761 |
| vctrl at the end of the lock run of 23cfedb | 0.905 | 0.775 |

The preset runs are now 106 ns long and read from 96 ns (bench `loop10` runs at ff and ss, `signoff sim`, 2026-12-23, stopped after the search). Each deck runs about 180 ns more in all.
