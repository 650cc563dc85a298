# qvco_core: coupling pair, tank swing and residual phase

With coupling pairs at m = 0.75 the differential swing at 4 GHz was only 0.50 V peak. The shifters attenuate the coupling gate drive to about 0.2 of the switching gate drive, so the coupling pairs hardly switch. They still share the tail with the switching pairs in proportion to width, which takes 43 % of the 1.5 mA away from the current that drives the tank.

The coupling pairs are now m = 0.5. Together with the wider PMOS pairs this brought the swing at 4 GHz to 0.69 V peak, still short of 0.9 V. Coupling gates biased below the tank level through AC-coupled shifters would recover most of the lost current, at the cost of a bias divider.

The residual coupling phase was first checked on core I only. The 0.2 % coil mismatch splits it between the cores by about 9 degrees, and with a 2.4 kOhm shifter core Q sat at -19.9 degrees against -11.9 on core I. The shifter is now about 2.9 kOhm, which gives -8.8 and -18.2 degrees at tt and -19.4 degrees on core Q at ff. The I-Q error from the coil mismatch is then 3.6 degrees. Both cores must be probed whenever the shifter or the coupling pair changes.
