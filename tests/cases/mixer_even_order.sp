* gilbert_mixer stand-in with even-order terms: y = x + 10 x^2 - x^3 / 0.05 of the differential RF x, u = 4 y cos(LO),
* and a differential IF of u + 0.4 y + 2.5 u^2, which stands for an LO with 10 % DC imbalance and an unbalanced
* square law at the IF. At -30 dBm the even terms put 2.4 mV on the 2.5 MHz beat, 1 mV on 22.5 MHz and 0.5 mV on
* 20 MHz and 25 MHz, against products of 30 uV, but nothing of second or fourth order on 7.5 MHz or 15 MHz. The
* cubic alone sets the intercept, sqrt(4 * 0.05 / 3) = 0.258 V per tone or -1.761 dBm.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
by y vss v = v(rfp,rfn) + 10*v(rfp,rfn)*v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.05
bu u vss v = 4*v(y)*cos(2*pi*2.44e9*time)
bifp ifp vss v = 0.8 + (v(u) + 0.4*v(y) + 2.5*v(u)*v(u))/2
bifn ifn vss v = 0.8 - (v(u) + 0.4*v(y) + 2.5*v(u)*v(u))/2
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
