# qvco_core: coupling too weak for the coil mismatch

With the first coupling pairs (PMOS and NMOS at half the switching width, sharing the tail, one 2.9 kOhm shifter) the 0.2 % coil mismatch alone left Q lagging I by 93.6 degrees at tt and 94.2 degrees at ss. The single RC section had to lag by about 80 degrees to keep the coupling phase of both cores within 20 degrees, so the coupling gates saw only 13 to 17 % of the other tank. Most of the gate capacitance was the L = 0.35 PMOS pair, which made the shifter lossy for the drive it gave.

Three simpler fixes failed:

- A larger resistor in the single section does not bring the coupling phase nearer zero on both cores. Once the gate sees less than about 8 % of the other tank, the own tank reaches it through Cgd, and core Q stayed near -25 degrees whatever the resistor.
- Wider NMOS coupling pairs on the shared tail took its DC current from the switching pairs, because their gates sit at the tank level. At 72 um the swing fell to 0.18 V.
- A coupling phase near zero alone did not help much. With a gate drive of 0.34 the error was still 2.2 degrees at tt, while more current in the coupling pairs brought it down at any phase.

The PMOS coupling pair is gone, and the NMOS pair is 48 um (twice MN1) on its own tail of 30 vbn units (0.6 mA). The switching tail is 60 units (1.2 mA), so a core draws about 1.9 mA with its bias ladder. A 25-unit coupling tail left 2.04 degrees at ss in the start-up run of bench `qvco`, which ends before the phase has fully settled. Each shifter is two RC sections (660 ohm, 30 fF, 660 ohm into the gate), which gives about 90 degrees with a third of the swing left. The coupling phase moves with the resistor and capacitor corners (about +12 degrees at ss and -12 at ff), so the sections are centred on -3 degrees at tt.

| Corner, band, vctrl | Q lag (deg) | Coupling phase, core I / Q (deg) | Gate drive | Swing (V peak, differential) |
|---|---|---|---|---|
| tt, 4, 0.90 V | 91.35 | -1.3 / -5.3 | 0.26 | 0.72 |
| ss, 2, 0.72 V | 91.66 | 13.7 / 8.5 | 0.21 | 0.56 |
| ff, 6, 0.92 V | 91.16 | -13.1 / -16.3 | 0.33 | 0.81 |

These come from `benches/dev/qvco_tb.sp` with the real tank loads (schematic netlists). Without the PMOS coupling pair the PMOS switching pair carries the whole current. Together with the extra 0.3 mA this raised the swing at tt from 0.58 V to 0.72 V in the same bench.
