hunshape threshold: half and then twice the code's nominal threshold through a 3 pF sensor

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param nominal={(code + 1)*1250}
.param thalf={2.5*tpeak}
.param ttwice={thalf + 20*tpeak}
.param tstop={ttwice + 15*tpeak}
.param vhalf={0.5*nominal*electron/cdet}
.param vtwice={2.5*nominal*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/50}
.csparam thalf={thalf}
.csparam ttwice={ttwice}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, the second step adding twice the threshold to the first
vcharge qstep 0 pwl(0 0 {thalf} 0 {thalf+20n} {vhalf} {ttwice} {vhalf} {ttwice+20n} {vtwice})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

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
save v(out) v(hit) v(vdd) v(xdut.baseline) v(xdut.reference)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(hit) v(vdd) v(out)
echo "stop = $&tstop" > threshold_stop.txt
echo "half $&thalf $&ttwice" > threshold_windows.txt
echo "twice $&ttwice $&tstop" >> threshold_windows.txt

* the threshold as the comparator sees it, just before the first charge
meas tran reference_level find v(xdut.reference) at=$&thalf
meas tran baseline_level find v(xdut.baseline) at=$&thalf
let threshold_mv = 1000*(reference_level - baseline_level)
echo "threshold_mv = $&threshold_mv"
.endc
.end
