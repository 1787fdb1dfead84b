hunshape input_offset: an offset forced between in and va against 100 pA of leakage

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

* The offset source sits in series with the replica's input gate, where one unit faces the csa's sixteen and
* so carries most of the mismatch between in and va. va, vgf and every block's reference move with it, as
* they do under a real offset of the replica, while in stays at the csa's own trip point.
voffset rep_in replica dc 0

* thermal voltage for the expected margin
bthermal thermal 0 v={8.617333e-5*(temper+273.15)}

* blocks joined as in hunshape
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica rep_in vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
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

* offsets from four standard deviations below va to sixteen above
save all @m.xbias.xgate_diode1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcsa.xfeedback.msky130_fd_pr__nfet_01v8_lvt[id]
dc voffset -30m 120m 2.5m
let in_va = v(in) - v(va)
let amp_in = v(amp) - v(in)
let amp_va = v(amp) - v(va)

* In weak inversion the share of an offset that amp follows is Mf's reverse current over its forward
* current, so it falls through one half where the reverse current equals the leakage.
let slope = deriv(amp_va)/deriv(in_va)
meas dc margin find in_va when slope=0.5
let margin_mv = 1000*margin
echo "margin_mv = $&margin_mv"

* Isat from one of the four gate diodes, and the margin UT ln(Isat / leakage) that it predicts
let isat_wave = @m.xbias.xgate_diode1.msky130_fd_pr__nfet_01v8_lvt[id]
let feedback_wave = @m.xcsa.xfeedback.msky130_fd_pr__nfet_01v8_lvt[id]
meas dc isat find isat_wave at=0
meas dc feedback_zero find feedback_wave at=0
meas dc thermal_zero find v(thermal) at=0
let isat_pa = 1e12*isat
let feedback_zero_pa = 1e12*feedback_zero
let expected_margin_mv = 1000*thermal_zero*ln(isat/1e-10)
echo "isat_pa = $&isat_pa"
echo "feedback_zero_pa = $&feedback_zero_pa"
echo "expected_margin_mv = $&expected_margin_mv"

* amp against in at zero, at three standard deviations and at the top
meas dc amp_in_zero find amp_in at=0
meas dc amp_in_minus find amp_in when in_va=-22.5m
meas dc amp_in_plus find amp_in when in_va=22.5m
meas dc in_va_top find in_va at=120m
meas dc amp_va_top find amp_va at=120m
let amp_in_zero_mv = 1000*amp_in_zero
let amp_in_minus_mv = 1000*amp_in_minus
let amp_in_plus_mv = 1000*amp_in_plus
let in_va_top_mv = 1000*in_va_top
let amp_va_top_mv = 1000*amp_va_top
echo "amp_in_zero_mv = $&amp_in_zero_mv"
echo "amp_in_minus_mv = $&amp_in_minus_mv"
echo "amp_in_plus_mv = $&amp_in_plus_mv"
echo "in_va_top_mv = $&in_va_top_mv"
echo "amp_va_top_mv = $&amp_va_top_mv"
.endc
.end
