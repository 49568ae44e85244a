* twotone: tones at 2.450 GHz and 2.4525 GHz against the LO, at two levels, for the third-order intercept
* everything at the IF repeats every 400 ns, so 150 ns of settling is followed by two whole windows
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* the time step stays at 10 ps, because at 20 ps the intercept moved by up to 0.43 dB
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param ptone_dbm=-30
.param tone_emf={sqrt(2*50*1e-3*10**(ptone_dbm/10))}
.param lo_emf=0.4
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
vrfp rfp_s 0 sin(0 {tone_emf/2} 2.45g)
vrfp2 rfp_t rfp_s sin(0 {tone_emf/2} 2.4525g)
vrfn rfn_s 0 sin(0 {-tone_emf/2} 2.45g)
vrfn2 rfn_t rfn_s sin(0 {-tone_emf/2} 2.4525g)
rrfp rfp_t rfp 25
rrfn rfn_t rfn 25
vlop lop_s 0 sin(0 {lo_emf} 2.44g)
vlon lon_s 0 sin(0 {-lo_emf} 2.44g)
rlop lop_s lop 50
rlon lon_s lon 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
set wr_singlescale
set wr_vecnames
tran 10p 950n 0 10p
rusage all
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata twotone_low.dat v(ifp) v(ifn) v(rfp) v(rfn)
reset
alterparam ptone_dbm=-25
reset
tran 10p 950n 0 10p
rusage all
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata twotone_high.dat v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
