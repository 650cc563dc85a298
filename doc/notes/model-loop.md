# Behavioural loop model

The model is the closed loop of cadquadclock in ngspice with every analog block replaced by a fitted behavioural one. It runs the SystemVerilog logic through d_cosim, so band search, lock and loss of lock act on it as they do on the chip. The command benches `model` and `settle` run `scripts/model_loop.py`, which measures the transistor blocks at the sign-off corner, fits the model, and runs it. Nothing is kept between runs, and no parameter of a fitted run is typed in by hand.

## Blocks

| File | Block | Model |
|---|---|---|
| `model/qvco.va` | QVCO | Verilog-A, compiled by OpenVAF. Phase is integrated from a frequency term, and the outputs are sin and cos of it (`out_q` lags `out_i` by 90 degrees). (fnorm/f)^2 is a fourth-order polynomial in vctrl plus a term linear in the band code. The control port carries the fitted charge of the varactors, which are C3 of the loop. `enable` low stops the oscillator. |
| `model/qvco.sp` | QVCO | subcircuit `qvco_model` around the compiled device |
| `model/divider.sp` | feedback divider | adc_bridge on `out_i`, d_fdiv by 32 to `fb` and by 2 more to `clk_logic`, each with its measured delay |
| `model/pfd.sp` | detector | two d_dff flip-flops with data tied high, reset through a d_and whose delay gives the measured reset pulse |
| `model/pump.sp` | pump | B-sources for the up and down currents, quadratic in the output voltage inside the fitted range and falling linearly to zero at the rails outside it |
| `model/filter.sp` | filter | R1, C1, C2 and R3, plus the wire and resistor capacitance on vctrl |
| `model/park.sp` | park | two switched conductances toward the measured divider voltage |
| `model/loop_model.sp` | loop | subcircuit `loop_model` that joins the blocks |
| `model/nominal.sp` | parameters | design values at tt, for running the loop before any fit |

The compiled model must be loaded before the deck is parsed, with `pre_osdi build/model/qvco.osdi` in the control section (`make model-osdi` builds it) or through the `osdi` key of `[spice]`. `model/loop_model.sp` includes its blocks by relative name, and ngspice looks in its working folder first, so a deck that runs the model must not sit in a folder that holds a file named like a block (`pfd.sp`, `pump.sp` and so on).

## Ports of loop_model

| Port | Kind | Direction | Description |
|---|---|---|---|
| ref | analog | in | reference, 0 to vsupply, sliced at vsupply/2 |
| band0, band1, band2 | digital | in | band code from the logic |
| park, cp_en | digital | in | park switch and pump enable from the logic |
| vco_enable | digital | in | low stops the oscillator |
| ref_buf, fb, clk_logic | digital | out | sliced reference, feedback at 125 MHz, logic clock at 62.5 MHz |
| up, dn | digital | out | detector outputs |
| vcp, vc1, vctrl | analog | inout | filter nodes |

The d_cosim instance of the logic is placed beside `loop_model` in the deck, with the vectors of `rtl/cadquadclock_logic_cosim.v`. Every XSPICE delay in the model is set explicitly, because XSPICE defaults to 1 ns.

## Fitting

| Parameter | Measured from |
|---|---|
| tuning and control-port capacitance | QVCO on bias_cgm with the bench coils, vctrl ramped from 0.25 V to vdd - 0.25 V in 50 ns, at bands 0 and 7 and at the band nearest 4.000 GHz. Frequency comes from each cycle and capacitance from the port current averaged over groups of eight cycles. |
| tank load | AC input capacitance of div_inbuf and two clkbuf cells at 4 GHz, placed on every tank node of the QVCO run |
| pump currents | 3 ns pulses of up alone and down alone into outputs held at five voltages across the control window |
| reset pulse, clock delay, edge time | pfd_tspc driven by refbuf and a 1 kohm feedback source, loaded by the pump |
| divider delays | the divider on driven tanks at 4.000 and 3.68 GHz, so that the delay is told apart from whole VCO cycles |
| R1, C1, C2, R3, vctrl capacitance | DC current and 1 MHz AC current of the filter cell |
| park divider | DC sweep of both outputs of the park cell |

The phase margin is taken at 21 points of the control window (0.4 V to vdd - 0.4 V) in bands 0 and 7. At each point Kvco and the varactor capacitance come from a quadratic fitted to the measured points within 0.1 V, Icp is the mean of the fitted up and down currents, and the loop delay is half a reference period plus the divider and detector delays. The worst point of both bands is printed.

## Runs

| Bench | Run | Prints |
|---|---|---|
| `model` | measurements and fit, then two closed-loop runs from reset through the logic. In each run the reference is stepped up 10 % (or stopped) 1 us after lock is first asserted, and the run halts when lock falls. Last, the noise budget at the lock point (note "Noise budget"). | `phase_margin_deg`, `lol_step_us`, `lol_stop_us`, `lock_time_us`, `jitter_ps` |
| `settle` | measurements and fit, then one run with two loops on the same reference. One is the settling run (refbuf, pfd_tspc, pump, filter, park and bias_cgm on transistors around the fitted QVCO and divider), the other is the model. Both start in lock on the band nearest 4.000 GHz and see a 400 ps reference phase step at 1.2 us. | `model_error_pct` |

`model_error_pct` is the largest difference of the two vctrl responses, each averaged over every reference period of the 2 us after the step, as a share of the peak of the settling run's response.

The reference of the lock runs is an XSPICE d_osc, so the 10 % step keeps its phase. If lock is still asserted when a run ends, more than 12 us after the event, the time to the end of the run is printed as the figure, which fails the row.
