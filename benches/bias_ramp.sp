* nandu-notch bias start-up on a slow supply
.param vdd=1.8

* supply rising over 1 ms, reference and the block masters as loads
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
iref vdd iref 10u
rref vdd iref 1meg
xbias vdd 0 iref ib_in ib_buf ib_gyr ib_fdac ib_qdac nandu_bias
vsense_in ib_in load_in 0
vsense_buf ib_buf load_buf 0
vsense_gyr ib_gyr load_gyr 0
vsense_fdac ib_fdac load_fdac 0
vsense_qdac ib_qdac load_qdac 0
xload_in load_in load_in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_gyr load_gyr load_gyr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_fdac load_fdac load_fdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xload_qdac load_qdac load_qdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* A second block fed from a PMOS current source, which cannot lift IREF above VDD.
* Only this reference shows the start-up of the pin loop, because the ideal source
* above forces its current into the pin at any voltage.
ipmos_set pmos_gate 0 10u
xpmos_diode pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpmos_out iref_pmos pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias_pmos vdd 0 iref_pmos pmos_in pmos_buf pmos_gyr pmos_fdac pmos_qdac nandu_bias
vsense_pmos pmos_gyr pmos_load 0
xload_pmos pmos_load pmos_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_pmos_in pmos_in pmos_in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_pmos_buf pmos_buf pmos_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_pmos_fdac pmos_fdac pmos_fdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xload_pmos_qdac pmos_qdac pmos_qdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vdd) v(iref) @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[id] i(vsense_in) i(vsense_buf) i(vsense_gyr) i(vsense_fdac) i(vsense_qdac) i(vsense_pmos)

* operating point at the full supply
op
let master_op = @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[id]
set master_op = $&master_op
let pmos_op = i(vsense_pmos)
set pmos_op = $&pmos_op
let iref_drop_mv = 1000 * (v(vdd) - v(iref))
let ib_in_ua = 1e6 * i(vsense_in)
let ib_buf_ua = 1e6 * i(vsense_buf)
let ib_gyr_ua = 1e6 * i(vsense_gyr)
let ib_fdac_ua = 1e6 * i(vsense_fdac)
let ib_qdac_ua = 1e6 * i(vsense_qdac)
print iref_drop_mv ib_in_ua ib_buf_ua ib_gyr_ua ib_fdac_ua ib_qdac_ua

* supply sensitivity from operating points 10 mV either side
let supply_low = v(vdd) - 0.01
let supply_high = v(vdd) + 0.01
set supply_low = $&supply_low
set supply_high = $&supply_high
dc vdd $supply_low $supply_high 0.01
let gyr_ppm_per_mv = 1e6 * (i(vsense_gyr)[2] - i(vsense_gyr)[0]) / i(vsense_gyr)[1] / 20
let fdac_ppm_per_mv = 1e6 * (i(vsense_fdac)[2] - i(vsense_fdac)[0]) / i(vsense_fdac)[1] / 20
let qdac_ppm_per_mv = 1e6 * (i(vsense_qdac)[2] - i(vsense_qdac)[0]) / i(vsense_qdac)[1] / 20
let drop_uv_per_mv = 1e6 * ((v(vdd)[2] - v(iref)[2]) - (v(vdd)[0] - v(iref)[0])) / 20
print gyr_ppm_per_mv fdac_ppm_per_mv qdac_ppm_per_mv drop_uv_per_mv

* slow ramp, then the master current against its operating point
tran 1u 1.2m 0 1u
meas tran master_end find @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[id] at=1.2m
meas tran pmos_end find i(vsense_pmos) at=1.2m
let slow_start_pct = 100 * master_end / $master_op
let bias_ua = 1e6 * abs(master_end)
let pin_start_pct = 100 * pmos_end / $pmos_op
print slow_start_pct bias_ua pin_start_pct
.endc
.end
