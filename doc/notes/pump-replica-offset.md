# Pump replica amplifier offset

The replica branch needs a resistor from the replica node to the dump node, because otherwise its gain is too high for the loop to be stable. With 4.5 kohm there and L = 0.5 current mirrors in the replica amplifier, the up/down mismatch was -3 % to -4.6 % over out = 0.3 V to 1.5 V (tt).

The replica amplifier drives the up-source gate near 0.55 V while its internal mirror nodes sit well away from that voltage. That gives a systematic offset of about 11 mV, and the loop turns this into a current error of offset/R in the replica.

The amplifier mirrors were lengthened to L = 2 and the resistor raised to about 14 kohm. The static mismatch is now -0.3 % to -0.9 % over the window.
