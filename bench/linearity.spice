hunshape linearity: five charges from 4,000 to 40,000 electrons

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param gap={12*tpeak}
.param t1={2.5*tpeak}
.param t2={t1+gap}
.param t3={t2+gap}
.param t4={t3+gap}
.param t5={t4+gap}
.param tstop={t5+gap}
.param v1={4000*electron/cdet}
.param v2={v1+13000*electron/cdet}
.param v3={v2+22000*electron/cdet}
.param v4={v3+31000*electron/cdet}
.param v5={v4+40000*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/200}

vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* each step adds the next charge once the baseline has settled
vcharge qstep 0 pwl(0 0 {t1} 0 {t1+20n} {v1} {t2} {v1} {t2+20n} {v2} {t3} {v2} {t3+20n} {v3}
+ {t4} {v3} {t4+20n} {v4} {t5} {v4} {t5+20n} {v5})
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
save v(out) v(qstep)
tran 1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(out) v(qstep)
.endc
.end
