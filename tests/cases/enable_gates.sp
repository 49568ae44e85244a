* direct figures on the enable bench's first run: ngspice's own peak of each quad gate while en is low
.control
setplot tran1
meas tran glp_peak max v(xdut.glp) from=0 to=10n
meas tran gln_peak max v(xdut.gln) from=0 to=10n
.endc
