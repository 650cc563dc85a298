# qvco_core: start-up from tank .ic

The first bench set the I tank to 1.2 V and 0.6 V with .ic. The coil is a short at DC, so the operating point carried 120 mA through it, and at t=0 that current drove the tank to -0.85 V and 2.9 V. The time step collapsed below 1 fs and the run did not finish.

The tank .ic is now a differential 50 mV on I, which puts about 10 mA in the coil (close to the peak coil current in steady state), and the Q tank at rest at the common-mode level. With the coil current at its peak and Q at a zero of its current, this is the phase of the wanted mode, so Q settles lagging I.
