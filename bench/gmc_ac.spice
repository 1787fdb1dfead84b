gmc_ac: time constant and gain of each Gm-C stage
.include $ROOT/spice/attenuator.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/integrator.spice
.param rng=0

* supply and bias lines
vsupply vdd 0 {vdd}
vmeter vdd integrator_vdd 0
vground vss 0 0
bbn 0 vbn i={2u*(temper+273.15)/300.15}
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bcn 0 vcn i={2u*(temper+273.15)/300.15}
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbp vbp 0 i={2u*(temper+273.15)/300.15}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bcp vcp 0 i={2u*(temper+273.15)/300.15}
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vva va 0 {vdd-0.6}
vvb vb 0 0.95

* range
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k
vrangeb range_b_source 0 {(1-rng)*vdd}
rrangeb range_b_source rng_b 1k

* shaper output
vshaper shaper_source va dc 0 ac 1
rshaper shaper_source sh 1k

xintegrator sh va vb s1 s1 s2 s2 restore restore vbn vcn vbp vcp rng rng_b integrator_vdd vss integrator

.control
set num_threads=1

* operating point and offsets
op
let current_ua=i(vmeter)*1e6
let s1_offset_mv=(v(s1)-v(va))*1000
let s2_offset_mv=(v(s2)-v(vb))*1000
let restore_mv=(v(restore)-v(va))*1000
echo "current_ua = $&current_ua"
echo "s1_offset_mv = $&s1_offset_mv"
echo "s2_offset_mv = $&s2_offset_mv"
echo "restore_mv = $&restore_mv"

* each stage's transfer and its corner at -3 dB
* The gain is read at 10 kHz, a decade above the baseline restorer's corner and a decade below the stages' poles.
ac dec 100 1k 100meg
let first=mag(v(s1)/v(shaper_source))
let second=mag(v(s2)/v(s1))
meas ac gain find first at=10k
meas ac gain2 find second at=10k
let corner=gain/sqrt(2)
let corner2=gain2/sqrt(2)
meas ac f3db when first=corner
meas ac f3db2 when second=corner2
let tau_ns=1e9/(2*pi*f3db)
let tau2_ns=1e9/(2*pi*f3db2)
echo "tau_ns = $&tau_ns"
echo "tau2_ns = $&tau2_ns"
.endc
.end
