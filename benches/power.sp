* nandu-notch supply power with every code bit set
.include ../spice/nandu_notch.spice
.param vdd=1.8

vdd vdd 0 dc {vdd}
iref vdd iref 10u
rref vdd iref 1meg
rsrc rfin 0 50
xdut vdd 0 rfin out iref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd nandu_notch
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 2u
meas tran supply_a avg i(vdd) from=1.8u to=2u
meas tran supply_v avg v(vdd) from=1.8u to=2u
let power_mw = -1000 * supply_v * supply_a
print power_mw
.endc
.end
