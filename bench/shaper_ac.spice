hunshape shaper_ac: shaper Rs Cs from the transimpedance of a current into sh_in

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

* blocks, both loops joined, sh loaded by the integrator
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias
xcsa in amp amp pz va vgf vbn vcn vbp vcp rng rng_b vdd vss csa
xshaper pz sh sh va vbn vcn vbp vcp rng rng_b vdd vss shaper
xintegrator sh va vb s1 s1 s2 s2 restore restore vbn_back vcn_back vbp_back vcp rng rng_b vdd vss integrator

* wire loads between blocks
cwire_va va vss 50f
cwire_vbn vbn vss 50f
cwire_vbp vbp vdd 50f
cwire_rng_b rng_b vss 30f
cwire_sh sh vss 20f

* test current into the virtual ground
itest 0 pz dc 0 ac 1

.control
set num_threads=1
save v(sh)
ac dec 50 100 100meg
let transimpedance = mag(v(sh))
meas ac resistance_ohm find transimpedance at=1k
let corner_level = resistance_ohm/sqrt(2)
meas ac corner_hz when transimpedance=corner_level fall=1
let rs_cs_ns = 1e9/(2*pi*corner_hz)
let rs_kohm = resistance_ohm/1e3
echo "rs_cs_ns = $&rs_cs_ns"
echo "rs_kohm = $&rs_kohm"
.endc
.end
