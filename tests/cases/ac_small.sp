* RC low-pass whose AC sweep is written to ac_small.raw, the rawfile tests' input (ngspice -b ac_small.sp)
vsrc a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
save v(a) v(b)
ac lin 5 1e8 5e8
set filetype=binary
write ac_small.raw
.endc
.end
