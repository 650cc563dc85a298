# loop: slow settling at ss

At ss (1.71 V, 125 C, resistors and capacitors high, band code 2) the loop run ends with a reference-to-feedback offset of -43 ps against the 40 ps lock limit, while tt and ff end within 4 ps. The offset is not static. It overshoots to about -220 ps near 0.5 us and is still falling by about 15 ps every 80 ns at 1.2 us, where tt settles within 0.2 us. The loop is therefore several times slower at ss.

vctrl settles near 1.03 V at ss, against the 1.07 V preset. Free-running runs of the whole IP at ss with the pump disabled and the filter preset (band code 2) gave 3.986 GHz at vctrl 0.93 V, 4.004 GHz at 1.07 V and 4.008 GHz at 1.13 V, so Kvco is about 110 MHz/V there, against about 280 MHz/V at tt. The loop gain at ss is therefore about 2.5 times lower than at tt, below the 150 MHz/V that the filter was sized for. The QVCO's tuning curve is S-shaped, and at 125 C the flat part moves toward the middle of the window.

The next step is the QVCO bench's tuning table at ss and a varactor that keeps at least 150 MHz/V around the lock point at every corner, for example a larger varactor share of the tank with a smaller fixed capacitor, or a band code and preset at ss that put vctrl on the steep part of the curve.

An earlier ss run that reported 23 ps had been made with the supply fixed at 1.8 V by mistake, and is not a figure of this corner.

Outcome: the QVCO core was reworked so that the varactors sit on the steep part of their C-V at vdd/2 at every corner (notes "qvco_core: varactor centre moving with the corner" and "qvco: band reach at the slow and fast corners"), which puts Kvco where the bands cross 4 GHz at 224 to 254 MHz/V at ss, and the filter was then resized for the window edges (note "Filter: phase margin over the control window"). Bench `loop` (signoff sim, 1.2 us, unchanged length) then gave 10.0 ps at tt, 12.0 ps at ss and 12.5 ps at ff, and row `lock` is met at the three corners.
