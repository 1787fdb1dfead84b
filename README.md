# hunshape

hunshape is a charge-sensitive front end on SKY130 1.8 V devices. It takes up to 40,000 electrons from a 3 pF
sensor with up to 100 pA of leakage and gives a positive semi-Gaussian pulse of 300 mV above a fixed baseline,
which a microcontroller's ADC samples on a 2 pF capacitor. The pin `rng` selects a peaking time of 2 us (low) or
0.5 us (high). Every pole and zero moves together when the range changes, by switching MIM capacitor banks, a
poly resistor section and parallel transconductor units, so both ranges share one signal path.

```
 sensor 3 pF          csa                         shaper               integrator                     buffer
  +100 pA  in  +--[Cf 1+3]--+ fb               +--[Cs]--+ sh_fb     stage 1         stage 2
 ---||-----+---+--[  Mf  ]--+                  +--[Rs]--+         (4+12):(2+6)    (4+12):(3+9)      out
           |   |            |  joined          |        |         ota units       ota units     +--+-- 2 pF
           +--[-A]----------+ amp --[Mpz 8x]---+-[-A]---+ sh -----[attenuators]--[attenuators]--[SF]
                              amp --[Cpz 8(1+3)]+ pz = sh_in        s1 (va)         s2 (vb) + baseline restorer
 iref -> bias: va (unity-gain replica), vgf, vb, quiet csa lines, back-end lines, rng_b     rng -> every switch
```

The chain is CR-RC2. A folded-cascode charge amplifier with one PMOS input device integrates the charge on Cf,
which a weakly inverted transistor Mf discharges. A pole-zero network of Mpz (8 units of Mf) and Cpz = 8 Cf turns
the amplifier's decaying step into a current impulse at the shaper's virtual ground, and the shaper's Rs || Cs
forms the differentiator; its Cs of 0.33 pF gives about 155 mV at 40,000 electrons ahead of the integrator's
noise. Two Gm-C stages, with gains of two and four, make the second-order integrator; every transconductance
is set from `iref` through device ratios and every transconductor sits behind a follower and a poly ratio
divider. A low-threshold source follower drives the sampling capacitor. All biases come from the PTAT current at
`iref`.

Three cells let a microcontroller that sleeps between hits use the chain. `threshold` is a 4-bit DAC on the pins
`thr0` to `thr3` with no logic, whose unit current is a temperature-flat voltage from the kit's PNP (a Banba sum of
Vbe / R1 and Delta Vbe / R2) across poly matched to its load, so that the threshold is (code + 1) x 1,250
electrons times the chain's gain. `discriminator` holds a copy of the output's baseline on 10 pF through a
slew-limited transconductor that never stops tracking, and compares `out` with that copy plus the threshold, with
about 3 mV of hysteresis, to drive `hit`. `peak_hold` charges a 2 pF hold node one way until a sense follower,
a copy of the follower that drives `held` which nothing outside loads, reaches `out`. `release` returns the node
to a floor under a second copy of the baseline that nothing else uses, and once it falls the detector lifts the
node to `out`, so the released level and the peak carry the same offsets and the ADC's sample cannot charge the
node.

## Ports

| pin | direction | description |
|---|---|---|
| `in` | input | sensor; positive charge and 0 to 100 pA of leakage flow in |
| `out` | output | pulse to the ADC, 2 pF sampling load |
| `rng` | input | 1.8 V CMOS level; 0 selects 2 us, 1 selects 0.5 us |
| `thr0` to `thr3` | input | 1.8 V CMOS levels, threshold code = thr0 + 2 thr1 + 4 thr2 + 8 thr3; gates only |
| `hit` | output | 1.8 V CMOS, high while `out` stands above the baseline by more than the threshold; drives 0.5 pF; it can rise while the chain starts, so a system takes no hit as valid in the first 5 ms after the supply ramp |
| `held` | output | the highest level of `out` since the last release, for the ADC's 2 pF; valid from one peaking time after `hit` rises until `release` |
| `release` | input | 1.8 V CMOS, high pulls `held` under the baseline within 1 us, some 80 to 90 mV at tt, deeper at slow and hot corners and shallower at fast and cold ones because the floor follows the poly resistors and the PTAT current, and its fall returns `held` to the baseline; hold it high from power-up until the first read |
| `iref` | input | PTAT reference current sunk into the IP, 1.0 uA at 27 C |
| `vdd`, `vss` | supply | 1.62 to 1.98 V, ground |

