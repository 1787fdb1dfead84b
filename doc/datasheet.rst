hunshape datasheet
==================

Charge-sensitive front end on SKY130 1.8 V devices, with a pin-selected peaking time of 2 us or 0.5 us.

Design
------

hunshape turns up to 40,000 electrons from a 3 pF sensor with up to 100 pA of leakage into a positive
semi-Gaussian pulse of 300 mV above a fixed baseline, for a microcontroller's ADC that samples it on a 2 pF
capacitor. The chain is CR-RC2 and has five blocks.

::

   sensor          csa                 shaper            integrator                        buffer
   3 pF    in  +--[Cf 1+3]--+       +--[Cs]--+       stage 1          stage 2
   ---||---+---+--[  Mf  ]--+       +--[Rs]--+       (4+12):(2+6)     (4+12):(3+9)        out
           |   |            |       |        |       ota units        ota units      +---+---- ADC, 2 pF
           +--[-A]----------+ amp --+-[-A]---+ sh --[attenuators]---[attenuators]---[SF]
                      Mpz 8x, Cpz 8(1+3)              s1 (va)          s2 (vb), baseline restorer
   iref -> bias: va, vgf, vb, csa lines, back-end lines, rng_b              rng -> every switch

* ``csa``: a folded-cascode charge amplifier with one PMOS input device integrates the charge on Cf, and a
  weakly inverted transistor Mf discharges it. Mf conducts as a diode, so its current rises exponentially as
  ``amp`` falls and saturates at Isat only as ``amp`` rises. Mpz, eight units of Mf,
  and Cpz, eight units of Cf, cancel the decay's pole at the shaper's virtual ground. This block is drawn.
* ``shaper``: a single-stage amplifier with Rs || Cs in its feedback forms the CR differentiator. Cs is
  0.33 pF, so 40,000 electrons give about 155 mV ahead of the integrator.
* ``integrator``: two Gm-C stages with gains of two and four. Each transconductance is a count of identical
  ``ota`` units behind a source follower and a poly ratio divider (``attenuator``), set from ``iref`` by device
  ratios. A slow loop on 20 pF integrates ``s2`` less ``vb`` into stage 1's reference and restores the
  baseline with a time constant near 0.8 ms.
* ``buffer``: a low-threshold source follower drives the sampling capacitor.
* ``bias``: all currents come from the PTAT current at ``iref``. The csa's lines pass pseudo-resistors of
  about 100 Gohm, bridged for about 2 ms after power-up by a timer.

The range pin moves every pole and zero together. It switches Cf and Cpz banks, a section of Rs, and the
integrator's switched transconductor units, so both ranges share one signal path. There is no logic.

Pins
----

======== ========= =================================================================
pin      direction description
======== ========= =================================================================
``in``   input     sensor; positive charge and 0 to 100 pA of leakage flow in
``out``  output    pulse to the ADC, 2 pF sampling load
``rng``  input     1.8 V CMOS level; 0 selects 2 us, 1 selects 0.5 us
``iref`` input     PTAT reference current sunk into the IP, 1.0 uA at 27 C
``vdd``  supply    1.62 to 1.98 V
``vss``  supply    ground
======== ========= =================================================================

Operating conditions
--------------------

========================== ======================================
condition                  range
========================== ======================================
supply ``vdd``             1.62 to 1.98 V
temperature                0 to 70 C
sensor capacitance         1 to 5 pF, 3 pF nominal
sensor leakage into ``in`` 0 to 100 pA
charge                     up to 40,000 electrons
``iref``                   1.0 uA at 27 C, proportional to absolute temperature
load on ``out``            2 pF
========================== ======================================

Electrical characteristics
--------------------------

The figures come from one ``make test`` run (``signoff run signoff/hunshape.toml``) on the present design, over
the five corners. tt is 1.8 V and 27 C, ss has high res and cap at 1.62 V and 0 or 70 C, and ff has low res and
cap at 1.98 V and 0 or 70 C. The chain ran with the extracted core (``csa``, capacitance only) and every other
block from its schematic, which the source column calls extracted. Minimum and maximum are over the five
corners, typical is tt, and a corner in brackets is where the extreme fell. The charge is 40,000 electrons
through 3 pF with 100 pA of leakage unless a row says otherwise.

