# div_inbuf layout load contacts

In the first drawing of div_inbuf, LVS found six res_high_po devices in the layout against seven in the schematic, and the net top was split. The upper contact of R7 (1.41 µm by 1 µm) ends 0.5 µm lower than the upper contacts of R5 and R6 (0.69 µm by 2 µm), and the metal 1 bar that joins the three stopped 0.05 µm short of it. The same drawing failed m1.2, because the lower contact of R5 came within 0.07 µm of the outer strip of M5.

The bar now reaches down over the contact of R7, and R5 and R6 were moved 0.1 µm towards the middle. The run `signoff run signoff/cadquadclock_divider.toml --only drc,lvs` then matched 14 devices and 7 ports with no DRC error.
