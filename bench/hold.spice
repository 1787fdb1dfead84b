hunshape hold: release held from power-up, then 4,000 and 40,000 electrons held on held, each followed by a release pulse

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param width=2u
.param tsmall={width + 5*tpeak}
.param rsmall={tsmall + 10*tpeak}
.param tlarge={rsmall + width + 5*tpeak}
.param rlarge={tlarge + 5*tpeak + 50u}
.param tstop={rlarge + width + 5*tpeak}
.param vsmall={4000*electron/cdet}
.param vlarge={44000*electron/cdet}
.csparam tsmall={tsmall}
.csparam rsmall={rsmall}
.csparam tlarge={tlarge}
.csparam rlarge={rlarge}
.csparam rend={rlarge + width}
.csparam tstop={tstop}
.csparam tmax={tpeak/50}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, 4,000 and then 40,000 electrons
vcharge qstep 0 pwl(0 0 {tsmall} 0 {tsmall+20n} {vsmall} {tlarge} {vsmall} {tlarge+20n} {vlarge})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* operating point guess for the charge amplifier
* The csa also solves with amp at vdd and in under va, which left the chain dead for the whole record at tt
* on code 15 after a change elsewhere, so the solver starts from the working point near va.
.nodeset v(in)=1.2 v(xdut.amp)=1.2

* release pulses from the microcontroller through 1 kohm, 10 ns edges
* Any level above out is a hold node's operating point, so release is high from power-up and held starts released.
vrelease release_source 0 pwl(0 {vdd} {width} {vdd} {width+10n} 0 {rsmall} 0 {rsmall+10n} {vdd} {rsmall+width} {vdd} {rsmall+width+10n} 0
+ {rlarge} 0 {rlarge+10n} {vdd} {rlarge+width} {vdd} {rlarge+width+10n} 0)
rrelease release_source release 1k
.include $ROOT/bench/pins.spice

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(out) v(held) v(hit) v(vdd) v(release)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata hold.dat v(out) v(held) v(hit) v(vdd) v(release)
echo "stop = $&tstop" > hold_stop.txt
echo "small $&tsmall $&rsmall" > hold_windows.txt
echo "large $&tlarge $&rlarge" >> hold_windows.txt
echo "release $&rlarge $&rend" >> hold_windows.txt
echo "quiet $&rlarge $&tstop" >> hold_windows.txt
.endc
.end