## Results

The datasheet, `doc/datasheet.rst`, gives these figures with each code's threshold in electrons at every corner, the
baseline, range-change, count-rate and area figures and the plots.

Every figure in the table comes from the last clean-clone run of `.ci/run`, which runs `make test` (`signoff run
signoff/hunshape.toml`) over the five corners (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and 0 or 70 C) and 20
fixed-seed mismatch samples, with the threshold, discriminator and peak hold in the chain. The chain ran with the
extracted core (`csa`, capacitance only) and every other cell from its schematic; signoff labels these figures
schematic because only the core has a layout. The worst case is given with its corner; rows that are not met are
listed with their reasons in `signoff/pending`.

| row | limit | range | tt | worst (corner) | met |
|---|---|---|---|---|---|
| peak amplitude, 40,000 e | 240 to 360 mV | 2 us | 292.7 mV | 269.4 mV (ss_cold), 302.4 mV (ff_hot) | yes |
| peak amplitude, 40,000 e | 240 to 360 mV | 0.5 us | 289.3 mV | 264.7 mV (ss_cold), 297.3 mV (ff_hot) | yes |
| peaking time | 1500 to 2500 ns | 2 us | 1903 ns | 1632 ns (ff_cold), 2203 ns (ss_hot) | yes |
| peaking time | 375 to 625 ns | 0.5 us | 499 ns | 443 ns (ff_cold), 567 ns (ss_hot) | yes |
| undershoot, 40,000 e | at most 3 % | 2 us | 0.21 % | 0.22 % (ss_hot) | yes |
| undershoot, 4,000 e | at most 3 % | 2 us | 0.26 % | 0.35 % (ff_hot) | yes |
| undershoot, 40,000 e | at most 3 % | 0.5 us | 0.00 % | 0.02 % (ss_cold) | yes |
| undershoot, 4,000 e | at most 3 % | 0.5 us | 0.18 % | 0.25 % (ff_hot) | yes |
| ENC, 3 pF and 100 pA | at most 300 e (ss_hot) | 2 us | | 249.3 e (ss_hot) | yes |
| ENC, 3 pF and 100 pA | at most 400 e (ss_hot) | 0.5 us | | 313.0 e (ss_hot) | yes |
| ENC, stretch | at most 200 e (tt) | 2 us | 234.5 e | | no |
| CSA phase margin, 1 to 5 pF | at least 55 deg | both | 87.9 deg (1 pF, 2 us) | 81.4 deg (ss_cold, 1 pF, 2 us) | yes |
| shaper phase margin | at least 55 deg | both | 106.0 deg (0.5 us) | 101.8 deg (ff_cold, 0.5 us) | yes |
| integrator phase margin | at least 55 deg | both | 82.1 deg (0.5 us) | 80.9 deg (ff_hot, 0.5 us) | yes |
| replica phase margin | at least 55 deg | both | 96.2 deg | 95.4 deg (ss_hot) | yes |
| restorer phase margin | at least 55 deg | both | 89.9 deg | 89.8 deg (ff_hot, 2 us) | yes |
| start-up, peak 5 ms after the supply ramp | 240 to 360 mV | 2 us | 292.7 mV | 268.9 mV (ss_cold), 302.4 mV (ff_hot) | yes |
| power, idle, with the three hit-detection cells | at most 0.72 mW (tt) | 0.5 us | 0.676 mW | | yes |
| undershoot, 20 mismatch samples | at most 3 % | 0.5 us | | 0.86 % | yes |
| output baseline, 20 mismatch samples (project row) | 0.3 to 0.6 V | 0.5 us | | 347 to 436 mV | yes |
| output baseline, 20 mismatch samples at ss_cold and ff_hot (project row) | 0.3 to 0.6 V | both | | 312 mV (ss_cold) to 473 mV (ff_hot) | yes |
| peak, 20 mismatch samples (project row) | 240 to 360 mV | 0.5 us | | 283.1 to 293.5 mV | yes |
| peak, mean and 3 sd of 20 mismatch samples (project rows) | 240 to 360 mV | both | | 252.8 mV (ss_cold, 0.5 us), 313.7 mV (ff_hot, 2 us) | yes |
| peaking time, mean and 3 sd of 20 mismatch samples (project row) | 1500 to 2500 ns | 2 us | | 1634 ns (ff_hot), 2248 ns (ss_cold) | yes |
| peaking time, mean and 3 sd of 20 mismatch samples (project row) | 375 to 625 ns | 0.5 us | | 439 ns (ff_hot), 581 ns (ss_cold) | yes |
| baseline spread, stretch | none | 0.5 us | 23.3 mV sigma | | |
| INL, 4,000 to 40,000 e, stretch | at most 1 % | both | 0.07 % | | yes |
| transconductor unit error at 135 mV (project row) | at most 2 % | | 1.32 % | 2.55 % (ss_cold) | no |
| transconductor unit error at 353 mV (project row) | at most 2 % | | 0.83 % | 1.54 % (ss_cold) | yes |
| model agreement | at most 5 % | 2 us | 0.51 % | 1.41 % (ss_hot) | yes |
| model agreement | at most 5 % | 0.5 us | 0.20 % | 2.32 % (ss_hot) | yes |
| model's own peak (project rows) | 240 to 360 mV | both | 291.3 mV, 290.3 mV | 268.8 mV (ss_cold), 301.7 mV (ff_hot) | yes |

