# clkbuf: duty cycle against the tank common mode

With the input inverters tied straight to the tank, the duty cycle at tt was 50 % only while the tank common mode matched the inverter trip point (0.90 V). At 0.85 V it fell to 39 %, at 0.95 V it rose to 59 %, and at 0.80 V and 1.00 V the output stopped switching cleanly.

The output follows one tank node, so a common-mode shift moves its crossing directly, and the first stage output is not rail to rail, so the driver turns the shift into a larger duty error. Weak cross-coupled inverters between the two first-stage outputs did not restore the duty cycle and added 15 to 40 ps of delay through contention.

Each input inverter is now AC coupled through a 12 x 12 um cap_mim_m3_1 and biased at its own trip point by an 18.6 kOhm res_high_po from its output to its gate. The results no longer depend on the tank common mode between 0.8 and 1.0 V, and the duty cycle stays within 48.7 to 50.6 % at tt, ss and ff for 0.3 V and 0.45 V per side.

These inverters had about unity gain at ss, -40 C and 1.71 V, where the buffer gave no output. The cell now places a CML pre-amplifier between the tank and the coupling capacitors, and the self-biased inverter sits behind it (note "clkbuf: ratioed inverter DC-coupled to the pre-amplifier").
