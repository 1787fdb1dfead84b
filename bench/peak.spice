hunshape peak: one pulse, 40,000 electrons unless set, recorded to the end of its peaking-time window

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param charge=40000
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tfirst={2.5*tpeak}
.param tstop={tfirst + 1.5*tpeak}
.param vfirst={charge*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/100}
.csparam tfirst={tfirst}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, charge as a step behind 50 ohm
vcharge qstep 0 pwl(0 0 {tfirst} 0 {tfirst+20n} {vfirst})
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
save v(out) v(qstep) v(in) v(xdut.va)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata peak.dat v(out) v(qstep)
echo "stop = $&tstop" > peak_stop.txt

* input offset just before the charge
let input_offset_wave = v(in) - v(xdut.va)
meas tran input_offset find input_offset_wave at=$&tfirst
let inva_mv = 1000*input_offset
echo "inva_mv = $&inva_mv"
.endc
.end