============================================ ====== =============== ======= =============== ============= =========
characteristic                               range  minimum         typical maximum         limit         source
============================================ ====== =============== ======= =============== ============= =========
peak amplitude above baseline (mV)           2 us   269.0 (ss_cold) 292.3   302.0 (ff_hot)  240 to 360    extracted
peak amplitude above baseline (mV)           0.5 us 264.4 (ss_cold) 288.9   296.9 (ff_hot)  240 to 360    extracted
peaking time (ns)                            2 us   1631 (ff_cold)  1902    2202 (ss_hot)   1500 to 2500  extracted
peaking time (ns)                            0.5 us 442 (ff_cold)   499     566 (ss_hot)    375 to 625    extracted
undershoot, 40,000 e (% of peak)             2 us   0.19            0.21    0.22 (ss_hot)   at most 3     extracted
undershoot, 4,000 e (% of peak)              2 us   0.16            0.27    0.36 (ff_hot)   at most 3     extracted
undershoot, 40,000 e (% of peak)             0.5 us 0.00            0.00    0.02 (ss_cold)  at most 3     extracted
undershoot, 4,000 e (% of peak)              0.5 us 0.14            0.18    0.25 (ff_hot)   at most 3     extracted
ENC, 3 pF, 100 pA (e rms)                    2 us                   237.3   252.0 (ss_hot)  300 at ss_hot extracted
ENC, 3 pF, 100 pA (e rms)                    0.5 us                         314.7 (ss_hot)  400 at ss_hot extracted
csa phase margin, 1 to 5 pF (deg)            both   81.4 (ss_cold)  87.9                    at least 55   extracted
shaper phase margin (deg)                    both   101.8 (ff_cold) 106.0                   at least 55   extracted
integrator phase margin (deg)                both   80.9 (ff_hot)   82.1                    at least 55   extracted
replica phase margin (deg)                   both   95.4 (ss_hot)   96.2                    at least 55   extracted
baseline restorer phase margin (deg)         both   89.8 (ff_hot)   89.9                    at least 55   extracted
peak 5 ms after a 10 us supply ramp (mV)     2 us   268.6 (ss_cold) 292.3   302.0 (ff_hot)  240 to 360    extracted
idle power (mW)                              0.5 us                 0.616                   0.72 at tt    extracted
output baseline (mV)                         both   348.9 (ss_cold) 383.3   419.1 (ff_cold)               extracted
integral nonlinearity, 4,000 to 40,000 e (%) 2 us                   0.04                    1 at tt       extracted
integral nonlinearity, 4,000 to 40,000 e (%) 0.5 us                 0.09                    1 at tt       extracted
undershoot, 20 mismatch samples (% of peak)  0.5 us                         0.78 (tt)       at most 3     extracted
model peak against the chain (%)             2 us   0.07 (ff_hot)   0.34    1.58 (ss_hot)   at most 5     model
model peak against the chain (%)             0.5 us 0.34 (ff_hot)   0.50    2.57 (ss_hot)   at most 5     model
============================================ ====== =============== ======= =============== ============= =========

The typical ENC on the 2 us range misses the specification's stretch goal of 200 electrons. The csa, shaper
and integrator margins are the least over both ranges, and the csa's over 1, 3 and 5 pF sensors. The 4,000 to
40,000 electron gain ratio stays within 1.9 % of one at every corner. The model rows compare the Verilog-A
model's peak, fitted at each corner from block runs, with the chain's.

Baseline
--------

The output baseline is untrimmed. Over 20 fixed-seed mismatch samples at tt on the 0.5 us range it lies
between 347.0 and 436.1 mV with a standard deviation of 23.3 mV, and the 40,000 electron peak between 282.8 and
293.1 mV, from the same ``make test`` run. At ss_cold and ff_hot, where ``va`` and the supply are lowest and
highest, every sample lies between 312.1 and 472.9 mV on both ranges. Most of the spread is the offset of the
baseline restorer's input pair. The baseline follows the supply through ``vb``, a fixed share of ``vdd``. At tt
it moved from 347.4 mV at 1.62 V to 419.4 mV at 1.98 V, 0.20 mV for each mV of supply (``signoff sim
signoff/hunshape.toml peak --corner tt --samples 0 --at vdd=1.62,1.98``, 2 us range, extracted core). Under a
train of hits the baseline falls by about 0.92 mV per kHz of hit rate on the 2 us range and 0.20 mV per kHz on
the 0.5 us range, as the count-rate section gives.

Margin under mismatch
---------------------

