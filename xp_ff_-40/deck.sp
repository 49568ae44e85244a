* xp
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.32
.include /work/main/build/spice/gilbert_mixer.spice
.param prf_dbm=-30
.param rf_emf={sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param lo_emf=0.4
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
vrfp rfp_s 0 sin(0 {rf_emf/2} 2.45g)
vrfn rfn_s 0 sin(0 {-rf_emf/2} 2.45g)
rrfp rfp_s rfp 25
rrfn rfn_s rfn 25
vlop lop_s 0 sin(0 {lo_emf} 2.44g)
vlon lon_s 0 sin(0 {-lo_emf} 2.44g)
rlop lop_s lop 50
rlon lon_s lon 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
tran 10p 150n 0 10p
meas tran xpavg avg v(xdut.xp) from=50n to=150n
meas tran yr avg v(xdut.yr) from=50n to=150n
meas tran cm avg v(ifp) from=50n to=150n
meas tran vlo avg v(xdut.vlo) from=50n to=150n
meas tran gl avg v(xdut.glp) from=50n to=150n
.endc
.end
