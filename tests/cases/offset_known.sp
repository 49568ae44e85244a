* offset stand-in: 12.3 mV differential offset under LO feedthrough at the LO and its second harmonic
vifp ifp 0 sin(0.85 0.05 2.44g)
bifn ifn 0 v = 0.85 - 12.3m + 0.02*sin(2*pi*4.88g*time)
.control
set wr_singlescale
set wr_vecnames
tran 5p 62n
wrdata offset.dat v(ifp) v(ifn)
let difference = v(ifp) - v(ifn)
meas tran direct_mv avg difference from=40n to=60.4918032787n
let direct_vos_mv = direct_mv*1e3
print direct_vos_mv
.endc
.end
