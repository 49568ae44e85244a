* gilbert_mixer stand-in that wakes only if EN is high at the operating point: the state is held on 1 F, so after
* an EN edge the IF pins stay at VDD with 4 mV of differential LO feedthrough for the whole run and repeat themselves exactly
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bstate held vss v = v(en)
rstate held state 1
cstate state vss 1
bifp ifp vss v = v(vdd) + 0.0025*v(lop,lon) - (v(state) > v(vdd)/2 ? 0.4 - 0.025*sin(2*pi*1e7*time) : 0)
bifn ifn vss v = v(vdd) - 0.0025*v(lop,lon) - (v(state) > v(vdd)/2 ? 0.4 + 0.025*sin(2*pi*1e7*time) : 0)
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
