* powerdown: EN low with the LO and a -30 dBm tone running, supply current and the quad switches' oxide voltage
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param prf_dbm=-30
.param rf_emf={sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param lo_vpk=0.4
vsup vdd 0 {vdd}
ven en 0 0
vss vss 0 0
vrfp rfp_s 0 sin(0 {rf_emf/2} 2.45g)
vrfn rfn_s 0 sin(0 {-rf_emf/2} 2.45g)
rrfp rfp_s rfp 25
rrfn rfn_s rfn 25
vlop lop_s 0 sin(0 {lo_vpk} 2.44g)
vlon lon_s 0 sin(0 {-lo_vpk} 2.44g)
rlop lop_s lop 50
rlon lon_s lon 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
set wr_singlescale
set wr_vecnames
tran 10p 142n 0 10p
rusage all
linearize i(vsup) v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.glp) v(xdut.gln) v(vss)
wrdata powerdown.dat i(vsup) v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.glp) v(xdut.gln) v(vss)
.endc
.end
