* nandu-notch supply ramp at the highest Q code
.include ../spice/nandu_notch.spice
.param vdd=1.8 fcode=0 coarse=0

* supply, reference and quiet input
vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
iref vdd iref 10u
rref vdd iref 1meg
rsrc rfin 0 50
xdut vdd 0 rfin out iref coarse0 coarse1 fcode0 fcode1 fcode2 fcode3 fcode4 qcode0 qcode1 qcode2 qcode3 nandu_notch
rload out 0 1k
cload out 0 250f

* code pins follow the supply
ecoarse0 coarse0 0 vdd 0 {coarse % 2}
ecoarse1 coarse1 0 vdd 0 {floor(coarse / 2) % 2}
efcode0 fcode0 0 vdd 0 {fcode % 2}
efcode1 fcode1 0 vdd 0 {floor(fcode / 2) % 2}
efcode2 fcode2 0 vdd 0 {floor(fcode / 4) % 2}
efcode3 fcode3 0 vdd 0 {floor(fcode / 8) % 2}
efcode4 fcode4 0 vdd 0 {floor(fcode / 16) % 2}
eqcode0 qcode0 0 vdd 0 1
eqcode1 qcode1 0 vdd 0 1
eqcode2 qcode2 0 vdd 0 1
eqcode3 qcode3 0 vdd 0 1

.control
set num_threads=1
* The gyrator's own nodes are inside the drawn core, so n1 (n3 less Vgs6) and filt stand for them
save v(out) v(xdut.n1) v(xdut.filt) v(xdut.vbias3) v(xdut.vbias4) @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id]

* operating point at the full supply
op
let n1_op = v(xdut.n1)
let filt_op = v(xdut.filt)
let vbias3_op = v(xdut.vbias3)
let vbias4_op = v(xdut.vbias4)
let master_op = @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id]
set n1_op = $&n1_op
set filt_op = $&filt_op
set vbias3_op = $&vbias3_op
set vbias4_op = $&vbias4_op
set master_op = $&master_op

* ramp and settle; at QCODE 15 the notch's poles ring with a time constant of
* 80 to 100 ns, so the run lasts 2.4 us and the two 0.2 us windows sit at its end.
* The step is held to 0.2 ns: on tt, 1.98 V, 85 C at COARSE 0 FCODE 0 on commit
* 47a20dd, a sustained ring, the last window read 5.60 and 6.66 mV in two runs
* with it, 7.29 mV at 0.1 ns and 5.93 mV at 0.05 ns (1.8, 3.1 and 8.6 minutes a run)
tran 0.2n 2.4u 0 0.2n
meas tran n1_end find v(xdut.n1) at=2.3u
meas tran filt_end find v(xdut.filt) at=2.3u
meas tran vbias3_end find v(xdut.vbias3) at=2.3u
meas tran vbias4_end find v(xdut.vbias4) at=2.3u
meas tran master_end find @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id] at=2.4u
meas tran swing_last pp v(out) from=2.2u to=2.4u
meas tran swing_before pp v(out) from=2.0u to=2.2u

* start-up of the IREF loop, seen in the current of the PMOS master that every output
* copies, with the current itself, because an operating point in the zero-current
* state would also read 100 %
let start_pct = 100 * master_end / $master_op
let bias_ua = 1e6 * abs(master_end)
print start_pct bias_ua

* oscillation, judged only once the loop has settled at its operating point
let drift = abs(n1_end - $n1_op)
let drift = max(drift, abs(filt_end - $filt_op))
let drift = max(drift, abs(vbias3_end - $vbias3_op))
let drift = max(drift, abs(vbias4_end - $vbias4_op))
print drift swing_last swing_before
* Growth is judged only above 1 uV: below it the swings are the simulator's own noise
if drift < 0.02
  if swing_last <= max(swing_before, 1e-6)
    let osc_mv = 1000 * swing_last
    print osc_mv
  else
    echo "output swing still growing, so osc_mv is withheld"
  end
else
  echo "loop not back at its operating point by 2.3 us, so osc_mv is withheld"
end
.endc
.end
