hunshape bias_loop: va replica loop gain by a Tian probe between rep_out and rep_in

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

* sensor with leakage, far plate behind the 50 ohm of the charge source
rcharge plate 0 50
csensor plate in {cdet}
ileak 0 in 100p

* blocks, the csa and shaper loops joined, sh loaded by the integrator
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b rep_out rep_in vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator

* wire loads between blocks
cwire_va va vss 50f
cwire_vbn vbn vss 50f
cwire_vbp vbp vdd 50f
cwire_rng_b rng_b vss 30f
cwire_sh sh vss 20f

* Tian probe, voltage run first
vprobe rep_in rep_out dc 0 ac 1
iprobe 0 rep_in dc 0 ac 0

.control
set num_threads=1
save v(rep_out) v(rep_in) vprobe#branch

* voltage injection
ac dec 20 1 1g
let voltage_ratio = -v(rep_out)/v(rep_in)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let current_ratio = i(vprobe)/(1 - i(vprobe))
let voltage_ratio = ac1.voltage_ratio

* loop gain from both injections
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)

* unity crossing
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing_hz

* A slow right-half-plane pole of the opened loop would turn the phase up by 360 degrees,
* so the phase at the crossing is taken modulo 360 degrees.
let pm_deg = 180 + crossing_phase - 360*ceil(crossing_phase/360)
let ugf_mhz = crossing_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
