hunshape range_change: 40,000 electron pulses before and after the range pin toggles up and back

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param step_volts={40000*electron/cdet}
.param settle=8m
.param tfirst=5u
.param tup={tfirst + 60u}
.param tsecond={tup + settle}
.param tdown={tsecond + 30u}
.param tthird={tdown + settle}
.param tstop={tthird + 40u}
.csparam tstop={tstop}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm, 2 us range first, then 0.5 us, then 2 us again
vrange range_source 0 pwl(0 0 {tup} 0 {tup+5n} {vdd} {tdown} {vdd} {tdown+5n} 0)
rrange range_source rng 1k

* sensor with leakage, a 40,000 electron step on each range
vcharge qstep 0 pwl(0 0 {tfirst} 0 {tfirst+20n} {step_volts} {tsecond} {step_volts} {tsecond+20n} {2*step_volts}
+ {tthird} {2*step_volts} {tthird+20n} {3*step_volts})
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
save v(out) v(qstep) v(range_source)

* The record runs for milliseconds while the baseline restorer settles, so the step is held to 20 ns,
* which still gives the 0.5 us pulse some 25 samples up to its peak.
tran 1n $&tstop 0 20n

set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(out) v(qstep) v(range_source)
echo "stop = $&tstop" > range_change_stop.txt
.endc
.end
