hunshape model: the feedback transistor's current against its drain-source voltage, on the real bias

.include $ROOT/spice/integrator.spice

.param rng=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor leakage, swept
rcharge plate 0 50
csensor plate in 3p
ileak 0 in 0

* blocks, both loops joined, sh loaded by the integrator
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator

* wire loads between blocks
cwire_va va vss 50f
cwire_vbn vbn vss 50f
cwire_vbp vbp vdd 50f
cwire_rng_b rng_b vss 30f
cwire_sh sh vss 20f

.control
set num_threads=1
save v(in) v(amp)
dc ileak 0 280p 40p
let voltage = v(in) - v(amp)
set wr_singlescale
set wr_vecnames
wrdata $RUN.dat voltage
.endc
.end
