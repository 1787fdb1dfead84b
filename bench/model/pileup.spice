hunshape model: the Verilog-A model under a seeded Poisson train of hits with sensor leakage

.param rng=0
.param code=0
.param cdet=3p
.csparam tstop=$STOP
.csparam tmax=$STEP

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, each hit a triangle of current into in
rcharge plate 0 50
csensor plate in {cdet}
ileak 0 in 100p
ihits 0 in pwl(
$HITS
+ )

.model fitted hunshape
ndut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss fitted $PARAMETERS
vss vss 0 0

* release pin low through 1 kohm
vrelease release_source 0 0
rrelease release_source release 1k
.include $ROOT/bench/pins.spice

* sampling capacitor of the ADC, 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Gear integration, which damps the step-to-step ringing that trapezoidal steps can show at the 20 ns edges.
.options method=gear

.control
set num_threads=1
save v(out) v(ndut#feedback) v(hit) v(vdd)
tran 1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata $RUN.dat v(out) v(ndut#feedback) v(hit) v(vdd)
echo "stop = $&tstop" > $RUN_stop.txt
.endc
.end
