# divider: halver stops when the tank swing falls

In an early loop run the reference was held off while the feedback divider started, so the detector held dn asserted and the pump pulled vctrl down to 60 mV. The varactors then sat in accumulation, where they are lossy, and the tank swing fell to about 0.17 V a side at 3.84 GHz. div2_cml returned to its symmetric state (both outputs near 1.55 V) and fb stopped.

In the loop benches the reference now starts before the first feedback edge and vctrl stays near its preset, where the tank swing is about 0.27 V a side at tt. The halver's margin at low swing was still small in that version, and it stopped at ss in the complete loop, where the tank swing is about 0.23 V a side. Its latches self-oscillated far above the input frequency, and the redesign described in div2_cml self-oscillation lets the divider run down to about 60 mV a side at every corner.
