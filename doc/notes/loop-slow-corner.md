# loop: slow settling at ss

At ss (1.71 V, 125 C, resistors and capacitors high, band code 2) the loop run ends with a reference-to-feedback offset of -43 ps against the 40 ps lock limit, while tt and ff end within 4 ps. The offset is not static. It overshoots to about -220 ps near 0.5 us and is still falling by about 15 ps every 80 ns at 1.2 us, where tt settles within 0.2 us. The loop is therefore several times slower at ss.

vctrl settles near 1.03 V at ss, against the 1.07 V preset. The QVCO's tuning curve is S-shaped and its gain falls near the ends of the window, and the varactors' curve moves with temperature, so the gain at this operating point at ss is the first suspect, together with the pump current that follows the constant-gm bias. Neither was measured at ss in the loop. The next step is the QVCO bench's tuning table at ss, then a band code and preset at ss that put vctrl on the steep part of the curve, or a larger varactor share of the tank so that the gain holds across the window.

An earlier ss run that reported 23 ps had been made with the supply fixed at 1.8 V by mistake, and is not a figure of this corner.