### Hit detection and peak hold

These project rows come from the last clean-clone run of `.ci/run`, on the schematic with the extracted core,
at every corner unless a row says otherwise.

| row | limit | result |
|---|---|---|
| a hit of twice the code's nominal threshold fires `hit` once, codes 0, 7 and 15, both ranges | every case | met |
| a hit of half the code's nominal threshold never fires `hit` | every case | met |
| threshold step between adjacent codes, 20 samples at tt | above 0 | 8.23 mV least |
| threshold step between adjacent codes, every corner | above 0 | 9.04 mV least (ff_hot) |
| charge that fires `hit`, codes 0, 7 and 15, both ranges (`make firing`, datasheet goal) | within 15 % of nominal | 95 to 109 % |
| the same, code 15, 20 samples at tt, 0.5 us, mean less 3 sd (`make firing`) | 85 % of nominal at least | 82.6 %, and code 0 holds `hit` high on 5 samples; pending |
| charge to `hit` rising, code 0, 4,000 and 40,000 e | | 255 to 790 ns and 155 to 340 ns |
| five 40,000 electron hits at 31 kHz, code 3, 2 us range, each fires once | every hit | met |
| held less its released level against `out`, 4,000 e | within 2 % of the 40,000 e peak | 0.38 % (ff_hot, 2 us) |
| held less its released level against `out`, 40,000 e | within 2 % | 0.48 % (ss_hot, 0.5 us) |
| droop of `held` over 50 us | at most 1 % | 0.015 % (ff_hot, 2 us) |
| release, `held` within 1 % of its floor | at most 1 us | 746 ns (ss_cold, 0.5 us) |
| release quiet, codes 0 and 15: `hit` stays low, `out` moves | no edge, at most 1 % | met, 0.25 % (ff_cold) |
| baseline holder, 5 ms after the supply ramp and 3 ms after each `rng` toggle: `hit` low and code 0 fires on twice its threshold | every case | met |
| model's held top against the transistors' | at most 5 % | 2.28 % (ff_hot, 0.5 us) |
| model's rise of `hit` against the transistors' | within 50 ns | 21.1 ns (ss_hot, 2 us) |