The peak and the peaking time stay inside their windows at the mean and three standard deviations of 20
fixed-seed mismatch samples, at ss_cold and ff_hot on both ranges, where their extremes fall. The figures come
from the same ``make test`` run, on the ``peak`` bench (one 40,000 electron pulse recorded to the end of its
peaking-time window) with the extracted core. They are project rows.

=================== ====== ======= ===== ==== =========== =========== ============
figure              range  corner  mean  sd   mean - 3 sd mean + 3 sd limit
=================== ====== ======= ===== ==== =========== =========== ============
peak amplitude (mV) 2 us   ss_cold 267.8 4.67 253.8       281.9       240 to 360
peak amplitude (mV) 2 us   ff_hot  300.9 4.15 288.4       313.3       240 to 360
peak amplitude (mV) 0.5 us ss_cold 262.9 3.40 252.6       273.1       240 to 360
peak amplitude (mV) 0.5 us ff_hot  295.7 3.23 286.0       305.4       240 to 360
peaking time (ns)   2 us   ss_cold 2197  17.1 2145        2248        1500 to 2500
peaking time (ns)   2 us   ff_hot  1666  10.7 1634        1698        1500 to 2500
peaking time (ns)   0.5 us ss_cold 564.1 5.59 547.3       580.8       375 to 625
peaking time (ns)   0.5 us ff_hot  448.7 3.52 438.1       459.3       375 to 625
=================== ====== ======= ===== ==== =========== =========== ============

At the crossings of slow devices with low passives and fast devices with high passives, where the peaking
time's extremes fall, ``make crossings_mismatch`` gives 1578 to 2329 ns on the 2 us range, 422.5 to 584.2 ns on
the 0.5 us range and 265.3 to 315.8 mV of peak, each at the mean less or plus three standard deviations of 20
samples, on the schematic. The records of the long runs give them in full.

Range change and start-up
-------------------------

The supply may rise from zero in 10 us. The bias bridges open some 2 ms later, and a pulse 5 ms after the
ramp meets the peak window at every corner (row above). When ``rng`` changes while the chain works, ``out``
swings by up to 306 mV and returns within 1 % of a 40,000 electron peak of its baseline after 1.6 to 2.8 ms,
so a system that changes the range should wait about 3 ms before it takes a hit as valid. These figures come
from ``make range_change`` at tt and ss_hot on the schematic; the records of the long runs give them in full.

Count rate
----------

Each hit leaves an area under ``out``, and the baseline restorer holds the mean of ``s2`` at ``vb``, so the
baseline between hits falls in proportion to the hit rate. The count rate is limited where that baseline meets
the follower's floor at ``vss``, and not at Isat less the leakage as the plan assumed, because Mf is a diode
whose current follows the mean charge rate with a small move of ``amp``. ``make count_rate``, run on the design
before the mismatch fix, drives the model, fitted from block runs at tt and ss_hot, with seeded Poisson trains
of 40,000 electron hits and 100 pA of leakage for 20 ms, and measures after the first 8 ms. Each cell gives tt,
then ss_hot.

=================================================== ============== =============== ===============
figure                                              range          at 31 kHz       at 100 kHz
=================================================== ============== =============== ===============
baseline shift (mV)                                 2 us           -30.2, -33.7
baseline shift (mV)                                 0.5 us         -6.7, -7.5      -20.8, -23.3
baseline wander (mV rms)                            2 us           2.65, 2.52
baseline wander (mV rms)                            0.5 us         0.57, 0.53      1.12, 1.06
hits piled up by more than 5 % (%)                  2 us           20.8, 22.6
hits piled up by more than 5 % (%)                  0.5 us         6.9, 7.4        18.3, 20.0
peak spread over every hit (% rms)                  2 us           31.3, 32.5
peak spread over every hit (% rms)                  0.5 us         20.1, 20.3      27.6, 29.0
isolated peak (mV)                                  2 us           294.6, 282.9
isolated peak (mV)                                  0.5 us         299.1, 286.2    299.8, 286.8
=================================================== ============== =============== ===============

The baseline falls by 0.92 mV per kHz of hit rate on the 2 us range and by 0.20 mV per kHz on the 0.5 us range
at tt, as the transistor chain's pulse area predicts. The chain recovers, with isolated peaks within 5 % of a
single pulse, up to 250 kHz on the 2 us range at tt (125 kHz at ss_hot) and up to 800 kHz on the 0.5 us range
at both corners, and not at the next rate of the ladder (500 and 250 kHz, and 1,600 kHz). These limits are
upper bounds, because the model leaves out the swings of the integrator's stages, which were not checked on
the transistors at such baselines. The records of the long runs give every rate of the ladder.

