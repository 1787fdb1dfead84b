hunshape ota_dc: one stage-2 input unit and one stage-2 load unit, current against Gm times input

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

* input unit of the second stage, s1 against va on the wide taps
vinput s1 va 0
xinputatten s1 va input_wide input_narrow input_base vbn_back vdd vss attenuator
xinputunit input_wide input_base input_out vdd vss vbp_back vcn_back vdd vss ota
vinputout input_out output_level 0

* load unit of the second stage, s2 against vb on the narrow taps
vload s2 vb 0
xloadatten s2 vb load_wide load_narrow load_base vbn_back vdd vss attenuator
xloadunit load_narrow load_base load_out vdd vss vbp_back vcn_back vdd vss ota
vloadout load_out output_level 0

.control
set num_threads=1

* input unit
dc vinput -0.2 0.2 0.005
let current = -i(vinputout)
let slope = deriv(current)
meas dc gm_input find slope at=0
meas dc zero_input find current at=0
let error = (gm_input*v(s1,va) - (current - zero_input))/(gm_input*v(s1,va) + 1e-18)*100
meas dc error_plus find error at=0.135
meas dc error_minus find error at=-0.135
let gm_us = gm_input*1e6
let error_135_pct = max(abs(error_plus), abs(error_minus))
echo "gm_us = $&gm_us"
echo "error_135_pct = $&error_135_pct"

* load unit
dc vload -0.05 0.4 0.005
let current = -i(vloadout)
let slope = deriv(current)
meas dc gm_load find slope at=0
meas dc zero_load find current at=0
let error = (gm_load*v(s2,vb) - (current - zero_load))/(gm_load*v(s2,vb) + 1e-18)*100
meas dc error_load find error at=0.353
let gm_narrow_us = gm_load*1e6
let error_353_pct = abs(error_load)
echo "gm_narrow_us = $&gm_narrow_us"
echo "error_353_pct = $&error_353_pct"

* levels at rest
let va_v = v(va)[0]
let vb_v = v(vb)[0]
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
.endc
.end
