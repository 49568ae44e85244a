* direct figure on the power-down bench's run: ngspice's own mean of the supply current over 100 LO periods
.control
meas tran idd_direct avg i(vsup) from=100n to=140.983606557n
.endc
