* twotone: tones at 2.450 GHz and 2.4525 GHz against the LO, at -25 dBm and then at -30 dBm in one run, for the
* third-order intercept
* everything at the IF repeats every 400 ns: 150 ns of settling and a window at -25 dBm, the step down to -30 dBm
* at 550 ns, 50 ns of settling and two windows, of which the later gives the figure once the earlier agrees with it
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* reltol is ten times tighter than the default, because at the default the Newton error on the IF is as large as a
* -30 dBm product and moved the intercept by up to 0.36 dB with the step; at 1e-4 it converges as the step shrinks
.options klu reltol=1e-4
* steps of up to 20 ps read the intercept at most 0.06 dB above steps of 10 ps at every corner
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param phigh_dbm=-25
.param plow_dbm=-30
.param high_emf={sqrt(2*50*1e-3*10**(phigh_dbm/10))}
.param low_emf={sqrt(2*50*1e-3*10**(plow_dbm/10))}
.param lo_vpk=0.4
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
* open-circuit peak of each tone on each pin, stepped down over 1 ns
vlevel level 0 pwl(0 {high_emf/2} 550n {high_emf/2} 551n {low_emf/2})
brfp rfp_s 0 v = v(level)*(sin(2*pi*2.45e9*time) + sin(2*pi*2.4525e9*time))
brfn rfn_s 0 v = -v(level)*(sin(2*pi*2.45e9*time) + sin(2*pi*2.4525e9*time))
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
* 12 digits keep the times of points 20 ps apart distinct to the end of the run
set numdgt=12
tran 10p 1400n 0 20p
rusage all
* the simulated points themselves, which the post script resamples by cubic interpolation
wrdata twotone.dat v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
