hunshape model: the follower's output against its input, on the real bias, down to its floor

.param rng=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* bias lines
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
cwire_vbn_back vbn_back vss 50f

* follower, its input swept from the supply's foot to 1.6 V
vinput s2 vss 0
xbuffer s2 out vbn_back vdd vss buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vinput 0 1.6 0.01
let output = v(out)
wrdata $RUN.dat output
.endc
.end
