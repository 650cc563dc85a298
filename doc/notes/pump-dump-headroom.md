# Pump dump buffer input range

The first dump buffer was a pair of five-transistor amplifiers, one with an nfet input pair and one with a pfet input pair, with their outputs tied. Above out = 1.1 V the dump node fell behind the output, by 37 mV at out = 1.4 V (tt), and the replica loop then matched the currents at the wrong voltage, so the mismatch reached 3.9 %.

The cause was the pfet_01v8 diode loads. At L = 0.5 and 20 uA they need about 1.2 V of source-gate voltage, which put the nfet input pair into triode once the common mode passed about 1.1 V. The pfet half had no headroom there either.

Both amplifiers were rebuilt as symmetrical (current-mirror) transconductors with pfet_01v8_lvt loads and low-threshold input pairs. Together the two halves now cover out = 0.3 V to 1.5 V at tt.
