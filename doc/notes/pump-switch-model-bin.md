# Pump nfet switches and the ss model bin

The down steering switches and their replica were first drawn with 1 um fingers at L = 0.15 (W = 19 nf = 19 and W = 4 nf = 4). They simulate at tt and ff, but at ss and 125 C ngspice stops at the parameter check of bin 24 ("Drout is negative", "u0 at current temperature is not positive"). The fingers were widened to 2 um (W = 38 nf = 19 and W = 8 nf = 4), which passes at all three corners and keeps the 19:4 ratio to the replica.
