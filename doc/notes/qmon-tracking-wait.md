# qmon bench: tracking time after a switch

With 22 ns of tracking after each switch, the bench at ss failed its settling check at skew 0: the held level moved 0.62 codes in the last 4 ns before the hold. After the exchange switches, the detector output first jumps by about 3 mV and then recovers over several ns (seen at tt as -35.9, -39.2 and -35.1 mV in successive ns), and at ss the recovery is slower. Part of that failure was the rounding of the clock source times (note "qmon bench: clock phase lost in the source times"), which made the detector output step by about 4.4 mV during a conversion at skew 0.

At ff the one-ns averages of the detector output wander by about 0.5 mV from one ns to the next even when settled (ff, skew +10°, one run with the waveforms saved), about 0.2 codes at the ff step of 2.66 mV, so a check that compared two one-ns windows 4 ns apart failed there at 0.32 codes.

The sequencer in the bench now tracks for 30 ns after each switch and 24 ns after the enable. The settling check compares the last two 2 ns windows before each hold and allows 0.25 codes, which bounds the filter's residual at the hold to about 0.2 codes for its slowest pole of about 2.5 ns. With the clock times mended, the largest change between the two windows over five skews was 0.048 codes at tt, 0.037 at ss and 0.156 at ff.
