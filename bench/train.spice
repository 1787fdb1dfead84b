hunshape train: five 40,000 electron hits at 31 kHz on the 2 us range, threshold at code 3

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=3
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param period={1/31k}
.param t1={2.5*tpeak}
.param t2={t1 + period}
.param t3={t2 + period}
.param t4={t3 + period}
.param t5={t4 + period}
.param tstop={t5 + period}
.param vstep={40000*electron/cdet}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam tstop={tstop}
.csparam tmax={tpeak/50}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, one step a hit
vcharge qstep 0 pwl(0 0 {t1} 0 {t1+20n} {vstep} {t2} {vstep} {t2+20n} {2*vstep} {t3} {2*vstep} {t3+20n} {3*vstep}
+ {t4} {3*vstep} {t4+20n} {4*vstep} {t5} {4*vstep} {t5+20n} {5*vstep})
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
save v(out) v(hit) v(vdd) v(xdut.baseline)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata train.dat v(hit) v(vdd) v(out) v(xdut.baseline)
echo "stop = $&tstop" > train_stop.txt
echo "first $&t1 $&t2" > train_windows.txt
echo "second $&t2 $&t3" >> train_windows.txt
echo "third $&t3 $&t4" >> train_windows.txt
echo "fourth $&t4 $&t5" >> train_windows.txt
echo "fifth $&t5 $&tstop" >> train_windows.txt
.endc
.end
