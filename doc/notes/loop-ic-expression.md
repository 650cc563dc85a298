# loop: .ic with a parameter expression

An .ic written as `v(xip.vctrl)={vpreset}` was refused with "Please check line". numparam expands the expression into a padded number with spaces after the equals sign, which the .ic parser does not accept, and the whole line is then ignored.

The filter preset now depends on the band search, so it can't be a plain number. A bench source at vpreset drives vcp, vc1, vctrl and the pump's dump node through four voltage-controlled switches, which are closed for the operating point and open 1 ps into the run (trelease). Open, each switch is 1 Tohm. The source value is an ordinary parameter, which the control block changes with alterparam. The switches reach the nodes inside the IP by their flattened names (xip.vctrl), so the IP itself is unchanged. The remaining .ic lines hold plain numbers.
