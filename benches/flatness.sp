* flatness: tones at 2.445, 2.450 and 2.455 GHz at -30 dBm each against the LO in one run, gain at IF 5, 10 and
* 15 MHz
* everything at the IF repeats every 200 ns, which also holds 488 LO periods, so the window runs from 50 ns to 250 ns
* third-order products of the tones fall on the tones themselves (2 x 10 - 15 = 5 MHz and so on); with the
* intercept near 0 dBm they lie about 60 dB under them, and against tones at -40 dBm the tilt moved by at most
* 0.013 dB on the schematic at every corner, while each gain fell alike by 0.04 dB to 0.07 dB (compression)
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* the time step may reach 20 ps, which moved the tilt by 0.0004 dB against 10 ps
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param prf_dbm=-30
.param rf_emf={sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param lo_vpk=0.4
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
* open-circuit peak of each tone on each pin
brfp rfp_s 0 v = {rf_emf/2}*(sin(2*pi*2.445e9*time) + sin(2*pi*2.45e9*time) + sin(2*pi*2.455e9*time))
brfn rfn_s 0 v = {-rf_emf/2}*(sin(2*pi*2.445e9*time) + sin(2*pi*2.45e9*time) + sin(2*pi*2.455e9*time))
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
tran 10p 250n 0 20p
rusage all
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata flatness.dat v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
