# qvco_core: varactor connection, centring and loss

A pfet_01v8 with its gate on vctrl, source and drain on the tank and the well at vdd barely tuned inside the 0.4 to 1.4 V window. The source sits about 0.9 V below the well, so body effect moves inversion below vctrl = 0.2 V and the capacitance is flat above it.

The varactor now has its gate on the tank and source, drain and well on vctrl, so it needs its own n-well at vctrl. Capacitance falls as vctrl rises (accumulation to depletion), which gives the preferred sense, frequency rising with vctrl.

With the tank level at 1.045 V the steep part of the C-V curve sat near vctrl = 0.75 V. Kvco peaked at 360 MHz/V there and fell to 94 MHz/V between 1.15 and 1.4 V. The PMOS pairs were widened from 32 to 48 um, which raised the tank level to 1.13 V and moved the steepest point to about 0.9 V, and the varactor was cut from 68 to 60 um. Note that the curve is still S-shaped, so Kvco is below 150 MHz/V within about 0.25 V of either end of the window.

The model shows the varactor lossy in deep accumulation. At vctrl = 0.4 V and a tank level of 1.07 V its Q at 4 GHz is about 9, against about 40 at 0.9 V, so the swing at the bottom of the window is about 20 % below that at 0.9 V. Shorter channels make it worse.
