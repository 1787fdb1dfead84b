# hunshape

hunshape is a charge-sensitive front end on SKY130 1.8 V devices. It takes up to 40,000 electrons from a 3 pF
sensor with up to 100 pA of leakage and gives a positive semi-Gaussian pulse of 300 mV above a fixed baseline,
which a microcontroller's ADC samples on a 2 pF capacitor. The pin `rng` selects a peaking time of 2 us (low) or
0.5 us (high). Every pole and zero moves together when the range changes, by switching MIM capacitor banks, a
poly resistor section and parallel transconductor units, so both ranges share one signal path.

```
 sensor 3 pF          csa                         shaper               integrator                     buffer
  +100 pA  in  +--[Cf 1+3]--+ fb               +--[Cs]--+ sh_fb     stage 1         stage 2
 ---||-----+---+--[  Mf  ]--+                  +--[Rs]--+         (4+12):(1+3)    (4+12):(3+9)      out
           |   |            |  joined          |        |         ota units       ota units     +--+-- 2 pF
           +--[-A]----------+ amp --[Mpz 8x]---+-[-A]---+ sh -----[attenuators]--[attenuators]--[SF]
                              amp --[Cpz 8(1+3)]+ pz = sh_in        s1 (va)         s2 (vb) + baseline restorer
 iref -> bias: va (unity-gain replica), vgf, vb, quiet csa lines, back-end lines, rng_b     rng -> every switch
```

The chain is CR-RC2. A folded-cascode charge amplifier with one PMOS input device integrates the charge on Cf,
which a weakly inverted transistor Mf discharges. A pole-zero network of Mpz (8 units of Mf) and Cpz = 8 Cf turns
the amplifier's decaying step into a current impulse at the shaper's virtual ground, and the shaper's Rs || Cs
forms the differentiator. Two Gm-C stages on 1.86 pF each make the second-order integrator; every transconductance
is set from `iref` through device ratios and every transconductor sits behind a follower and a poly ratio
divider. A low-threshold source follower drives the sampling capacitor. All biases come from the PTAT current at
`iref`.

## Ports

| pin | direction | description |
|---|---|---|
| `in` | input | sensor; positive charge and 0 to 100 pA of leakage flow in |
| `out` | output | pulse to the ADC, 2 pF sampling load |
| `rng` | input | 1.8 V CMOS level; 0 selects 2 us, 1 selects 0.5 us |
| `iref` | input | PTAT reference current sunk into the IP, 1.0 uA at 27 C |
| `vdd`, `vss` | supply | 1.62 to 1.98 V, ground |

## Results

Every figure comes from the schematic (no layout is extracted yet) and from one run of
`signoff run signoff/hunshape.toml` over the five corners (tt; ss at 1.62 V and 0 or 70 C; ff at 1.98 V and
0 or 70 C) and 20 fixed-seed mismatch samples. The worst case is given with its corner; rows that are not met
are listed with their reasons in `signoff/pending`.

| row | limit | range | tt | worst (corner) | met |
|---|---|---|---|---|---|
| peak amplitude, 40,000 e | 240 to 360 mV | 2 us | 307.9 mV | 250.0 mV (ss_hot) | yes |
| peak amplitude, 40,000 e | 240 to 360 mV | 0.5 us | 296.9 mV | 236.6 mV (ss_hot) | no |
| peaking time | 1500 to 2500 ns | 2 us | 1958 ns | 2491 ns (ss_hot) | yes |
| peaking time | 375 to 625 ns | 0.5 us | 530 ns | 664 ns (ss_hot) | no |
| undershoot, 40,000 e | at most 3 % | 2 us | 0.51 % | 0.82 % (ff_hot) | yes |
| undershoot, 4,000 e | at most 3 % | 2 us | 0.31 % | 0.50 % (ss_hot) | yes |
| undershoot, 40,000 e | at most 3 % | 0.5 us | 0.12 % | 0.26 % (ff_cold) | yes |
| undershoot, 4,000 e | at most 3 % | 0.5 us | 0.20 % | 0.39 % (ss_hot) | yes |
| ENC, 3 pF and 100 pA | at most 300 e (ss_hot) | 2 us | 300 e | 328.4 e (ss_hot) | no |
| ENC, 3 pF and 100 pA | at most 400 e (ss_hot) | 0.5 us | | 385.1 e (ss_hot) | yes |
| ENC, stretch | at most 200 e (tt) | 2 us | 300 e | | no |
| CSA phase margin, 1 to 5 pF | at least 55 deg | both | 88.6 deg | 79.3 deg (ss_cold, 1 pF, 2 us) | yes |
| shaper phase margin | at least 55 deg | both | 107.5 deg | 103.3 deg (ff_cold, 0.5 us) | yes |
| integrator phase margin | at least 55 deg | both | 81.5 deg | 80.9 deg (ff_cold, 0.5 us) | yes |
| va replica phase margin (project row) | at least 55 deg | both | 96.1 deg | 95.4 deg (ss_hot) | yes |
| power, idle | at most 0.72 mW (tt) | 0.5 us | 0.607 mW | | yes |
| undershoot, 20 mismatch samples | at most 3 % | 0.5 us | | 1.18 % | yes |
| output baseline, 20 mismatch samples (project row) | 0.3 to 0.6 V | 0.5 us | 358 mV | 330 to 396 mV | yes |
| peak, 20 mismatch samples (project row) | 240 to 360 mV | 0.5 us | | 274.3 to 326.3 mV | yes |
| baseline spread, stretch | none | 0.5 us | 22.1 mV sigma | | |
| INL, 4,000 to 40,000 e, stretch | at most 1 % | both | 0.15 % | | yes |
| model agreement | at most 5 % | both | | | no model yet |

At tt the 4,000-to-40,000 electron gain ratio is 1.004 (2 us) and 0.993 (0.5 us), V(in) less V(va) is
-0.13 mV, and the supply draws 337 uA on the 0.5 us range. The transconductor unit's error against Gm times
the input (project rows, at most 2 %) is 2.15 % at 135 mV and 2.13 % at 353 mV at tt, and worse at the corners.

![output pulse at tt on both ranges](doc/pulse.png)

The plot is made by `make pulse` from the schematic at tt.

## Use

The main job simulates the chain's pulse at the typical corner on both ranges and plots it to `doc/pulse.png`
(needs gnuplot):

    make pulse

The tests run the measurement code's tcltest suite and then `signoff run` on each configuration in `signoff/`:

    make test

`signoff` is a required tool; it judges every row of the specification over the corners and mismatch
samples and prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending`, the list of what is not met or not built yet, which CI prints.
ngspice, tclsh and the SKY130 kit under `$PDK_ROOT` are needed too.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `bias`, `csa`, `shaper`, `ota`, `attenuator`, `integrator`, `buffer`, and the top cell `hunshape` |
| `bench/` | ngspice testbenches: `pulse`, `enc`, `power`, `linearity`, the loop benches `csa_loop`, `shaper_loop`, `integrator_loop`, `restorer_loop`, `bias_loop`, the power-up bench `startup`, and the block benches `ota_dc`, `gmc_ac`, `shaper_ac` |
| `measure/` | Tcl measurement of peak, baseline, peaking time, undershoot, gain ratio, ENC and linearity from the files the benches write |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suite of the measurement code, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failures met |
