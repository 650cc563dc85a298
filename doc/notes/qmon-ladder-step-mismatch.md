# qmon: reading scale and clock path mismatch over the mismatch run

The reading is the detector slope over the ladder step, and no chop or exchange state cancels an error of that ratio. The ladder's string current came from a replica of the bias cell's constant-gm core inside the ladder plus a share through RK. The Gilbert tails mirror vbn of bias_cgm, so the slope followed the bias cell's own mismatch while the step followed the replica's, and the two spread apart. A mismatch sample whose step was 17 % low read 10 degrees about 3 degrees off. Bench qmon's ten samples at tt had drawn no such step, and row qmon_read_mismatch passed with 2.0 degrees at worst.

## Spread of the step

The step and the Gilbert tail current of bench qmon's own mismatch draws were read from operating points of the bench deck, with qmon_en and the code forced by sources on their nets and every device in the bench's order, so that seed N draws what sample N of the bench draws (outside sign-off, tt, seeds 1 to 120). The step at codes 1 and 31 of these operating points agreed with the bench's fitted step within 0.1 %. The scale is the tail current over the step, relative to nominal.

| Ladder | Step, standard deviation | Step, lowest and highest | Scale, standard deviation | Scale, lowest and highest |
|---|---|---|---|---|
| replica core and RK share | 6.4 % | -15.3 and +16.3 % | 8.9 % | 0.750 and 1.227 |
| vbn share and RK share | 3.7 % | -7.8 and +13.4 % | 2.7 % | 0.925 and 1.090 |

With the replica, seeds 11 and 28 drew steps 2.5 and 2.1 standard deviations high, and seeds 11, 20 and 23 scales beyond two standard deviations, all within the first 30. Project row qmon_read_tails therefore runs bench qmon_tails, the same deck at -10 and +10 degrees alone, over 30 samples at tt, and prints the step of each sample as `ladder_step_mv`.

## Cause and fix

Most of the tail current's spread (6.4 % over 40 draws of a scratch operating-point deck) comes from bias_cgm's core, which the ladder's replica did not share. With bias_cgm's own mismatch switched off in that deck the tail spread fell to 0.8 %.

The replica core is gone. MKV, 5.3 µm by 1 µm, mirrors vbn into the string as the Gilbert tails do, so the bias cell's corner and its mismatch move the step and the slope together. The RK share stays, through MKX and MKD, and still carries the supply and threshold dependence of the slope. MK is 8.7 µm. The two widths were fitted to the operating points of the seven corners (tt, ss, ff and the four crossings) so that the corner readings move toward ±10 degrees. The RK share is about 40 % of the string current at tt, and its part of the bias cell's spread stays in the step. The ladder draws about 60 µA less at tt without the replica core, and the shared vbn carries one more mirror gate.

The replica's corner behaviour had been the reason for it (note "qmon: reading scale at the corner crossings"). A vbn mirror follows the tail exactly, and over the seven corners the fitted sum of the two shares stays within 2.7 % of the former string current.

## Attempts

1. The vbn share as above, swap cells unchanged (nfet 1 µm, pfet 2 µm). The scale's standard deviation over the 30 samples of bench qmon_tails fell from 11.1 to 5.5 %, but the term that reverses with the chop, the clock path delay mismatch through the swap cells (note "qmon: clock path mismatch through the swap cells"), stayed at 0.76 degrees (standard deviation over the 30 samples, largest 2.0). Sample 16 read -7.25 and +9.75 degrees (2.75) and the row missed.
2. As 1, with the swap gates at 2 µm and 4 µm. That halves their on-resistance, and the clock path term fell to 0.40 degrees (largest 1.0). The faster port edges raised the detector slope by about 4 % at tt, which the step left in place, since the corners stayed centred. The row is met with 2.25 degrees at worst (sample 18, -12.25 and +10.75).

The swap gates had stayed at 1 µm because the wider gates took bench quad's swing below row clock_swing at tt before the clock buffers were rebuilt. With the present clkbuf the smallest swing stays well above the row.

## Runs

All runs are `signoff sim` on the schematics, 2026-12-25, with the smooth clock sources of the bench (note "qmon bench: smooth clock sources").

| Design | Bench, corners | read_error_deg |
|---|---|---|
| replica ladder | qmon_tails, 30 samples at tt | 0.25 to 3.00, three samples above 2.5 (13, 18, 20) |
| replica ladder | qmon at tt, ss, ff | 0.5, 1.0, 1.5 |
| attempt 1 | qmon_tails, 30 samples | 0.25 to 2.75, sample 16 above 2.5 |
| attempt 1 | qmon at tt, ss, ff; crossings ss_cold, ff_hot_low, ss_rc_low, ff_rc_high | 0.5, 1.5, 0.5; 2.5, 0.5, 0.75, 1.5 (ff_hot_low and ff_rc_high without skew 0, which had not run when attempt 2 replaced the run) |
| attempt 2 | qmon_tails, 30 samples | 0.25 to 2.25 |
| attempt 2 | qmon at tt, ss, ff; crossings as above | 0.5, 0.5, 0.5; 1.5, 1.5, 1.5, 1.5 |
| attempt 2 | qmon, 10 samples at tt (row qmon_read_mismatch) | 0.25 to 1.25 |

With the wider swap gates bench quad read a smallest swing of 102.8, 96.9 and 103.7 % of vdd at tt, ss and ff (103.4, 98.1 and 104.0 before), 94.0 % at worst over the four crossings, and a quadrature error of 4.43 degrees at worst over its 20 samples, as before.
