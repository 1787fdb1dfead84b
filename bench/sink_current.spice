hunshape sink_current: the csa's folded sink current moved by 10 % either way through an offset on its vbn line

.include $ROOT/spice/integrator.spice

.param rng=0
.param cdet=3p

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage
rcharge plate 0 50
csensor plate in {cdet}
ileak 0 in 100p

* The csa's vbn line passes an offset source and its ground a meter, so only the csa's sink moves and the
* meter reads the sink alone, since every other current of the csa leaves it through vdd or a signal pin.
voffset csa_vbn vbn dc 0
vmeter csa_vss vss dc 0

* blocks joined as in hunshape
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf csa_vbn vcn vbp vcp rng rng_b vdd csa_vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator
xbuffer s2 out vbn_back vdd vss buffer
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* wire loads between blocks
cwire_va va vss 50f
cwire_vbn vbn vss 50f
cwire_vbp vbp vdd 50f
cwire_vbn_back vbn_back vss 50f
cwire_vbp_back vbp_back vdd 50f
cwire_rng rng vss 30f
cwire_rng_b rng_b vss 30f
cwire_sh sh vss 20f
cwire_s2 s2 vss 20f

.control
set num_threads=1

* offsets that move the sink by 10 % either way
dc voffset -20m 20m 0.5m
meas dc sink_zero find i(vmeter) at=0
let sink_ratio = i(vmeter)/sink_zero
meas dc offset_minus when sink_ratio=0.9
meas dc offset_plus when sink_ratio=1.1
let amp_in = v(amp) - v(in)
let in_va = v(in) - v(va)
meas dc amp_in_zero find amp_in at=0
meas dc in_va_zero find in_va at=0
let sink_ua = 1e6*abs(sink_zero)
let amp_in_zero_mv = 1000*amp_in_zero
let in_va_zero_mv = 1000*in_va_zero
let offset_minus_mv = 1000*offset_minus
let offset_plus_mv = 1000*offset_plus
echo "sink_ua = $&sink_ua"
echo "amp_in_zero_mv = $&amp_in_zero_mv"
echo "in_va_zero_mv = $&in_va_zero_mv"
echo "offset_minus_mv = $&offset_minus_mv"
echo "offset_plus_mv = $&offset_plus_mv"
set minus_volts = $&offset_minus
set plus_volts = $&offset_plus

* operating point at each offset
alter @voffset[dc] = $minus_volts
op
let sink_minus_pct = 100*(i(vmeter)/dc1.sink_zero - 1)
let amp_in_minus_mv = 1000*(v(amp) - v(in))
let in_va_minus_mv = 1000*(v(in) - v(va))
echo "sink_minus_pct = $&sink_minus_pct"
echo "amp_in_minus_mv = $&amp_in_minus_mv"
echo "in_va_minus_mv = $&in_va_minus_mv"

alter @voffset[dc] = $plus_volts
op
let sink_plus_pct = 100*(i(vmeter)/dc1.sink_zero - 1)
let amp_in_plus_mv = 1000*(v(amp) - v(in))
let in_va_plus_mv = 1000*(v(in) - v(va))
echo "sink_plus_pct = $&sink_plus_pct"
echo "amp_in_plus_mv = $&amp_in_plus_mv"
echo "in_va_plus_mv = $&in_va_plus_mv"

let minus_size = abs(op1.amp_in_minus_mv)
let plus_size = abs(amp_in_plus_mv)
let amp_in_worst_mv = 0.5*(minus_size + plus_size + abs(minus_size - plus_size))
echo "amp_in_worst_mv = $&amp_in_worst_mv"
.endc
.end
