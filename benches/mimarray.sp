* mimarray: capacitance of each half of mim_array from its top plate into its bottom plate and into the other half's plates, top plates at the transconductor gate bias
vtp tp 0 dc {0.75*vdd} ac 1
vbp bp 0 0
vtn tn 0 dc {0.75*vdd} ac 0
vbn bn 0 0
xdut tp tn bp bn 0 mim_array
.control
set wr_singlescale
set wr_vecnames
ac lin 1 10meg 10meg
set first = $curplot
let cp = imag(i(vbp))/(2*pi*real(frequency))
let cpn = imag(i(vtn)+i(vbn))/(2*pi*real(frequency))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 1
ac lin 1 10meg 10meg
let cp = {$first}.cp
let cpn = {$first}.cpn
let cn = imag(i(vbn))/(2*pi*real(frequency))
let cnp = imag(i(vtp)+i(vbp))/(2*pi*real(frequency))
wrdata mimarray.dat cp cn cpn cnp
.endc
.end
