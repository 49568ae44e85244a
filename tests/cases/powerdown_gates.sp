* direct figures on the power-down bench's run: ngspice's own extremes of the quad gates over 100 LO periods
.control
meas tran glp_peak max v(xdut.glp) from=100n to=140.983606557n
meas tran gln_peak max v(xdut.gln) from=100n to=140.983606557n
meas tran glp_trough min v(xdut.glp) from=100n to=140.983606557n
meas tran gln_trough min v(xdut.gln) from=100n to=140.983606557n
.endc
