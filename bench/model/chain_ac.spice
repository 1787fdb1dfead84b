hunshape model: small-signal response of every stage of the chain to a current into in

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, the drive behind 50 ohm, its current measured at in
vcharge qstep 0 dc 0 ac 1
rcharge qstep plate 50
csensor plate sense {cdet}
vsense sense in 0
ileak 0 in 100p

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* release pin low through 1 kohm
vrelease release_source 0 0
rrelease release_source release 1k
.include $ROOT/bench/pins.spice

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(in) v(out) v(xdut.va) v(xdut.vb) v(xdut.amp) v(xdut.sh) v(xdut.s1) v(xdut.s2) i(vsense) i(vdd)

* levels at rest
op
echo "va = $&v(xdut.va)" > $RUN_levels.txt
echo "vb = $&v(xdut.vb)" >> $RUN_levels.txt
echo "s2 = $&v(xdut.s2)" >> $RUN_levels.txt
echo "out = $&v(out)" >> $RUN_levels.txt
let supply = -i(vdd)
echo "supply = $&supply" >> $RUN_levels.txt

* every stage against the input current
ac dec 10 10 10meg
let input_re = real(i(vsense))
let input_im = imag(i(vsense))
let in_re = real(v(in))
let in_im = imag(v(in))
let amp_re = real(v(xdut.amp))
let amp_im = imag(v(xdut.amp))
let sh_re = real(v(xdut.sh))
let sh_im = imag(v(xdut.sh))
let s1_re = real(v(xdut.s1))
let s1_im = imag(v(xdut.s1))
let s2_re = real(v(xdut.s2))
let s2_im = imag(v(xdut.s2))
let out_re = real(v(out))
let out_im = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata $RUN.dat input_re input_im in_re in_im amp_re amp_im sh_re sh_im s1_re s1_im s2_re s2_im out_re out_im
.endc
.end
