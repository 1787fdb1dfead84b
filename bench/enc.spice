hunshape enc: gain per electron from a transient, then output noise from 1 Hz

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tfirst={2.5*tpeak}
.param tstop={tfirst + 23*tpeak}
.param vfirst={4000*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/200}

vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage; the step source is also the noise input
vcharge qstep 0 dc 0 ac 1 pwl(0 0 {tfirst} 0 {tfirst+20n} {vfirst})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

* shot noise of the leakage
* A DC-blocked resistor of 2kT/qI makes 2qI of current noise. Its value follows kT through tc1 = 1/300.15,
* since an expression with temper would make it a silent behavioural resistor.
rshot in shot_block 517.4meg tc1=3.3317e-3
cshot shot_block 0 1u

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* release pin low through 1 kohm
vrelease release_source 0 0
rrelease release_source release 1k
.include $ROOT/bench/pins.spice
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1

* noise first, since a save list would also strip the noise vectors
noise v(out) vcharge dec 20 1 100meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata enc_noise.dat onoise_spectrum
setplot noise2
print all > enc_parts.txt

save v(out) v(qstep)
tran 1n $&tstop 0 $&tmax
wrdata enc_pulse.dat v(out) v(qstep)
.endc
.end
