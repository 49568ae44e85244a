* quad: on-resistance of each switch of lo_quad, channels at the quad source-node voltage
.param vchannel=0.35
.param vstep=0.01
vsp sp 0 {vchannel}
vsn sn 0 {vchannel}
vifp ifp_drive 0 {vchannel+vstep}
vmp ifp_drive ifp 0
vifn ifn_drive 0 {vchannel+vstep}
vmn ifn_drive ifn 0
* phase 0 turns lop on, phase 1 turns lon on
vphase phase 0 0
blop lop 0 v = {vdd}*(1-v(phase))
blon lon 0 v = {vdd}*v(phase)
xdut sp sn lop lon ifp ifn vss lo_quad
vss vss 0 0
.control
set wr_singlescale
set wr_vecnames
dc vphase 0 1 1
wrdata quad.dat i(vmp) i(vmn) v(sp) v(sn) v(ifp) v(ifn)
.endc
.end
