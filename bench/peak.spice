hunshape peak: one 40,000 electron pulse, recorded to the end of its peaking-time window

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tfirst={2.5*tpeak}
.param tstop={tfirst + 1.5*tpeak}
.param vfirst={40000*electron/cdet}
.csparam tstop={tstop}
.csparam tmax={tpeak/200}
.csparam tfirst={tfirst}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, charge as a step behind 50 ohm
vcharge qstep 0 pwl(0 0 {tfirst} 0 {tfirst+20n} {vfirst})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

xdut in out rng iref vdd vss hunshape
vss vss 0 0

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(out) v(qstep) v(in) v(xdut.va)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata peak.dat v(out) v(qstep)
echo "stop = $&tstop" > peak_stop.txt

* input offset just before the charge
let input_offset_wave = v(in) - v(xdut.va)
meas tran input_offset find input_offset_wave at=$&tfirst
let inva_mv = 1000*input_offset
echo "inva_mv = $&inva_mv"
.endc
.end
