hunshape threshold_dc: threshold height above the baseline for each code, step and supply current

.param rng=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* bias as the chain gets it
xbias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b replica replica vdd vss bias

* baseline copy through 1 kohm
vbaseline baseline_source 0 0.4
rbaseline baseline_source baseline 1k

* code pins through 1 kohm
vthr0 thr0_source 0 0
rthr0 thr0_source thr0 1k
vthr1 thr1_source 0 0
rthr1 thr1_source thr1 1k
vthr2 thr2_source 0 0
rthr2 thr2_source thr2 1k
vthr3 thr3_source 0 0
rthr3 thr3_source thr3 1k

* the cell's own supply feed
vsupply vdd threshold_vdd 0
xdut baseline ref thr0 thr1 thr2 thr3 iref threshold_vdd vss threshold

* comparator gate on ref
cgate ref vss 20f

.control
set num_threads=1
save v(ref) v(baseline) v(vdd) i(vsupply)

* pin level
op
let supply = v(vdd)
set supply = "$&supply"
set step_min = 1e9

* each code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter vthr0 dc = $&level0
  alter vthr1 dc = $&level1
  alter vthr2 dc = $&level2
  alter vthr3 dc = $&level3
  op
  let height = 1000*(v(ref) - v(baseline))
  echo "threshold_{$code}_mv = $&height"
  if $code > 0
    let step = height - $previous
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&height"
  let current = 1e6*i(vsupply)
  set supply_current = "$&current"
end

echo "step_min_mv = $step_min"
echo "supply_ua = $supply_current"
.endc
.end
