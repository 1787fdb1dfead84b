hunshape restorer_loop: baseline restorer loop gain by a Tian probe between restore and restore_fb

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

* blocks, the csa, shaper and Gm-C stage loops joined
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore_fb vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator
xbuffer s2 out vbn_back vdd vss buffer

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

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Tian probe, voltage run first
vprobe restore_fb restore dc 0 ac 1
iprobe 0 restore_fb dc 0 ac 0

.control
set num_threads=1
save v(restore) v(restore_fb) vprobe#branch

* The loop crosses near 200 Hz, so the sweep starts five decades below it.
* voltage injection
ac dec 20 1m 100meg
let voltage_ratio = -v(restore)/v(restore_fb)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 100meg
let current_ratio = i(vprobe)/(1 - i(vprobe))
let voltage_ratio = ac1.voltage_ratio

* loop gain from both injections
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)

* unity crossing
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing_hz
let pm_deg = 180 + crossing_phase - 360*ceil(crossing_phase/360)
let ugf_hz = crossing_hz
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
