hunshape linearity_record: peaks from 1,000 to 80,000 electrons, then 400,000 electrons and a 40,000 electron pulse

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param gap={12*tpeak}
.param settle=4m
.param tfirst={2.5*tpeak}
.param tlast={tfirst+15*gap}
.param tover={tlast+gap+settle}
.param tafter={tover+settle}
.param tstop={tafter+gap}
.param tcoarse=0.5u
.param tpace={tpeak/50}
.csparam tstop={tstop}
.csparam tcoarse={tcoarse}

* charges summed along the record
.param q1=1000
.param q2={q1+2000}
.param q3={q2+5000}
.param q4={q3+10000}
.param q5={q4+15000}
.param q6={q5+20000}
.param q7={q6+30000}
.param q8={q7+40000}
.param q9={q8+45000}
.param q10={q9+50000}
.param q11={q10+55000}
.param q12={q11+60000}
.param q13={q12+65000}
.param q14={q13+70000}
.param q15={q14+75000}
.param q16={q15+80000}
.param q17={q16+400000}
.param q18={q17+40000}
.param volts={electron/cdet}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, one step a gap, then the overload and the check pulse, each after the settling time
vcharge qstep 0 pwl(0 0
+ {tfirst} 0 {tfirst+20n} {q1*volts}
+ {tfirst+gap} {q1*volts} {tfirst+gap+20n} {q2*volts}
+ {tfirst+2*gap} {q2*volts} {tfirst+2*gap+20n} {q3*volts}
+ {tfirst+3*gap} {q3*volts} {tfirst+3*gap+20n} {q4*volts}
+ {tfirst+4*gap} {q4*volts} {tfirst+4*gap+20n} {q5*volts}
+ {tfirst+5*gap} {q5*volts} {tfirst+5*gap+20n} {q6*volts}
+ {tfirst+6*gap} {q6*volts} {tfirst+6*gap+20n} {q7*volts}
+ {tfirst+7*gap} {q7*volts} {tfirst+7*gap+20n} {q8*volts}
+ {tfirst+8*gap} {q8*volts} {tfirst+8*gap+20n} {q9*volts}
+ {tfirst+9*gap} {q9*volts} {tfirst+9*gap+20n} {q10*volts}
+ {tfirst+10*gap} {q10*volts} {tfirst+10*gap+20n} {q11*volts}
+ {tfirst+11*gap} {q11*volts} {tfirst+11*gap+20n} {q12*volts}
+ {tfirst+12*gap} {q12*volts} {tfirst+12*gap+20n} {q13*volts}
+ {tfirst+13*gap} {q13*volts} {tfirst+13*gap+20n} {q14*volts}
+ {tfirst+14*gap} {q14*volts} {tfirst+14*gap+20n} {q15*volts}
+ {tlast} {q15*volts} {tlast+20n} {q16*volts}
+ {tover} {q16*volts} {tover+20n} {q17*volts}
+ {tafter} {q17*volts} {tafter+20n} {q18*volts})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

* The tmax of a transient holds for the whole run, so these sources put a corner every tpeak/50 over the
* sweep, the first 40 peaking times of the overload and the check pulse, which keeps the step near tpeak/200
* there while the milliseconds of settling pass at 0.5 us.
vpace_sweep pace_sweep 0 pulse(0 1 {tfirst-1.1u} {tpace} {tpace} {tpace} {4*tpace} {(tlast-tfirst+gap+1.1u)/(4*tpace)})
rpace_sweep pace_sweep 0 1meg
vpace_over pace_over 0 pulse(0 1 {tover-1.1u} {tpace} {tpace} {tpace} {4*tpace} {(40*tpeak+1.1u)/(4*tpace)})
rpace_over pace_over 0 1meg
vpace_after pace_after 0 pulse(0 1 {tafter-1.1u} {tpace} {tpace} {tpace} {4*tpace} {(gap+1.1u)/(4*tpace)})
rpace_after pace_after 0 1meg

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
save v(out) v(qstep)
tran 1n $&tstop 0 $&tcoarse

set wr_singlescale
set wr_vecnames
wrdata linearity_record.dat v(out) v(qstep)
echo "stop = $&tstop" > linearity_record_stop.txt
.endc
.end
