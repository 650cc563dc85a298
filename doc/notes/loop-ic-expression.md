# loop: .ic with a parameter expression

An .ic written as `v(xip.vctrl)={vpreset}` was refused with "Please check line". numparam expands the expression into a padded number with spaces after the equals sign, which the .ic parser does not accept, and the whole line is then ignored. The loop decks give every .ic as a plain number, and the band code, which is a parameter of ordinary sources, carries the corner dependence instead.
