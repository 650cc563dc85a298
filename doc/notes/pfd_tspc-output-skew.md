# pfd_tspc: up and upb crossed 9 ps apart

The complement path (two inverters) and the true path (pass gate and one inverter) first matched on the leading edge of a pulse within 0.4 ps, but on the trailing edge up fell 9 ps before upb rose. The final drivers had a PMOS to NMOS ratio of 2.3, so their rising edge was slower than the falling one, and the trailing edge of upb is a rising one. Widening the driver PMOS alone moved the error to the leading edge. The driver PMOS is now 3.1 µm (ratio 2.6) and the first inverter of the complement path was widened to 0.76/1.8 µm, which leaves both edges within 4 ps at tt.