The lowest code that the output noise crosses less than once a second, by Rice's formula on `.noise` of the chain
from 1 Hz and the nominal threshold, is code 1 on both ranges at tt and ss_hot. Code 0 lies 5.3 standard
deviations up at tt on the 2 us range and is crossed about once a second. Under mismatch the comparator's and
holder's offsets spread the threshold far more than noise does, and the datasheet advises code 2 or above without a
trim. The planted DAC fault (two bit weights
exchanged) is caught by the monotonic row. `make timing` draws a read: `hit` rises, `held` is sampled, `release`
is pulsed.

![a hit read through held](doc/timing.png)

### Margin under mismatch

The windows of the peak and the peaking time hold at the mean and three standard deviations of 20 fixed-seed
mismatch samples at ss_cold and ff_hot, where their extremes fall, on both ranges. These are the project rows of
the same run, on the short `peak` bench (one 40,000 electron pulse to the end of its peaking-time window) with the
extracted core.

| figure | range | corner | mean | sd | mean - 3 sd | mean + 3 sd | limit |
|---|---|---|---|---|---|---|---|
| peak amplitude (mV) | 2 us | ss_cold | 268.2 | 4.68 | 254.1 | 282.2 | 240 to 360 |
| peak amplitude (mV) | 2 us | ff_hot | 301.3 | 4.15 | 288.8 | 313.7 | 240 to 360 |
| peak amplitude (mV) | 0.5 us | ss_cold | 263.1 | 3.44 | 252.8 | 273.4 | 240 to 360 |
| peak amplitude (mV) | 0.5 us | ff_hot | 296.1 | 3.24 | 286.4 | 305.9 | 240 to 360 |
| peaking time (ns) | 2 us | ss_cold | 2197 | 17.1 | 2146 | 2248 | 1500 to 2500 |
| peaking time (ns) | 2 us | ff_hot | 1666 | 10.7 | 1634 | 1698 | 1500 to 2500 |
| peaking time (ns) | 0.5 us | ss_cold | 564.5 | 5.59 | 547.8 | 581.2 | 375 to 625 |
| peaking time (ns) | 0.5 us | ff_hot | 449.2 | 3.52 | 438.6 | 459.7 | 375 to 625 |

Every sample's baseline lies between 312 and 473 mV at those corners. At the crossings where the peaking time's
extremes fall, `make crossings_mismatch` (schematic) gives 1578 to 2329 ns on the 2 us range, 422.5 to 584.2 ns on
the 0.5 us range and 265.3 to 315.8 mV of peak at three standard deviations. The design review gives the
mismatch budget that led there.

The same run's `signoff run signoff/csa.toml` ends SIGNOFF PASS: DRC and LVS of the drawn core are clean, its
extracted loop keeps at least 81.4 degrees of phase margin with a 1 pF sensor, and the planted layout fault is
caught by LVS. `signoff run signoff/hunshape.toml` ends SIGNOFF OPEN, the planted range-switch fault is caught
by the 0.5 us peaking-time row, and the planted stage-2 load-unit fault by the model's 2 us peak row.

On the model, `make count_rate` finds the chain recovering from Poisson trains of hits up to 250 kHz on the
2 us range and 1,600 kHz on the 0.5 us range at tt, and `hit` counting 81.8 % of the hits at 31 kHz on the 2 us
range and 86.0 % at 100 kHz on the 0.5 us range. The datasheet gives the baseline shift and pile-up figures.

![output pulse at tt on both ranges](doc/pulse.png)

The plot is made by `make pulse` at tt, with the extracted core.

## Layout

The core, the `csa` subcircuit, is drawn by `layout/csa.tcl` in Magic from the kit's device generators, and
`make layout` writes it to `build/layout/csa.gds`. Mf sits in the middle of a 3 x 3 array of W=8 L=1 units with
the eight Mpz units around it and shorted dummies at both ends of each row. The Cf bank (1 fixed and 3
switched units) and the Cpz bank (8 fixed and 24 switched) share one 6 x 6 array of 6.92 um MIM units, with
Cf's four units in the middle and the fixed Cpz units around them, so that each bank is centred on the array.
The other devices are multi-finger devices of the schematic's unit width and length. Every net meets on a
vertical metal 3 trunk at the left edge, where `in` runs between the `vss` and `vdd` trunks.

