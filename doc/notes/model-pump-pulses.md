# Model: pump currents from pulses

The first fit of the pump took its up and down currents from a DC sweep of the output with one switch held on. The up current then read 166 uA at 0.4 V and 382 uA at 0.9 V (tt), against 382 uA and 396 uA from 3 ns pulses. With up held on for good, the replica amplifier and the dump buffer settle to a state that the pump never reaches in operation, as the note on the dump buffer drive describes.

The fit now uses 3 ns pulses of each switch alone, from a held output at five voltages across the control window, with every copy of the pump on its own bias_cgm. The currents are averaged over 1.8 ns inside each pulse.
