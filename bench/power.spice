hunshape power: supply ramped from zero, idle current after start-up

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=1
.param code=0
.param cdet=3p
.param tramp=10u
.param tstop=3m
.csparam tstop={tstop}

* supply ramped from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
bref vdd iref i={1u*(temper+273.15)/300.15}

vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

vcharge qstep 0 0
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* release pin low through 1 kohm
vrelease release_source 0 0
rrelease release_source release 1k
.include $ROOT/bench/pins.spice
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(vdd) i(vdd) v(out) v(in) v(xdut.va)
tran 10n $&tstop 0 1u

* idle current over the last 100 us, after the bias filters have closed
meas tran idle_current avg i(vdd) from=2.9m to=3m
meas tran out_early find v(out) at=2.9m
meas tran out_late find v(out) at=3m
let supply = v(vdd)[length(v(vdd))-1]
let power_mw = -1000*idle_current*supply
let current_ua = -1e6*idle_current
let out_baseline_mv = 1000*out_late
let out_drift_uv_per_us = 1e6*(out_late - out_early)/100
echo "power_mw = $&power_mw"
echo "supply_current_ua = $&current_ua"
echo "out_baseline_mv = $&out_baseline_mv"
echo "out_drift_uv_per_us = $&out_drift_uv_per_us"
.endc
.end
