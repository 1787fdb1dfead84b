hunshape toggle: the range pin raised and lowered again, twice code 0's threshold 3 ms after each change

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param code=0
.param electron=1.602176634e-19
.param settle=3m
.param tup=10u
.param tfirst={tup + settle}
.param tdown={tfirst + 20u}
.param tsecond={tdown + settle}
.param tstop={tsecond + 20u}
.param tmax=1u
.param ctest=10f
.param vsmall={2500*electron/ctest}
.csparam tup={tup}
.csparam tfirst={tfirst}
.csparam tdown={tdown}
.csparam tsecond={tsecond}
.csparam tstop={tstop}
.csparam tmax={tmax}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm, 2 us range first, then 0.5 us, then 2 us again
vrange range_source 0 pwl(0 0 {tup} 0 {tup+5n} {vdd} {tdown} {vdd} {tdown+5n} 0)
rrange range_source rng 1k

* sensor with leakage
vcharge plate 0 0
csensor plate in 3p
ileak 0 in 100p

* twice code 0's threshold through a 10 fF test capacitor, 3 ms after each change
vsmall qsmall 0 pwl(0 0 {tfirst} 0 {tfirst+20n} {vsmall} {tsecond} {vsmall} {tsecond+20n} {2*vsmall})
rsmall qsmall test_plate 50
ctest test_plate in {ctest}

* Steps of 20 ns through each test charge's window keep the comparator's edge, while tmax lets the milliseconds
* between them pass in coarse steps.
vpace_first pace_first 0 pulse(0 1 {tfirst - 1u} 20n 20n 0 40n 550)
rpace_first pace_first 0 1meg
vpace_second pace_second 0 pulse(0 1 {tsecond - 1u} 20n 20n 0 40n 550)
rpace_second pace_second 0 1meg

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
save v(out) v(hit) v(vdd) v(xdut.baseline)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata toggle.dat v(hit) v(vdd) v(out) v(xdut.baseline)
echo "stop = $&tstop" > toggle_stop.txt
let rise_idle = tfirst - 1e-6
let fall_idle = tsecond - 1e-6
echo "raised_idle $&rise_idle $&tfirst" > toggle_windows.txt
echo "raised $&tfirst $&tdown" >> toggle_windows.txt
echo "lowered_idle $&fall_idle $&tsecond" >> toggle_windows.txt
echo "lowered $&tsecond $&tstop" >> toggle_windows.txt
.endc
.end
