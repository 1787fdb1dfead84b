hunshape startup: supply ramped from zero, 40,000 electrons 5 ms later, then twice code 0's threshold

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tramp=10u
.param tedge=5m
.param trecord={tedge - 1.1u}
.param tsmall={tedge + 20*tpeak}
.param tstop={tsmall + 10*tpeak}
.param tmax=1u
.param vcharge={40000*electron/cdet}
.param ctest=10f
.param vsmall={2500*electron/ctest}
.csparam tedge={tedge}
.csparam trecord={trecord}
.csparam tsmall={tsmall}
.csparam tstop={tstop}
.csparam tmax={tmax}

* supply ramped from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, charge as a step behind 50 ohm
* The corner at trecord puts a time point exactly where the record starts.
vcharge qstep 0 pwl(0 0 {trecord} 0 {tedge} 0 {tedge+20n} {vcharge})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

* The small charge comes through its own 10 fF, so that the sensor's step stays the one edge of the pulse record.
vsmall qsmall 0 pwl(0 0 {tsmall} 0 {tsmall+20n} {vsmall})
rsmall qsmall test_plate 50
ctest test_plate in {ctest}

* The tmax of a transient holds for the whole run, so the corners of this source, every 40 ns from the start
* of the record, keep the step near 10 ns there while tmax lets the 5 ms before it pass in coarse steps.
vpace pace 0 pwl(0 0 40n 1 80n 0) r=0 td={trecord}
rpace pace 0 1meg

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* release pin low through 1 kohm
vrelease release_source 0 0
rrelease release_source release 1k
.include $ROOT/bench/pins.spice

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(out) v(qstep) v(in) v(xdut.va) v(xdut.amp) i(vdd) v(hit) v(vdd)
tran 1n $&tstop $&trecord $&tmax

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(qstep)
echo "stop = $&tstop" > startup_stop.txt
wrdata startup_hits.dat v(hit) v(vdd)
echo "stop = $&tstop" > startup_hits_stop.txt
let idle_start = tedge - 1e-6
echo "idle $&idle_start $&tedge" > startup_hits_windows.txt
echo "small $&tsmall $&tstop" >> startup_hits_windows.txt

* levels and supply current before the charge
let before = tedge - 1e-6
let offset_wave = v(in) - v(xdut.va)
let drop_wave = v(in) - v(xdut.amp)
meas tran supply_current avg i(vdd) from=$&before to=$&tedge
meas tran input_offset avg offset_wave from=$&before to=$&tedge
meas tran amp_drop avg drop_wave from=$&before to=$&tedge
let supply_current_ua = -1e6*supply_current
let inva_mv = 1000*input_offset
let amp_below_in_mv = 1000*amp_drop
echo "supply_current_ua = $&supply_current_ua"
echo "inva_mv = $&inva_mv"
echo "amp_below_in_mv = $&amp_below_in_mv"
.endc
.end
