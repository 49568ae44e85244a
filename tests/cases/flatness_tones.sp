* flatness stand-in: three -30 dBm tones at the RF pins and their IF tones at the gains g5_db, g10_db and g15_db,
* each IF tone at a phase of its own, with LO feedthrough in the common mode and 10 mV more at 15 MHz before 50 ns,
* which only a misplaced window would read
.param tone={sqrt(2*50*1e-3*10**(-30/10))}
.param g5_db=10
.param g10_db=10
.param g15_db=10
.param a5={tone/2*10**(g5_db/20)}
.param a10={tone/2*10**(g10_db/20)}
.param a15={tone/2*10**(g15_db/20)}
brfp rfp 0 v = {tone/2}*(sin(2*pi*2.445e9*time) + sin(2*pi*2.45e9*time) + sin(2*pi*2.455e9*time))
brfn rfn 0 v = {-tone/2}*(sin(2*pi*2.445e9*time) + sin(2*pi*2.45e9*time) + sin(2*pi*2.455e9*time))
bifd ifd 0 v = {a5}*cos(2*pi*5e6*time) + {a10}*sin(2*pi*10e6*time) - {a15}*cos(2*pi*15e6*time)
+ + (time < 50n ? 0.005*cos(2*pi*15e6*time) : 0)
bifp ifp 0 v = 0.8 + v(ifd) + 0.02*sin(2*pi*2.44e9*time)
bifn ifn 0 v = 0.8 - v(ifd) + 0.02*sin(2*pi*2.44e9*time)
.control
set wr_singlescale
set wr_vecnames
tran 10p 250n 0 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata flatness.dat v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
