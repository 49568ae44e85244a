* offset: EN high, the LO running and no RF, the differential IF voltage over whole LO periods
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* the time step may reach 20 ps (20 points an LO period), which halves the points and moves the offset's
* 3-sigma bounds by 0.02 mV against 10 ps
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param lo_vpk=0.4
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
rrfp rfp 0 25
rrfn rfn 0 25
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
tran 10p 38n 0 20p
rusage all
wrdata offset.dat v(ifp) v(ifn)
.endc
.end
