# div2_cml layout substrate taps

The first drawing of div2_cml tapped the substrate only along the vss rail at the bottom edge. Magic's full rule deck then failed LU.2 (an n-diffusion must lie within 15 µm of a p-tap) at 16 places, all on the data and hold pairs, which sat 15 to 19 µm above the rail.

Tap columns of p+ diffusion under metal 1 are now drawn along both sides of the cell from the rail to the top, so no transistor lies more than 8.3 µm from a tap. The columns join the rail in metal 1 and belong to vss, which stays the only net that taps the substrate. The two tails were stacked on one vbn bar in the same revision, which narrowed the cell to 17.8 µm and brought its area from 927 to 595 µm². The run `signoff run signoff/cadquadclock_divider.toml --only drc,lvs` then passed both checks.
