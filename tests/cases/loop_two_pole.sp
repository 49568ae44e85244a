* an ideal loop of known return ratio: gain, two poles, a driver resistance and a load resistance
.param gain=1000 rdriver=10k rload=10k
.subckt two_pole
rload cmg 0 {rload}
ebuffer1 a 0 cmg 0 1
rpole1 a b 1k
cpole1 b 0 15.915n
ebuffer2 c 0 b 0 1
rpole2 c d 1k
cpole2 d 0 15.915p
edrive e 0 d 0 {-gain}
rdrive e cmo {rdriver}
vinj cmg cmo dc 0 ac 1
iinj 0 cmo dc 0 ac 0
.ends
xdut two_pole
