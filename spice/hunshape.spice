.subckt hunshape in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss

xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator
xbuffer s2 out vbn_back vdd vss buffer

* hit detection and peak hold
xthreshold baseline reference thr0 thr1 thr2 thr3 iref vdd vss threshold
xdiscriminator out reference baseline baseline_copy hit iref vdd vss discriminator
xpeak_hold out baseline_copy release held iref vdd vss peak_hold

* wire loads of the long lines between blocks
cwire_va va vss 50f
cwire_vbn vbn vss 50f
cwire_vbp vbp vdd 50f
cwire_vbn_back vbn_back vss 50f
cwire_vbp_back vbp_back vdd 50f
cwire_rng rng vss 30f
cwire_rng_b rng_b vss 30f
cwire_sh sh vss 20f
cwire_s2 s2 vss 20f
cwire_out out vss 30f
cwire_baseline baseline vss 10f
cwire_baseline_copy baseline_copy vss 10f

* The hit and release lines are routed away from in, so each couples to it through 5 fF/1000.
* An edge through 50 aF would carry some 560 electrons into in, 4 mV at out, which is more than release may move out.
ccouple_hit hit in 5a
ccouple_release release in 5a
.ends hunshape
