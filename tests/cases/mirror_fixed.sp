* mirror ratio by a second method: outputs held by fixed sources set to the reference voltage of a first run
.param iref=25u
vsup vdd 0 {vdd}
vsref ref rsink 0
iref rsink 0 {iref}
vout1 out1 0 0
vout2 out2 0 0
vout3 out3 0 0
vout4 out4 0 0
xdut ref out1 out2 out3 out4 vdd current_mirror
.control
op
let held = v(ref)
alter vout1 dc = held
alter vout2 dc = held
alter vout3 dc = held
alter vout4 dc = held
op
let fixed_out1_pct = (i(vout1)/i(vsref) - 1)*100
let fixed_out2_pct = (i(vout2)/i(vsref)/5 - 1)*100
let fixed_out3_pct = (i(vout3)/i(vsref)/2 - 1)*100
let fixed_out4_pct = (i(vout4)/i(vsref)/2 - 1)*100
print fixed_out1_pct fixed_out2_pct fixed_out3_pct fixed_out4_pct
.endc
.end
