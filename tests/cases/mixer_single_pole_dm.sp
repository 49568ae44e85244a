* gilbert_mixer stand-in: after EN crosses half VDD the IF settles with one pole of 20 ns. The common mode falls
* 0.4 V to 0.8 V and the differential rises to 50 mV with 0.5 mV of 10 MHz on it. The differential is last within
* 1 %, between 20 ns * ln(0.0495 / 0.000505) = 91.7 ns and 20 ns * ln(100) = 92.1 ns after EN.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bup up vss v = v(en) > v(vdd)/2 ? 1 : 0
rpole up s 20k
cpole s vss 1p
bifp ifp vss v = v(vdd) - 0.4*v(s) + 0.5*(0.05 + 0.0005*sin(2*pi*1e7*time))*v(s)
bifn ifn vss v = v(vdd) - 0.4*v(s) - 0.5*(0.05 + 0.0005*sin(2*pi*1e7*time))*v(s)
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
* quad nets for the oxide figure: gates 0.4 V of LO around 0.8 V, quad nodes at VDD
rxp vdd xp 1k
rxn vdd xn 1k
bglp glp vss v = 0.8 + v(lop)
bgln gln vss v = 0.8 + v(lon)
.ends
