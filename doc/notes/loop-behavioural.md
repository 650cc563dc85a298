# Behavioural loop

The development testbench benches/dev/loop_behavioural.sp closes the loop with behavioural blocks, so the filter and the lock measurement can be checked before the transistor blocks are in place. It is a testbench, not part of the IP.

| Block | Model |
|---|---|
| reference | 125 MHz pulse source, 20 ps edges |
| PFD | XSPICE flip-flops behind an adc_bridge, reset through an AND gate, so both outputs are high for 150 ps after the later edge |
| pump | B-source of ±400 µA driven by the PFD outputs |
| filter | R1 5 kΩ, C1 70 pF, C2 1.75 pF, R3 1.5 kΩ and C3 0.8 pF for the varactors |
| VCO | excess phase integrated on a capacitor, 4.000 GHz at vctrl 0.9 V, Kvco 200 MHz/V |
| divider | feedback edge where the total VCO phase passes a multiple of 32 cycles |

The filter nodes are preset to vpreset (0.9 V) and the first feedback edge lags the first reference edge by 700 ps. The run lasts 1.2 µs with the step held to 2 ps, because the adc_bridge moves each edge to the next time point. A 1 ps step changes the final offset by less than 0.1 ps, and a 4 ps step changes it by 2 ps. A run takes about 8 s and writes loop_behavioural.txt in the working directory. Run it in a scratch folder and measure it with:

```
ngspice -b benches/dev/loop_behavioural.sp
python3 scripts/loop_measure.py lock loop_behavioural.txt --ref 'v(ref)' --fb 'v(fb)' --threshold 0.9
python3 scripts/plot_lock.py loop_behavioural.txt --ref 'v(ref)' --fb 'v(fb)' --vctrl 'v(vctrl)' --out lock.png
```

## Results

The passive corners move R1 and R3 together by ±14 % and C1 and C2 together by ±11.5 %. The gain cases also scale Icp (269 µA and 497 µA) to reach the 0.33 and 2.7 times nominal ωc·R1C1 given in cadquadclock architecture, Loop and tuning. All values are in ps.

| Case | start_error_ps | lock_error_ps | final_offset_ps |
|---|---|---|---|
| nominal | 699.6 | 5.2 | −4.5 |
| Kvco 150 MHz/V | 699.7 | 6.2 | −5.0 |
| Kvco 300 MHz/V | 699.4 | 4.4 | −3.9 |
| R +14 %, C +11.5 % | 699.7 | 9.1 | −8.2 |
| R −14 %, C −11.5 % | 699.5 | 1.0 | 1.0 |
| R +14 %, C −11.5 % | 699.6 | 5.1 | −4.5 |
| R −14 %, C +11.5 % | 699.6 | 4.6 | −3.9 |
| vpreset 0.92 V (4 MHz fast) | 696.9 | 6.8 | −6.0 |
| vpreset 0.88 V (4 MHz slow) | 702.3 | 3.7 | −3.0 |
| Kvco 150, R and C − | 699.6 | 5.8 | 5.7 |
| Kvco 300, R and C + | 699.5 | 6.6 | −6.1 |
| Kvco 150, R and C −, vpreset 0.92 V | 697.6 | 7.4 | 7.3 |
| 0.33 times nominal gain | 699.7 | 13.1 | 8.7 |
| 2.7 times nominal gain | 699.4 | 4.8 | −4.7 |
| 0.33 times nominal gain, vpreset 0.92 V | 697.7 | 21.7 | 17.8 |

Every case settles well inside the 40 ps lock limit after 1.2 µs. The offset overshoots to about −100 ps near 0.3 µs and returns along the slow tail of the R1C1 zero (350 ns), which sets what is left at the end. The transistor loop starts from 500 ps and adds the varactors' nonlinear capacitance, pump mismatch and the PFD's own delays, none of which are modelled here.