.. image:: pileup.png

``out`` under the trains at 31 kHz (2 us range) and 100 kHz (0.5 us range, raised by 400 mV), and the baseline
shift against the hit rate (``make count_rate``, model at tt).

Model
-----

``model/hunshape.va`` is the Verilog-A view for system simulations, compiled by OpenVAF (``make model``). It
has the IP's pins and its parameters are fitted at each corner from block runs on the transistors; the model
page gives its equations. The ``model`` bench compares its peak with the transistor chain's at the same
corner. The figures below come from the same ``make test`` run as the electrical characteristics, the model
against the chain with the extracted core.

========= =============== ================= ================ ==================
corner    error, 2 us (%) error, 0.5 us (%) model peak, 2 us model peak, 0.5 us
========= =============== ================= ================ ==================
tt        0.34            0.50              291.3 mV         290.3 mV
ss_hot    1.58            2.57              274.4 mV         273.5 mV
ss_cold   0.46            1.66              270.2 mV         268.8 mV
ff_cold   0.60            0.65              298.0 mV         298.3 mV
ff_hot    0.07            0.34              301.7 mV         295.9 mV
========= =============== ================= ================ ==================

The limit is 5 %, and both ranges meet it at every corner. The model carries the csa's open-loop gain and
pole, which leave about 4 % of the charge on the sensor on the 0.5 us range. The model holds the
follower's floor at ``vss`` and the transconductors' current limits, and leaves out the stages' voltage swings,
the range switch's charge injection and noise.

Linearity and overload
----------------------

``make linearity_record`` sweeps the charge from 1,000 to 80,000 electrons at tt and ss_hot on the schematic of
the design before the mismatch fix.
The peak follows a line to within 0.08 % at tt and 0.51 % at ss_hot from 1,000 to 40,000 electrons. Above
that the second integrator stage meets its headroom under the supply, and the peak falls 1 % below the line at
about 62,000 electrons at tt and 42,000 electrons at ss_hot, and 5 % below at about 74,000 and 51,000
electrons. After 400,000 electrons ``out`` is back within 1 % of a 40,000 electron peak of its baseline within
11.3 us (2 us range) and 3.3 us (0.5 us range) at tt, and 13.4 us and 2.8 us at ss_hot, and the next
40,000 electron pulse meets its peak and peaking-time windows.

Noise
-----

``make noise_record`` integrates ``.noise`` of the chain from 1 Hz on the schematic of the design before the
mismatch fix, with 100 pA of leakage.

============= ========== ============ ============== ================
sensor (pF)   tt, 2 us   tt, 0.5 us   ss_hot, 2 us   ss_hot, 0.5 us
============= ========== ============ ============== ================
1             203.1      216.7        216.7          229.1
2             217.6      252.4        230.6          263.5
3             237.3      296.4        249.5          306.1
5             288.2      396.6        298.6          404.3
7             348.3      503.3        357.1          509.8
10            447.2      666.2        454.2          671.9
============= ========== ============ ============== ================

The table gives ENC in electrons rms. The 3 pF figures of this run on the schematic lie 1 to 3 % below those
of the electrical characteristics of that design, which had the extracted core in the chain.

.. image:: noise.png

The output noise density at tt on both ranges (``make noise_record``, schematic).

Area
----

The drawn core (``csa``) measures 22,292 um2 (``csa.area_um2`` of ``signoff run signoff/csa.toml``). The
rest of the IP is not drawn. ``make area`` sums its device areas from the schematics, each transistor as W L,
each MIM capacitor as w l and each poly resistor as its length at a 1.41 um pitch, and gives 0.316 mm2 for the
whole IP, of which the integrator takes 0.272 mm2, mostly in its transconductors' degeneration resistors. The
drawn core needs 5.6 times its device area of 3,952 um2, so the whole IP is estimated at 0.3 to 1.8 mm2. This
is an estimate, not a layout figure.

Plots
-----

.. image:: pulse.png

The pulse at tt on both ranges (``make pulse``, extracted core).

.. image:: corners.png

The pulse at ss_cold, tt and ff_hot on both ranges, less its baseline (``make corners`` from the pulse runs of
``make test``, extracted core).

.. image:: csa_layout.png

The drawn core (``make picture``).
