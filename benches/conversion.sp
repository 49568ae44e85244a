* conversion: one RF tone at -30 dBm against the LO, gain from the RF pins to the IF pins and supply current
* KLU factors the extracted netlist's matrix in about a third of the time that the default solver takes
* the time step may reach 20 ps (20 points an LO period), which halves the points and raises the gain by
* 0.05 dB against 10 ps; the current is unchanged
.options klu
* rusage after each analysis reports its points and time, which benches/sim_cost.py reads
.param prf_dbm=-30
.param rf_emf={sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param lo_vpk=0.4
* the IF load: 1 pF a pin and no resistor by default, 5 pF and 10 kohm at the largest load
.param if_cload=1p
.param if_rdiff=1e15
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
vrfp rfp_s 0 sin(0 {rf_emf/2} 2.45g)
vrfn rfn_s 0 sin(0 {-rf_emf/2} 2.45g)
rrfp rfp_s rfp 25
rrfn rfn_s rfn 25
vlop lop_s 0 sin(0 {lo_vpk} 2.44g)
vlon lon_s 0 sin(0 {-lo_vpk} 2.44g)
rlop lop_s lop 50
rlon lon_s lon 50
cifp ifp 0 {if_cload}
cifn ifn 0 {if_cload}
rifd ifp ifn {if_rdiff}
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
set wr_singlescale
set wr_vecnames
tran 10p 150n 0 20p
rusage all
linearize v(ifp) v(ifn) v(rfp) v(rfn) i(vsup)
wrdata conversion.dat v(ifp) v(ifn) v(rfp) v(rfn) i(vsup)
.endc
.end
