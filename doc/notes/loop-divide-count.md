# loop: divide count split by a feedback edge on a VCO edge

Counting VCO cycles strictly between feedback edges gave counts alternating between 31 and 33 on the behavioural loop, whose feedback edge falls exactly on a VCO edge. Timing noise of a fraction of a picosecond moved single VCO edges across the boundary. A transistor divider whose delay is close to a whole VCO period (250 ps) would do the same. The count now runs between points half a VCO period from the VCO edges, placed from the mean position of the feedback edges within the VCO cycle, so a constant divider delay never splits a count while a missing or extra VCO cycle still changes it.
