# quad: core and buffer mismatch above their budget lines

Row `quad_error` holds with 20 samples at tt, worst 4.62 degrees in sample 2, but two lines of the quadrature budget ("cadquadclock architecture", Budgets) are exceeded. The terms were separated by measuring the phase of each pair at the tank nodes as well as at the buffer outputs. The tank phase holds the coil, core and divider terms, and the output phase less the tank phase is the buffer term.

| Term | Budget (deg) | Measured (deg) | Taken from |
|---|---|---|---|
| coil mismatch through the coupling | 2.0 | 1.27 | nominal tank error at tt (1.39) less the tank error with equal coils |
| device mismatch in the cores | 0.5 | 1.68 worst, σ 0.86 | spread of the tank lag of Q behind I over the 20 samples (mean 91.26) |
| divider buffer against its dummy, monitor loads | 0.3 | 0.12 | tank error at tt with equal coils |
| clkbuf delay pairs, worst of 80 edges | 2.6 | 3.40 | output less tank phase, σ 1.21 for a pair and 0.62 ps for one buffer |
| sum of the worst terms | 5.4 | 6.47 | |

The core term acts like the coil term, since any capacitance or varactor mismatch between the tanks detunes them and the coupling turns the detuning into phase. The buffer spread is about 1.5 times the 0.4 ps of the clkbuf target. The sum of the worst terms exceeds the 6 degree limit, so the row holds only because the worst terms did not meet in one sample.

The bench reads the phases at 14 ns. In sample 2 a 40 ns copy of the run gave 4.79 degrees, and the buffer term was still drifting by about 0.004 degrees a nanosecond, with a time constant near 20 ns. The 14 ns figure therefore reads low by about 0.2 to 0.3 degrees in a sample with a large buffer term, and by about 0.01 degrees at the nominal point.

Two fixes were tried in copies of the cells, at the nominal point and on the sample whose term was largest. The stronger coupling cuts the coil and core terms by about 40 %, close to the 36 % that the factor (1+m)/m gives when m doubles from 0.4. The wider buffer halves the buffer term, more than the factor of 1.4 that its doubled area alone would give.

| Change | Sample | Quad error (deg) | Term | Frequency at vdd/2 (GHz) | Cost |
|---|---|---|---|---|---|
| none | nominal | 1.51 | tank 1.39 | 3.991 | |
| coupling tail doubled (XMTC 60 units) | nominal | 0.97 | tank 0.84 | 3.984 | about 1.2 mA more in the two cores |
| none | 6 | 3.34 | tank 3.07 | 3.991 | |
| coupling tail doubled | 6 | 2.26 | tank 1.81 | 3.985 | |
| none | 2 | 4.62 | buffer 3.18 and −3.30 | 3.991 | |
| every clkbuf device twice as wide | nominal | 1.49 | buffer 0.10 | 3.915 | one band step of tuning, and about twice the buffer power outside the 6.2 mW of the loads |
| every clkbuf device twice as wide | 2 | 2.99 | buffer 1.62 and −1.69 | 3.914 | |

The figures come from `signoff sim` of bench `quad` with 20 samples at tt (div_inbuf and div2_cml extracted, every other cell from its schematic), and from copies of its sample decks with the changes above.

## Rebuilt buffer

With the CML pre-amplifier, the AC-coupled inverter and the 14 / 36 um driver, the worst of the 20 samples is 3.97 degrees (sample 3, tank term 2.59), and the buffer term has a standard deviation of 1.05 degrees for a pair and 0.55 ps for one buffer, worst 3.25 degrees (`signoff sim` of bench `quad` with 20 samples at tt, 2026-12-22 02:16 UTC). With the larger lowest varactor section in qvco_core as well (note "qvco: band reach at -40 C with the capacitors high") the worst sample is 4.48 degrees (sample 6, tank term 3.20), and the buffer term is 0.98 degrees for a pair and 0.49 ps for one buffer, worst 2.27 degrees (same bench, 03:58 UTC). The buffer term fell by 13 to 19 % against the former buffer, not by half, and the tank term of sample 6 stays above 3 degrees, so the aim of 3.5 degrees for the worst sample is not met.

Crossing times inside one buffer over 21 draws of the kit's mismatch models at tt (development testbench, Norton tank model) show where the spread builds up. The pre-amplifier output crosses with a standard deviation of 0.39 ps, the self-biased inverter's output with 0.33 ps, the second inverter's with 0.46 ps and the driver's with 0.54 ps. The input pair's offset of about 6 mV against a tank slope of 16 V/ns accounts for the first figure, and the second inverter and the driver, whose trip points are not self-aligned, add about 0.3 ps each. Pre-amplifier loads of four times the area gave 0.41 ps at the output and an input pair of twice the width 0.50 ps over 14 draws, no better than the adopted cell within the scatter of so few draws. Halving the term would take about four times the area in the pre-amplifier pair, the second inverter and the driver, which would raise the tank load and the buffer power further (note "clkbuf: power against full swing at ss").
