hunshape model: one transconductor unit's current on the wide and on the narrow taps, on the real bias

.include $ROOT/spice/integrator.spice

.param rng=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* bias lines, va and vb as the integrator gets them
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
cwire_va va vss 50f
cwire_vbn_back vbn_back vss 50f
cwire_vbp_back vbp_back vdd 50f

* The outputs sit on a copy of vb, because vb comes through a 1 Mohm filter and the units' current would move it.
evb output_level 0 vb 0 1

* unit on the wide taps, s1 against va
vwide s1 va 0
xwideatten s1 va wide_wide wide_narrow wide_base vbn_back vdd vss attenuator
xwideunit wide_wide wide_base wide_out vdd vss vbp_back vcn_back vdd vss ota
vwideout wide_out output_level 0

* unit on the narrow taps, s2 against vb
vnarrow s2 vb 0
xnarrowatten s2 vb narrow_wide narrow_narrow narrow_base vbn_back vdd vss attenuator
xnarrowunit narrow_narrow narrow_base narrow_out vdd vss vbp_back vcn_back vdd vss ota
vnarrowout narrow_out output_level 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vwide -0.5 0.5 0.05
let current = -i(vwideout)
wrdata $RUN_wide.dat current

dc vnarrow -0.6 0.6 0.1
let current = -i(vnarrowout)
wrdata $RUN_narrow.dat current
.endc
.end
