* mirror: output currents of current_mirror against their drawn ratios, each output held at the reference voltage
.param iref=11u
vsup vdd 0 {vdd}
vsref ref rsink 0
iref rsink 0 {iref}
eout1 hold1 0 ref 0 1
vout1 out1 hold1 0
eout2 hold2 0 ref 0 1
vout2 out2 hold2 0
eout3 hold3 0 ref 0 1
vout3 out3 hold3 0
eout4 hold4 0 ref 0 1
vout4 out4 hold4 0
xdut ref out1 out2 out3 out4 vdd current_mirror
.control
set wr_singlescale
set wr_vecnames
op
wrdata mirror.dat i(vsref) i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