`signoff run signoff/csa.toml` checks DRC, LVS and extraction and the loop's phase margin with a 1 pF sensor
on the extracted core, and `signoff/hunshape.toml` simulates the extracted core in every chain bench.

| figure | value |
|---|---|
| area | 22,292 um2 |
| extracted wiring capacitance | 1,371 fF |
| phase margin, 1 pF sensor, worst | 81.4 deg (ss_cold, 2 us) |

Area and wiring capacitance are the figures of `signoff run signoff/csa.toml` in the run above. The extracted
core lowered the peak at tt on the 0.5 us range by about 2.4 % and delayed it by about 7 ns against the
schematic, in a comparison made on the previous sizes of the shaper and integrator.

![layout of the core](doc/csa_layout.png)

The picture is made by `make picture` with KLayout's Python module (`$PYTHON_EXE`).

## Use

The main job simulates the chain's pulse at the typical corner on both ranges, with the extracted core, and plots
it to `doc/pulse.png`. It installs gnuplot from the distribution when the machine lacks it:

    make pulse

The tests run the measurement code's tcltest suite and then `signoff run` on each configuration in `signoff/`:

    make test

`signoff` is a required tool; it judges every row of the specification over the corners and mismatch
samples and prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending`, the list of what is not met or not built yet, which CI prints.
ngspice, tclsh, Magic, netgen and the SKY130 kit under `$PDK_ROOT` are needed too. One run of `.ci/run` on a clean
clone took 32.9 minutes of wall time on 8 cores and 195 minutes of CPU time (user and system, as `time`
gave them), so a 2-core machine needs about 100 minutes.

Runs too long for CI have their own configurations under `runs/` and are recorded in `doc/records.rst`:

    make crossings
    make crossings_mismatch
    make sink_current
    make input_offset
    make range_change
    make linearity_record
    make noise_record
    make count_rate
    make kickback
    make hold_mismatch
    make sampling
    make firing

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `bias`, `csa`, `shaper`, `ota`, `attenuator`, `integrator`, `buffer`, `threshold`, `discriminator`, `peak_hold`, and the top cell `hunshape` |
| `bench/` | ngspice testbenches: `pulse`, `peak` (one pulse to the end of its peaking-time window, for the mismatch rows), `enc`, `power`, `startup`, `linearity`, the loop benches `csa_loop`, `shaper_loop`, `integrator_loop`, `bias_loop`, `restorer_loop`, the hit-detection benches `threshold`, `threshold_dc`, `train`, `hold` and `toggle` with the pin loads they share in `pins`, the block benches `ota_dc`, `gmc_ac`, `shaper_ac`, and `sink_current`, `input_offset`, `range_change` and `linearity_record` for the long runs, and under `bench/model/` the block runs that fit the model, its pulse bench and its pulse-train bench |
| `measure/` | Tcl measurement of peak, baseline, peaking time, undershoot, gain ratio, ENC, linearity, recovery, noise spectra, the poly resistors' noise shares and the noise's crossing rate, the edges of `hit` and the figures of `held`, from the files the benches write, the model's fit and the pulse-train figures |
| `model/` | the Verilog-A model, compiled by `make model`, described in `doc/model.rst` |
| `layout/` | the Magic script of the core, the script of its picture and the device-area sum (`make area`) |
| `signoff/` | the configurations of the chain and of the drawn core, the locked limits and the pending list |
| `runs/` | the configurations of the long runs outside CI |
| `tests/` | tcltest suite of the measurement code, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures met, the records of the long runs, the datasheet, the model's page, the pulse, corner, noise, pile-up and read-timing plots with their gnuplot scripts, and the layout picture |
