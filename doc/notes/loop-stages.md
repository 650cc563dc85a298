# Loop stages

Two development testbenches sit between the behavioural loop and the transistor loop. The first puts the reference path, detector, pump, filter, park and bias on transistors. The second also does this for the divider and the clock buffers, so only the QVCO is behavioural. A change in the lock figures from one step to the next can then be placed in the blocks that the step added. Both are testbenches, not part of the IP.

| Testbench | On transistors | Behavioural |
|---|---|---|
| benches/dev/loop_stage_pump.sp | bias_cgm, refbuf, pfd_tspc, pump, filter, park | QVCO, divider |
| benches/dev/loop_stage_divider.sp | as above, plus divider (its five leaves) and four clkbuf | QVCO |

## QVCO stand-in

The stand-in integrates the excess phase on a capacitor. It runs at 4.000 GHz at vctrl = 1.07 V with a gain of 280 MHz/V, which is the transistor QVCO's measured gain near that point (band 4, tt). A 0.6 pF capacitor on vctrl stands in for the varactors' control port. Park is held off and the pump enabled through 2 kΩ, as in the transistor loop, and the band code is built into the stand-in's centre frequency.

In the pump stage a B-source makes the divide-by-32 edge from the total phase. It drives the fb input of pfd_tspc through one inverter of kit devices (W = 6 µm and 2 µm, as at the output of tspc_div16), which gives a 25 ps edge (10 % to 90 %).

In the divider stage, B-sources make the four tank sines (1.13 V common mode, 0.3 V a side, Q lagging I by 90°). Each drives its tank node through 100 Ω. The divider and the four clkbuf cells, each with 120 fF on its output, load the tank nodes, which leaves 0.28 V a side. A 250 Ω source impedance, close to the coil's loss resistance a side, left only 0.24 V, because the AC-coupled inputs load each node with about 120 fF and a plain resistor cannot tune that out as the tank does. The halver latch is started with `.ic` on mp and mn.

## Start and run

Both testbenches preset the filter nodes and the pump's dump node to 1.07 V and the detector to its reset state, as the transistor loop does. They stop with an error if the operating point drops the preset. A short first run places the reference after the first feedback edge, to find that edge and the delay of refbuf. The second run places the reference so that the first feedback edge lags it by 700 ps at the detector inputs. If the first feedback edge in the divider stage comes too early to leave room for the reference, the second edge is used instead. The second run lasts 1.2 µs with a fixed 5 ps step, and every 4 GHz cycle of the divider stage gets 50 points. Run each testbench in a scratch folder and measure it with:

```
ngspice -b benches/dev/loop_stage_pump.sp
python3 scripts/loop_measure.py lock loop_stage_pump.txt --ref 'v(ref_buf)' --fb 'v(fb)' --threshold 0.9
ngspice -b benches/dev/loop_stage_divider.sp
python3 scripts/loop_measure.py lock loop_stage_divider.txt --ref 'v(ref_buf)' --fb 'v(fb)' --threshold 0.9
python3 scripts/loop_measure.py count loop_stage_divider.txt --fb 'v(fb)' --vco-p 'v(li_p)' --vco-n 'v(li_n)' --threshold 0.9
```

## Results

All runs are at tt, with the figures defined in Loop measurements, section Lock. CPU time is for one thread and includes the first run and the model load. The behavioural loop is the nominal case of Behavioural loop, section Results (Kvco 200 MHz/V at 0.9 V, ideal detector and pump). The current pfd_tspc has output inverters and refbuf has wider devices than the earlier versions. The transistor loop row is the loop testbench with the earlier versions. All values are in ps unless a unit is given.

| Loop | pfd_tspc and refbuf | start_error_ps | lock_error_ps | final_offset_ps | CPU time |
|---|---|---|---|---|---|
| behavioural | behavioural | 699.6 | 5.2 | −4.5 | about 8 s |
| pump stage | current | 699.8 | 4.9 | 4.6 | 252 s |
| divider stage | current | 700.0 | 3.0 | −2.7 | 633 s |
| pump stage | earlier | 699.7 | 22.7 | −22.5 | 230 s |
| divider stage | earlier | 700.0 | 30.0 | −29.8 | 585 s |
| transistor | earlier | 478.4 | 31.3 | −31.2 | about 870 s (wall) |

Both stages lock with both versions, and the divider stage divides by exactly 32 in every feedback cycle. With the earlier versions the offset builds up by step. The pump stage carries about −22 ps of the −31 ps and the divider adds about −7 ps. The remaining −1.4 ps comes with the transistor QVCO and the shorter start (478 ps). The divider's share is the same with both versions (−7.3 ps). It comes from the slower fb edge of tspc_div16, 57 ps (10 % to 90 %) against the stand-in's 25 ps. With 25 fF added on fb, the stand-in's edge slowed to 70 ps and the pump stage's final offset moved from 4.6 to −5.8 ps (current versions), so pfd_tspc responds to a slow rising fb edge later than to its 0.9 V crossing.

With the current versions, the pump stage undershoots to −67 ps near 200 ns instead of −81 ps near 120 ns, and both stages are still moving by about 1 ps every 100 ns at 1.2 µs. Their final offsets are therefore not settled values. Note that the transistor loop has not yet been run with the current versions.
