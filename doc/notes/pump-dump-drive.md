# Pump dump buffer drive

With up alone on, the idle down sink draws its full 400 uA from the dump node, and with down alone on the idle up source pushes 400 uA into it. The first dump buffer had 40 uA tails and could supply only its tail current, so in a static up-only test the dump node fell to about 10 mV. The replica loop follows the dump node, so the up current was pulled down with it.

The buffer now has 5:1 output mirrors in each half (about 200 uA per half) and a 9.8 pF MIM capacitor on the dump node. A single 3 ns pulse now moves the dump node by about 0.11 V, and the up/down mismatch measured with such pulses differs from the static figure (up and down on together) by at most 0.6 % (tt).

Note that repeated long single-sided pulses still pull the dump node away at the ends of the control window. With 3 ns up pulses every 8 ns at out = 0.4 V the dump node dropped to 0.2 V and the up current fell to 362 uA, against 376 uA down (tt, measured before the down switches were widened). This only happens during acquisition. At lock the pulses are short and both sides switch together.
