* gilbert_mixer stand-in for the enable bench: the IF settles with one pole of 20 ns, and the quad's gates carry the
* LO around VDD until en rises, then around 0.8 V. The largest oxide voltage is a gate's peak against VSS while en
* is low, VDD plus the LO peak at the gate, 1.2 V + 0.4 V * 1e6 / (1e6 + 50) at tt.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bup up vss v = v(en) > v(vdd)/2 ? 1 : 0
rpole up s 20k
cpole s vss 1p
bifp ifp vss v = v(vdd) - 0.4*v(s) + 0.5*(0.05*sin(2*pi*1e7*time))*v(s)
bifn ifn vss v = v(vdd) - 0.4*v(s) - 0.5*(0.05*sin(2*pi*1e7*time))*v(s)
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
rxp vdd xp 1k
rxn vdd xn 1k
bglp glp vss v = (v(en) > v(vdd)/2 ? 0.8 : v(vdd)) + v(lop)
bgln gln vss v = (v(en) > v(vdd)/2 ? 0.8 : v(vdd)) + v(lon)
.ends
