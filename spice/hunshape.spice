.subckt hunshape in out rng iref vdd vss

xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator
xbuffer s2 out vbn_back vdd vss buffer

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
.ends hunshape
