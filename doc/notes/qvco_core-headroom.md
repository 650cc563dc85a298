# qvco_core: tail source in triode with regular-Vt pairs

With nfet_01v8 and pfet_01v8 cross-coupled pairs over the 75-unit tail, the tail node sat at 0.10 V and the core drew 1.0 mA instead of 1.5 mA. At 0.75 mA a side the PMOS needs about 0.95 V of Vsg and the NMOS, with its source above vss, about 0.85 V of Vgs, which leaves nothing for a mirror whose saturation voltage is about 0.2 V.

The pairs are now nfet_01v8_lvt (L=0.15) and pfet_01v8_lvt (L=0.35, the shortest the kit allows). At tt the tail node sits at 0.44 to 0.47 V during oscillation and the current follows the mirror. The tank level is set by the PMOS width and sits near 1.13 V, above vdd/2, which the AC-coupled tank loads accept.
