* nandu-notch bias start-up on a slow supply
.param vdd=1.8

* supply rising over 1 ms, reference and the block masters as loads
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
iref vdd iref 10u
rref vdd iref 1meg
xbias vdd 0 iref ib_in ib_buf ib_gyr ib_fdac ib_qdac nandu_bias
xload_in ib_in ib_in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_gyr ib_gyr ib_gyr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_fdac ib_fdac ib_fdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xload_qdac ib_qdac ib_qdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(xbias.rref)

* operating point at the full supply
op
let rref_op = v(xbias.rref)
set rref_op = $&rref_op

* slow ramp, then the generator current against its operating point
tran 1u 1.2m 0 1u
meas tran rref_end find v(xbias.rref) at=1.2m
let slow_start_pct = 100 * rref_end / $rref_op
print slow_start_pct
.endc
.end
