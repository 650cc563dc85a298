# bias_cgm: no start at ss, -40 C and 1.71 V

At crossing ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) bias_cgm stays in its start-up state. The operating point gives vbn 0.630 V, vbp 0.632 V and start 1.648 V, and the cell draws 3.7 uA instead of about 85 uA. Every block fed from vbn and vbp is then off. Bench `qvco` saw the tank kick decay to 36 nV by 11 ns, so no ramp gave a cycle and the script stopped with "vctrl rises in 0 cycles" (signoff sim, 2026-12-21 08:00 UTC, div_inbuf and div2_cml extracted). Bench `frontend` gave no output edge at 3.6 GHz, so max_input_ghz is 0 against the 4.4 GHz row (signoff sim, 2026-12-21 08:00 UTC, extracted).

The cause is the start-up device XM7, which joins pcore to ncore while start is high. The core then reduces to the pfet diodes XM3 and XM4 stacked on the nfet diodes XM1 and XM2 between vdd and ground. pfet_01v8 at W=10 and L=1 passes 0.45 uA at 1.1 V of gate drive at ss and -40 C (15.6 uA at 125 C), so the stack carries almost nothing at 1.71 V. ncore stays near 0.6 V, where XM6 cannot pull start below the weak pull-up XM5, and the start-up never lets go. A supply ramp of 1 us ends in the same state. At the same corner and 1.8 V the cell starts, with vbn 0.790 V and start at 14 mV.

Both states are solutions of the same circuit, and which one the operating point finds depends on the deck. The decks of benches `loop10` and the locked runs of `pump` found the started state (vbn 0.786 V), while the QVCO and frontend decks found the stuck one. A supply ramp, which is what silicon sees, ends stuck, so the started cases must not be read as a pass.

Bench `pump` printed -50.1 dBc at ss_cold (signoff sim, 2026-12-21 08:22 UTC) although its QVCO runs had the stuck bias. The tank kick decayed, and the band trials still measured a steady period in the decaying ring, so the ramp gave a Kvco of 4064 MHz/V from a tank at the nanovolt level. That figure is void. The band trial in the pump script accepted a ring with no amplitude, and it now requires 0.2 V of differential tank swing before it takes a frequency.

The normal state exists at 1.71 V. With XM7 removed and a nodeset near the 1.8 V solution, the cell holds vbn 0.789 V and vbp 0.413 V.

The mend moves the drain of XM7 from pcore to vdd, so the start-up injects current into ncore without tying the pfet gates to it. A diagnostic copy of the netlist with that one change starts from the operating point and from a 1 us supply ramp at ss_cold, and gives the same vbn and vbp as the drawn cell at tt, ss, ff, ff_hot_low, ff_rc_high and ss_rc_low. The cost is one wire in the schematic, a start-up check at every corner, and a rerun of every bench, because every block takes its bias from this cell. Moving the core pfets to pfet_01v8_lvt, which passes 79 uA at the same size, bias and corner, was not tried. It would shift vbp for the pfet mirrors in qvco_core and pump, so it is the larger change.

With the mend, at ss_cold bench `qvco` then ran (band reach 63.7 MHz, note "qvco: band reach at -40 C with the capacitors high"), bench `pump` gave -73.90 dBc with Kvco 269.4 MHz/V at the lock point, and bench `frontend` still divided nothing because of cml2cmos (signoff sim, 2026-12-21 09:27 UTC, div_inbuf and div2_cml extracted).

Bench `bias` ramps the supply over 1 us and reads the cell's current, and row `bias_start` holds it to at least 60 uA at -40 and 125 C and at 1.71 and 1.89 V on every corner. The lowest reading is 106.1 uA at ss, -40 C and 1.71 V, where the old cell read 4.2 uA (signoff sim, 2026-12-21).
