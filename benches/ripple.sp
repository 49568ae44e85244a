* ripple: 10 mV peak at 10 MHz on vdd with EN high, the LO running and no RF, the IF's response at 10 MHz
* the window of one ripple period opens at 100 ns, where the 10 MHz differential IF of every sample reads within
* 0.8 uV of a window at 250 ns; from 50 ns the start-up transient moved it by up to 28 uV
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* the time step may reach 30 ps, which costs about a quarter less than 20 ps and reads the rejection 0.02 dB to
* 0.21 dB higher on the extracted netlist, at most 0.07 dB for the samples under 47 dB
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param lo_vpk=0.4
.param ripple_vpk=10m
vsup vdd 0 sin({vdd} {ripple_vpk} 10meg)
* EN follows the ripple as a logic-high enable from a gate on the same rail would, from a source of its own,
* because a 0 V source from en to vdd made a 20 ns extracted run take 44 times as long
ven en 0 sin({vdd} {ripple_vpk} 10meg)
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
tran 10p 200n 0 30p
rusage all
linearize v(ifp) v(ifn) v(vdd)
wrdata ripple.dat v(ifp) v(ifn) v(vdd)
.endc
.end
