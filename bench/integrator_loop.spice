hunshape integrator_loop: Gm-C stage loop gains by Tian probes between s1 and s1_fb, then s2 and s2_fb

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

* blocks, the csa and shaper loops and the restorer joined
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1_fb s2 s2_fb restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator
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

* Tian probes, each loop joined while the other is opened
vprobe1 s1_fb s1 dc 0 ac 1
iprobe1 0 s1_fb dc 0 ac 0
vprobe2 s2_fb s2 dc 0 ac 0
iprobe2 0 s2_fb dc 0 ac 0

.control
set num_threads=1
save v(s1) v(s1_fb) v(s2) v(s2_fb) vprobe1#branch vprobe2#branch

* stage 1, voltage injection
ac dec 20 1 1g
let voltage_ratio = -v(s1)/v(s1_fb)

* stage 1, current injection
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1 1g
let current_ratio = i(vprobe1)/(1 - i(vprobe1))
let voltage_ratio = ac1.voltage_ratio

* stage 1 loop gain and crossing
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossing1_hz when loop_db=0 fall=1
meas ac crossing1_phase find loop_phase at=crossing1_hz
let pm1_deg = 180 + crossing1_phase - 360*ceil(crossing1_phase/360)
let ugf1_khz = crossing1_hz/1e3

* stage 2, voltage injection
alter @iprobe1[acmag] = 0
alter @vprobe2[acmag] = 1
ac dec 20 1 1g
let voltage_ratio = -v(s2)/v(s2_fb)

* stage 2, current injection
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 1 1g
let current_ratio = i(vprobe2)/(1 - i(vprobe2))
let voltage_ratio = ac3.voltage_ratio

* stage 2 loop gain and crossing
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossing2_hz when loop_db=0 fall=1
meas ac crossing2_phase find loop_phase at=crossing2_hz
let pm2_deg = 180 + crossing2_phase - 360*ceil(crossing2_phase/360)
let ugf2_khz = crossing2_hz/1e3

let pm_deg = min(ac2.pm1_deg, pm2_deg)
echo "pm1_deg = $&ac2.pm1_deg"
echo "ugf1_khz = $&ac2.ugf1_khz"
echo "pm2_deg = $&pm2_deg"
echo "ugf2_khz = $&ugf2_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
