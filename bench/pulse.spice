hunshape pulse: 40,000 then 4,000 electrons through a 3 pF sensor

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tfirst={2.5*tpeak}
.param tsecond={tfirst + 32*tpeak}
.param tstop={tsecond + 30*tpeak}
.param vfirst={40000*electron/cdet}
.param vsecond={44000*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/100}
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, charge as a step behind 50 ohm
vcharge qstep 0 pwl(0 0 {tfirst} 0 {tfirst+20n} {vfirst} {tsecond} {vfirst} {tsecond+20n} {vsecond})
rcharge qstep plate 50
csensor plate in {cdet}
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
save v(vdd) v(out) v(qstep) v(in) v(xdut.va) v(xdut.amp) v(xdut.sh) v(xdut.s1) v(xdut.s2)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(out) v(qstep)
echo "stop = $&tstop" > pulse_stop.txt

* levels just before the first charge
let input_offset_wave = v(in) - v(xdut.va)
meas tran input_offset find input_offset_wave at=$&tfirst
meas tran amp_rest find v(xdut.amp) at=$&tfirst
meas tran s2_peak max v(xdut.s2)
let inva_mv = 1000*input_offset
let s2_headroom_mv = 1000*(v(vdd)[0] - s2_peak)
let amp_drop_mv = 1000*(v(in)[0] - amp_rest)
echo "inva_mv = $&inva_mv"
echo "s2_headroom_mv = $&s2_headroom_mv"
echo "amp_below_in_mv = $&amp_drop_mv"

* each stage's excursion for both charges
* amp and s1 fall and sh and s2 rise. Each measure has its own name, because a failed measure keeps an old value.
foreach node amp sh s1 s2
  meas tran rest_first_$node find v(xdut.$node) at=$&tfirst
  meas tran rest_second_$node find v(xdut.$node) at=$&tsecond
  meas tran high_first_$node max v(xdut.$node) from=$&tfirst to=$&tsecond
  meas tran low_first_$node min v(xdut.$node) from=$&tfirst to=$&tsecond
  meas tran high_second_$node max v(xdut.$node) from=$&tsecond to=$&tstop
  meas tran low_second_$node min v(xdut.$node) from=$&tsecond to=$&tstop
  let swing_first = max(high_first_$node - rest_first_$node, rest_first_$node - low_first_$node)
  let swing_second = max(high_second_$node - rest_second_$node, rest_second_$node - low_second_$node)
  let swing_mv = 1000*swing_first
  let stage_ratio = 10*swing_second/swing_first
  echo {$node}_40k_mv = $&swing_mv
  echo {$node}_ratio = $&stage_ratio
end
.endc
.end
