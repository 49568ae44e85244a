* lo_quad stand-in: ideal switches of known on-resistance, ms1 to ms4 at 100, 100.5, 100, 101.01 ohm
.subckt lo_quad sp sn lop lon ifp ifn vss
s1 sp ifp lop vss ron1
s2 sp ifn lon vss ron2
s3 sn ifp lon vss ron3
s4 sn ifn lop vss ron4
.model ron1 sw vt=0.6 vh=0 ron=100 roff=1e12
.model ron2 sw vt=0.6 vh=0 ron=100.5 roff=1e12
.model ron3 sw vt=0.6 vh=0 ron=100 roff=1e12
.model ron4 sw vt=0.6 vh=0 ron=101.01 roff=1e12
.ends
