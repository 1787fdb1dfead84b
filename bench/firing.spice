hunshape firing: the charge at which hit fires, on a ladder of single hits from 0.80 to 1.20 times the code's nominal threshold

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

* KLU cuts each rung's operating point and transient by more than a quarter.
.options klu

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param tedge={2.5*tpeak}
.param tstop={tedge + 5*tpeak}
.param charge=0
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam tmax={tpeak/50}
.csparam nominal={(code + 1)*1250}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, one hit of the ladder
vcharge qstep 0 pwl(0 0 {tedge} 0 {tedge+20n} {charge*electron/cdet})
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
set wr_singlescale
set wr_vecnames
save v(out) v(hit) v(vdd) v(xdut.reference) v(xdut.baseline)
echo "stop = $&tstop" > firing_stop.txt
echo "hit $&tedge $&tstop" > firing_windows.txt
echo "nominal = $&nominal" > firing_ladder.txt

* Each rung starts again from the operating point. After a hit the baseline holder takes some 500 us to return,
* and a ladder of hits 10 peaking times apart in one transient raised the threshold by 3 % before it fired.

* coarse ladder, 8 % of nominal apart from 80 to 120 %, and on up to 200 % until hit fires
set quiet = 0
set fired = 0
set percent = 80
while $percent <= 200
  let level = nominal*$percent/100
  alterparam charge = $&level
  echo "rung$percent $&level" >> firing_ladder.txt
  reset
  tran 1n $&tstop 0 $&tmax
  wrdata firing_rung{$percent}.dat v(hit) v(vdd) v(out) v(xdut.reference) v(xdut.baseline)
  let top = vecmax(v(hit))/vecmax(v(vdd))
  if $fired = 0
    if top > 0.5
      set fired = $percent
    else
      set quiet = $percent
    end
  end
  if $percent >= 120
    if $fired > 0
      break
    end
  end
  let next = $percent + 8
  set percent = "$&next"
end

* below 80 % in the same steps, down to 40 %, while the lowest rung fires
set percent = $fired
while $quiet = 0
  let next = $percent - 8
  set percent = "$&next"
  if $percent < 40
    break
  end
  let level = nominal*$percent/100
  alterparam charge = $&level
  echo "rung$percent $&level" >> firing_ladder.txt
  reset
  tran 1n $&tstop 0 $&tmax
  wrdata firing_rung{$percent}.dat v(hit) v(vdd) v(out) v(xdut.reference) v(xdut.baseline)
  let top = vecmax(v(hit))/vecmax(v(vdd))
  if top < 0.5
    set quiet = $percent
  end
end

* fine ladder, 2 % apart, between the last quiet and the first fired coarse rung
if $quiet > 0
  if $fired > 0
    foreach offset 2 4 6
      let fine = $quiet + $offset
      set percent = "$&fine"
      let level = nominal*$percent/100
      alterparam charge = $&level
      echo "rung$percent $&level" >> firing_ladder.txt
      reset
      tran 1n $&tstop 0 $&tmax
      wrdata firing_rung{$percent}.dat v(hit) v(vdd) v(out) v(xdut.reference) v(xdut.baseline)
    end
  end
end
.endc
.end
