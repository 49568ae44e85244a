* direct figures on the conversion bench's run: ngspice's own fourier of the IF and the mean supply current
.control
fourier 10e6 v(ifp,ifn)
let ifd = v(ifp) - v(ifn)
fourier 10e6 ifd
meas tran idd_direct avg i(vsup) from=50n to=150n
.endc
