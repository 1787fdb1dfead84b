Records of the long runs
========================

Twelve runs are too long for CI and are made with make targets. Each has its own configuration under ``runs/``,
which ``make test`` does not read, because its list of configurations takes ``signoff/*.toml`` alone. Every
figure below comes from the schematic, printed by ``signoff`` on the netlists in ``spice/``. The crossings, the
crossings under mismatch, the sink current, the input offset and the range change were run on the design after
the mismatch fix and the later centring of the 2 us range. The linearity and noise records were made on the
design before them and have not been repeated. The count-rate record, the kickback and the three records of the
hit detection and peak hold were run with the hit-detection cells in the chain. All but the firing record ran
before the last change to the threshold's offset unit, which lowered every code's height by 1.2 mV, and the
count-rate and kickback records also before the last change to the peak hold. The core ``csa`` is its schematic too, because no configuration
under ``runs/`` gives it a ``[[cell]]`` with a ``layout`` key. The count-rate record is the exception: its
trains drive the Verilog-A model, fitted at each corner from block runs on the same schematics. Each run used
two cores at most unless its section says otherwise.

============================ ================================= =========================================
target                       configuration                     what it shows
============================ ================================= =========================================
``make crossings``           ``runs/crossings.toml``           block benches and the chain at the crossings of the specification's ranges
``make crossings_mismatch``  ``runs/crossings_mismatch.toml``  peak and peaking time over 20 mismatch samples at the two crossings where the peaking time's extremes fall
``make sink_current``        ``runs/sink_current.toml``        ``amp`` against ``in`` with the csa's sink current moved by 10 %
``make input_offset``        ``runs/input_offset.toml``        the offset between ``in`` and ``va`` that uses up Mf's margin over the leakage
``make range_change``        ``runs/range_change.toml``        recovery of ``out`` after ``rng`` toggles while the chain works
``make linearity_record``    ``runs/linearity_record.toml``    peak against charge from 1,000 to 80,000 e, and recovery from 400,000 e
``make noise_record``        ``runs/noise_record.toml``        output noise spectrum, and ENC against the sensor capacitance
``make count_rate``          ``runs/count_rate.toml``          baseline, pile-up and recovery of the model under Poisson trains of hits
``make kickback``            ``runs/kickback.toml``            a 4,000 electron peak with ``hit`` switching and with ``hit`` idle
``make hold_mismatch``       ``runs/hold_mismatch.toml``       the peak hold's rows at three standard deviations of 20 mismatch samples at ss_cold
``make sampling``            ``runs/sampling.toml``            what the ADC's sample does to ``held`` and what it reads
``make firing``              ``runs/firing.toml``              the charge at which ``hit`` fires, at the corners and under mismatch
============================ ================================= =========================================

Crossings
---------

The main configuration's corners move process, supply, temperature and passives together. The crossings
separate them where the specification's ranges allow. The configuration repeats the rows of the locked limits
that its benches feed, with the same limits, because the locked file brings its own corners and cannot be
included beside others.

===================== ======= ====== ====== ============ ===============================================
corner                process vdd    temp   res and cap  reason
===================== ======= ====== ====== ============ ===============================================
``ss_cold``           ss      1.62 V 0 C    high         slow and cold, as in the main configuration
``ff_hot_low_supply`` ff      1.62 V 70 C   low          fast and hot at the lowest supply
``ss_passives_low``   ss      1.62 V 0 C    low          slow devices at their least headroom meet the highest gain (low MIM) and the shortest RC time constants
``ff_passives_high``  ff      1.98 V 70 C   high         fast devices with ``va`` and the shaper's output at their highest meet the longest RC time constants, the poly's temperature coefficient adding to its high corner
===================== ======= ====== ====== ============ ===============================================

The run was ``make crossings``, that is ``signoff run runs/crossings.toml -j 2 -v``, on the present design and
took 314 s of wall time. It ended SIGNOFF PASS, with every binding row met at every crossing. The csa loop was run
with the 1 pF sensor, which gives it the largest feedback factor. Each cell gives the 2 us range, then the 0.5 us
range.

=============================== ======================== =============== ================= =============== =====================
figure                          limit                    ss_cold         ff_hot_low_supply ss_passives_low ff_passives_high
=============================== ======================== =============== ================= =============== =====================
peak, 40,000 e (mV)             240 to 360               270.9, 270.5    301.8, 301.5      279.9, 282.8    303.3, 299.7
peaking time (ns)               1500 to 2500, 375 to 625 2186, 555.5     1680, 450.9       1609, 435.2     2284, 570.1
undershoot, 40,000 e (%)        at most 3                0.19, 0.02      0.29, 0.00        0.16, 0.01      0.35, 0.00
undershoot, 4,000 e (%)         at most 3                0.19, 0.11      0.26, 0.17        0.15, 0.07      0.34, 0.33
csa phase margin, 1 pF (deg)    at least 55              74.1, 112.1     88.4, 108.0       79.8, 108.2     83.6, 110.7
shaper phase margin (deg)       at least 55              133.6, 113.1    125.1, 104.8      124.3, 109.5    130.5, 106.9
replica phase margin (deg)      at least 55              95.5, 95.5      97.3, 97.3        97.4, 97.4      95.3, 95.4
4,000 to 40,000 e gain ratio    printed                  1.007, 1.006    1.029, 1.016      1.008, 1.005    1.011, 1.003
vdd less the top of ``s2`` (mV) printed                  292.7, 293.1    334.8, 335.1      282.2, 278.9    614.4, 618.5
stage 1 C / Gm (ns)             printed                  999.2, 194.8    834.1, 159.3      803.9, 156.8    989.2, 180.9
stage 2 C / Gm (ns)             printed                  1002, 200.4     860.7, 171.9      809.1, 161.8    1209, 244.5
shaper Rs Cs (ns)               printed                  1099, 227.2     720.2, 149.5      640.5, 134.1    1237, 254.4
=============================== ======================== =============== ================= =============== =====================

V(in) less V(va) stayed within 0.18 mV of zero at every crossing. The least margin is the 2 us peaking time of
1609 ns at ``ss_passives_low``, 7.3 % above its limit, where the design before the 2 us range was centred later
gave 1556 ns. The csa's 74.1 degrees at ``ss_cold`` is the schematic's; the main configuration's extracted core
keeps more there. The 2 us range's C / Gm now includes its switched range capacitors, and the higher ``vb`` tap
leaves ``s2`` about 30 mV less headroom under the supply than before.

The crossing of fast devices with high passives first failed three rows, with the previous mirrors of
standard-Vt devices: 389.0 and 376.5 mV of peak, and 636.2 ns of peaking time on the 0.5 us range. Stage 2's
C / Gm was 2325 and 549 ns there, twice stage 1's, because the stage-2 load units' pairs kept only 0.17 V from
source to drain. The mirrors are now low-Vt devices (design failures, stage-2 load pair near triode), and the
stage-2 C / Gm at that crossing fell to 1149 and 244 ns. The ``gmc_ac`` bench that prints C / Gm feeds the
integrator from stand-in bias lines; the chain's pulse bench agrees with it.

Crossings under mismatch
------------------------

The main configuration holds the peak and peaking-time windows at the mean and three standard deviations of 20
mismatch samples at ss_cold and ff_hot. The crossings put the peaking time's extremes elsewhere, the earliest 2 us
peaking time at ``ss_passives_low`` and the latest 0.5 us one at ``ff_passives_high``, so
``runs/crossings_mismatch.toml`` holds the same four windows at those two crossings. It runs the main
configuration's ``peak`` bench, one 40,000 electron pulse recorded to the end of its peaking-time window, once
without mismatch and on 20 fixed-seed samples at each crossing and range. The same seeds serve both crossings and
both ranges. The four window rows take the mean less and plus three standard deviations of the samples, with the
standard deviation taken over n - 1. Stretch rows print the figures without mismatch, the mean, the standard
deviation, and each sample against its window, in ``build/signoff/crossings_mismatch/spec/values.csv``.

The run was ``make crossings_mismatch`` (``signoff run runs/crossings_mismatch.toml -j 2 -v``) on the schematic,
after the back-end reference's mismatch was cut and the 2 us range centred later. It took 361 s of wall time and
709 s of CPU time and ended SIGNOFF PASS. Each cell gives the 2 us range, then the 0.5 us range.

============================================= ==================== ================ =================
figure                                        limit                ss_passives_low  ff_passives_high
============================================= ==================== ================ =================
peak without mismatch (mV)                    printed              279.9, 282.8     303.3, 299.7
peak, mean of 20 samples (mV)                 printed              278.4, 281.9     302.8, 299.8
peak, standard deviation (mV)                 printed              4.36, 4.00       4.33, 3.39
peak, lowest and highest sample (mV)          printed              269.0 to 286.0,  292.4 to 311.3,
                                                                   274.2 to 288.5   292.2 to 305.6
peak, mean less three sd (mV)                 at least 240         265.3, 269.9     289.8, 289.6
peak, mean plus three sd (mV)                 at most 360          291.5, 293.9     315.8, 309.9
peaking time without mismatch (ns)            printed              1609, 435.2      2284, 570.1
peaking time, mean of 20 samples (ns)         printed              1617, 437.2      2291, 571.7
peaking time, standard deviation (ns)         printed              13.14, 4.91      12.63, 4.19
peaking time, lowest and highest sample (ns)  printed              1578 to 1644,    2262 to 2315,
                                                                   427.7 to 445.7   564.3 to 579.2
peaking time, mean less three sd (ns)         at least 1500, 375   1578, 422.5      2253, 559.1
peaking time, mean plus three sd (ns)         at most 2500, 625    1657, 452.0      2329, 584.2
baseline, lowest and highest sample (mV)      300 to 600, printed  314.2 to 383.7,  382.8 to 454.0,
                                                                   314.3 to 384.2   382.9 to 453.7
============================================= ==================== ================ =================

Every row is met. The least margins are 5.2 % under the 2 us window at ``ss_passives_low`` (1578 ns) and 6.5 %
under the top of the 0.5 us window at ``ff_passives_high`` (584.2 ns). The standard deviation of the peaking
time is 0.6 to 1.1 % of the mean and that of the peak 1.1 to 1.6 %, against 2.2 to 3.5 % and 4.0 to 4.6 % on
the design before the fix. Every sample's baseline lies inside 300 to 600 mV.

Sink current
------------

``make sink_current`` (``signoff run runs/sink_current.toml -j 2 -v``) moves the csa's folded sink current by
10 % either way with an offset on its ``vbn`` line, at ss_cold and ff_hot. On the present design it took 921 s
of wall time, beside other runs on the same cores, and ended SIGNOFF PASS.

========================================== ========== ================ ================
figure                                     limit      ss_cold          ff_hot
========================================== ========== ================ ================
largest distance of ``amp`` from ``in``    at most 60 12.7 mV          14.3 mV
V(in) less V(va), sink 10 % low            printed    11.6 mV          15.5 mV
V(in) less V(va), sink 10 % high           printed    -11.0 mV         -14.7 mV
========================================== ========== ================ ================

Both ranges gave the same figures to 0.01 mV. Only an offset with ``in`` above ``va`` draws on Mf's margin over
the leakage. With the sink 10 % low, ``in`` stood 11.6 mV above ``va`` at ss_cold, inside the 25.4 mV margin that
``make input_offset`` finds at that corner (input offset, below). The margin was not run at ff_hot, where the
offset was 15.5 mV. At ss_hot, the other corner at 70 C, it is 41.0 mV.

Input offset
------------

``bench/input_offset.spice`` forces an offset between ``in`` and ``va`` with 100 pA of leakage flowing into
``in``. The offset comes from a DC source in series with the gate of the bias cell's replica, between its
``rep_out`` and ``rep_in`` pins. Under mismatch the replica's one unit faces the csa's sixteen, so its offset
carries nearly all of the spread of V(in) less V(va). A source at its gate moves ``va``, ``vgf`` and every
block's reference as such an offset does, while ``in`` and the shaper's input stay at their own levels. A
source on ``vgf`` alone would give Mf and Mpz the same offset but leave the integrator's reference and the range
ties on the old ``va``, and one on the csa's ``va`` pin would reach only the range ties.

A DC sweep steps the source from -30 to 120 mV in steps of 2.5 mV, about 4 standard deviations of the
measured offset below ``va`` and 16 above it. ``amp`` is Mf's source and ``in`` its drain, so in weak
inversion the share of an offset step that ``amp`` follows is Mf's reverse current over its forward current.
That share falls through one half where the reverse current, Isat exp(-(V(in) - V(va)) / UT), equals the
leakage, and the offset there is the margin. The deck also reads Isat as the current of one of the four gate
diodes that make ``vgf``, and prints UT ln(Isat / 100 pA), the margin that this law predicts. Every step of
the sweep converged only through gmin stepping, which sets the run's length.

The run was ``make input_offset`` (``signoff run runs/input_offset.toml -j 2 -v``) at ss_cold and ss_hot on
both ranges, on the schematic of the present design. It took 647 s of wall time and ended SIGNOFF PASS. Both
ranges gave the same figures to 0.001 mV.

========================================================= ============= ======== ========
figure                                                    limit         ss_cold  ss_hot
========================================================= ============= ======== ========
margin, V(in) less V(va) at a reverse current of 100 pA   at least 22.5 25.4 mV  41.0 mV
UT ln(Isat / 100 pA)                                      printed       25.4 mV  37.7 mV
Isat, one gate diode of ``vgf``                           printed       294.3 pA 358.3 pA
Mf's current with no forced offset                        printed       99.1 pA  98.1 pA
V(amp) less V(in), no forced offset                       printed       -8.8 mV  -8.7 mV
V(amp) less V(in), ``in`` 22.5 mV below ``va``            printed       -4.1 mV  -4.7 mV
V(amp) less V(in), ``in`` 22.5 mV above ``va``            printed       -17.3 mV -15.5 mV
V(amp) less V(va), ``in`` 119.9 and 119.8 mV above ``va`` printed       23.6 mV  36.5 mV
========================================================= ============= ======== ========

The DC point held at every step at both corners. With ``in`` below ``va``, ``amp`` follows ``in`` and Mf carries
the leakage with a few millivolts across it. With ``in`` above ``va``, ``amp`` follows less and less of the
offset, and past the margin the rest of it stands across Mf, which then carries the leakage in saturation. At the
top of the sweep ``amp`` stood 23.6 and 36.5 mV above ``va``, near UT ln(Isat / 100 pA). Using up the margin
therefore saturates Mf and does not send ``amp`` to its floor. What a saturated Mf does to the csa's decay and to
the pole-zero cancellation was not run.

Against three standard deviations of the measured offset, 22.5 mV at 7.5 mV each, the margin is 1.13 times that at
ss_cold, 2.9 mV to spare, and 1.82 times at ss_hot, that is 3.4 and 5.5 standard deviations. The margin lies
within 0.1 mV of UT ln(Isat / 100 pA) at ss_cold and 9 % above it at ss_hot. The plan's n UT ln 3, 31 to 39 mV
from 0 to 70 C, holds at 70 C and overstates 0 C, for two reasons. The offset moves Mf's source and drain against
its gate, so the factor is near UT and not n UT, and Isat at ss_cold is 294 pA and not 300 pA. The 18 mV that
these records gave before was the first plan's figure for an Isat of 200 pA. A first run of this target, before
the ``iref`` mirror units were enlarged, gave 24.1 and 39.6 mV with Isat at 279 and 343 pA.

Range change
------------

``make range_change`` (``signoff run runs/range_change.toml -j 2 -v``) toggles ``rng`` through 1 kohm with
5 ns edges while the chain works, at tt and ss_hot. A 40,000 electron pulse comes 5 us into the record on the
2 us range, ``rng`` rises 60 us later, a second pulse follows 8 ms after that on the 0.5 us range, ``rng`` falls
30 us later, and a third pulse follows 8 ms after that. On the present design the run took 2599 s of wall
time, beside other runs on the same cores, and ended SIGNOFF PASS.

=============================================== ================ =========== ===========
figure                                          limit            tt          ss_hot
=============================================== ================ =========== ===========
peak before the toggles, 2 us (mV)              240 to 360       294.9       272.0
peaking time before the toggles, 2 us (ns)      1500 to 2500     1898        2197
peak between the toggles, 0.5 us (mV)           240 to 360       297.7       272.8
peaking time between the toggles, 0.5 us (ns)   375 to 625       492.2       558.8
peak after the toggle back, 2 us (mV)           240 to 360       294.9       272.0
largest excursion of ``out``, toggle to 0.5 us  printed          -305.9 mV   -295.7 mV
settling to 1 % of the peak, toggle to 0.5 us   printed          1.55 ms     2.46 ms
largest excursion of ``out``, toggle to 2 us    printed          +69.5 mV    -32.4 mV
settling to 1 % of the peak, toggle to 2 us     printed          1.79 ms     2.83 ms
=============================================== ================ =========== ===========

Each toggle enables or disables transconductor units and shifts the stages' offsets, so ``out`` first
swings, on the toggle to 0.5 us down towards ground, and then returns at the pace of the baseline restorer,
whose time constant is near 0.8 ms. After 8 ms the baseline stands within 0.6 mV of its level before the
toggle, and the pulse after the toggle back repeats the first within 0.01 mV. A system that changes the range
should wait about 3 ms before it takes the next hit as valid. The settling at ss_hot is 0.2 to 0.25 ms
longer than before the 2 us range was centred later and the ``vb`` tap raised.

The record holds a 20 ns maximum step over its 16 ms, where the pulse bench holds 10 ns and 2.5 ns. Its peaks
read 0.9 % above the pulse bench's at tt on the 2 us range and 3.0 % above on the 0.5 us range, with peaking
times 5 and 6 ns shorter, so these peak figures show the chain working after a toggle and are not its
amplitude.

A first run with 2 ms between each toggle and the next pulse failed every row as not measured, because
``out`` was still 4.3 mV from its baseline, outside the 1 % band of 2.9 mV, in the 1 us before the next charge.

Linearity
---------

``bench/linearity_record.spice`` injects 16 charges from 1,000 to 80,000 electrons, 12 peaking times apart, then
400,000 electrons after 4 ms of settling, and a 40,000 electron check pulse 4 ms after that. The settling before
the overload lets the baseline restorer take back the shift that the sweep's pulses leave, which reached 7.6 mV
at tt on the 2 us range. Pacing sources hold the step near a 200th of the peaking time over the sweep, the first
40 peaking times of the overload and the check pulse, and let the settling pass at 0.5 us. In a development run
at tt the sweep's steps averaged 9.0 ns on the 2 us range and 2.25 ns on the 0.5 us range.
``measure/linearity_record.tcl`` fits the best line through the eight charges up to 40,000 electrons, gives the
integral nonlinearity as the largest distance from it over the line's value at 40,000 electrons, and finds the
charge at which the peak first lies 1 % and 5 % off the line, from 40,000 electrons upwards, by linear
interpolation between the sweep's charges. The recovery time runs from the overload's edge until ``out`` stays
within 1 % of the sweep's 40,000 electron peak of the level before the edge.

The run was ``make linearity_record`` (``signoff run runs/linearity_record.toml -j 2 -v``) at tt and ss_hot on
the schematic, and took 264 s of wall time. It ended SIGNOFF PASS. Each cell gives the 2 us range, then the
0.5 us range.

=================================================== ================ ================ ================
figure                                              limit            tt               ss_hot
=================================================== ================ ================ ================
peak, 40,000 e in the sweep (mV)                    240 to 360       292.7, 295.7     277.2, 278.5
slope of the line to 40,000 e (uV/e)                printed          7.322, 7.394     6.947, 6.982
integral nonlinearity, 1,000 to 40,000 e (%)        at most 1        0.043, 0.082     0.489, 0.507
peak at 60,000 e against the line (%)               printed          -0.79, -0.57     -11.0, -12.0
peak at 80,000 e against the line (%)               printed          -7.6, -8.9       -26.3, -27.6
charge of 1 % departure (e)                         printed          61,750, 62,570   42,210, 41,810
charge of 5 % departure (e)                         printed          75,460, 73,650   51,820, 50,900
largest excursion after 400,000 e (mV)              printed          635.6, 635.3     453.6, 454.1
recovery to 1 % after 400,000 e (us)                printed          11.3, 3.3        13.4, 2.8
check peak, 40,000 e after the overload (mV)        240 to 360       292.7, 294.9     277.1, 277.8
check peaking time (ns)                             1500 to 2500,    1828, 495.2      2087, 556.0
                                                    375 to 625
check peak against the sweep's (%)                  printed          -0.00, -0.26     -0.03, -0.22
=================================================== ================ ================ ================

The peak falls below the line because ``s2`` runs out of headroom under ``vdd``. In a development run of the same
deck at tt with the stage nodes saved, ``s2`` rested at 0.98 V on the 2 us range and rose by 621 mV at 80,000
electrons, 9 % short of its slope at small charges, while ``amp`` and ``sh`` stayed linear and ``s1`` came within
2 % of its slope. At ss_hot the peak stays within 1 % of the line only to about 42,000 electrons, so the 40,000
electron peak stands at the edge of compression there and the integral nonlinearity to 40,000 electrons is 0.5 %,
against 0.04 to 0.08 % at tt. The overload's excursion of ``out`` is held to 636 mV at tt and 454 mV at ss_hot,
and ``out`` returns to the band within seven peaking times. Four milliseconds later the check pulse repeats the
sweep's 40,000 electron pulse within 0.3 %, and the baseline stands within 0.5 mV of its level before the
overload.

A first run at tt placed the overload directly after the sweep and measured its recovery from the baseline that
the sweep had left. That baseline was still returning at the restorer's pace, so ``out`` left the 2.9 mV band
again about 1 ms after the overload and stood 7.2 mV from that level 3.9 ms after it, which would have been read
as the overload's recovery. The first reading of that record found no edge at the 1,000 electron step, which is
less than the default level tolerance of 0.1 % of the injection's span, so the record's script tells levels apart
at 0.001 %.

Noise
-----

The noise record runs the main configuration's ``bench/enc.spice`` unchanged, so that its figures are those of
the ENC rows: ``.noise`` from 1 Hz to 100 MHz at 20 points a decade, with the leakage's shot noise, referred to
the input through the gain per electron of a 4,000 electron pulse from a transient of the same deck. Bench
``enc`` sweeps the sensor capacitance at tt and ss_hot on both ranges, and bench ``spectrum`` records the
spectrum with a 3 pF sensor at tt. After every run ``measure/poly_noise.tcl`` lists the poly resistors of the
deck that signoff wrote into the run's folder, with the cells it includes, and fails unless each of them has a
body with noise above zero in the run's noise summary. ``make noise_record`` then plots the two spectra to
``doc/noise.png`` with ``doc/noise.gp``.

The run was ``make noise_record`` (``signoff run runs/noise_record.toml -j 2 -v``) on the schematic. It took
188 s of wall time and ended SIGNOFF PASS. All 94 poly resistors made noise in each of the 26 runs. The
specification's ENC rows at 3 pF and ss_hot are repeated with their limits and met.

========== ====================== ====================== ====================== ======================
sensor     ENC, tt, 2 us (e rms)  ENC, tt, 0.5 us        ENC, ss_hot, 2 us      ENC, ss_hot, 0.5 us
========== ====================== ====================== ====================== ======================
1 pF       203.1                  216.7                  216.7                  229.1
2 pF       217.6                  252.4                  230.6                  263.5
3 pF       237.3                  296.4                  249.5 (limit 300)      306.1 (limit 400)
5 pF       288.2                  396.6                  298.6                  404.3
7 pF       348.3                  503.3                  357.1                  509.8
10 pF      447.2                  666.2                  454.2                  671.9
========== ====================== ====================== ====================== ======================

========================================= ====================== ======================
figure at tt                              2 us                   0.5 us
========================================= ====================== ======================
gain per electron, 1 pF and 10 pF (uV/e)  7.332, 7.236           7.470, 6.705
poly resistors' share of the noise power  27.8 % (1 pF),         32.6 % (1 pF),
                                          6.5 % (10 pF)          4.3 % (10 pF)
========================================= ====================== ======================

ENC rises with the sensor capacitance by about 30 e per pF from 3 to 10 pF on the 2 us range and 53 e per pF on
the 0.5 us range, as series noise does, which the shorter peaking time weighs more. The gain per electron falls
by 1.3 % from 1 to 10 pF on the 2 us range and by 10 % on the 0.5 us range. Sensors above 5 pF lie outside the
range over which the specification holds the charge amplifier's phase margin. The 3 pF sensor at tt on the 2 us
range gives 237.3 e, above the specification's stretch goal of 200 e. This ENC comes from the schematic core and
reads 3.5 e below the extracted core's 240.8 e in the main configuration.

The output spectrum at tt with the 3 pF sensor:

========================================= ====================== ======================
figure                                    2 us                   0.5 us
========================================= ====================== ======================
density at 1 Hz (nV/rtHz)                 75,050                 75,040
density at 100 Hz (nV/rtHz)               16,950                 15,390
density at 10 kHz (nV/rtHz)               3,974                  1,817
density at 1 MHz (nV/rtHz)                246.4                  1,496
share of the power from 1 Hz to 1 kHz     4.35 %                 2.07 %
output noise, 1 Hz to 100 MHz (uV rms)    1,735.7                2,172.7
against ngspice's ``onoise_total``        1.00026                1.00026
========================================= ====================== ======================

The density has no peak in the shaper's band. It keeps rising below 1 kHz, to the same 75 uV/rtHz at 1 Hz on
both ranges, and it shows a shelf from about 10 to 100 kHz on the 2 us range and a broad maximum near 500 kHz
on the 0.5 us range before the integrator's roll-off. The power below 1 kHz is a small share of the total, so
it moves the ENC little, but the rise towards 1 Hz means that the noise reaching ``out`` is not shaped by the
CR differentiator alone. Its source has not been traced in this run.

.. image:: noise.png

The plot is drawn by ``make noise_record`` from the two spectra of the same run, on the schematic.

Typical ENC attempts
--------------------

The specification's stretch row asks for an ENC of at most 200 electrons at tt on the 2 us range, with the 3 pF
sensor and 100 pA of leakage. The chain gave 240.8 e there before the mismatch fix. Three changes were made in
turn to the front end of that design, each aimed at the largest share of the noise among the devices that set
neither the gain nor a time constant. Each was run with the extracted core in the chain, on two cores at most:
``signoff sim signoff/hunshape.toml enc --corner tt --samples 0 --at rng=0`` for the ENC at tt, the same with
``--corner ss_hot --at rng=0,1`` for the binding rows, and
``signoff sim signoff/hunshape.toml pulse power --corner tt --samples 0`` for the pulse and the power. The budget
groups the ``onoise_total.<device>`` lines that the enc bench writes to ``enc_parts.txt`` by block and device, each
as its share of the output noise power.

===================================== ============== =============
source                                before the      after the
                                      changes (%)     changes (%)
===================================== ============== =============
integrator, stage 1 transconductors   19.0            23.9
integrator, stage 2 transconductors   10.1            12.7
integrator, baseline restorer         2.7             3.4
integrator, attenuators               2.3             2.9
csa, folded sink                      15.3            7.2
csa, input device                     15.0            18.9
csa, Mf                               14.4            10.4
csa, Mpz                              1.9             1.3
csa, load, cascodes and switches      0.9             1.0
shaper, Rs                            7.4             9.3
shaper, input device                  2.7             3.2
shaper, sink                          2.6             0.7
bias                                  3.0             1.5
leakage shot noise                    2.4             3.0
sensor resistor, buffer, rest         0.5             0.6
output noise (uV rms)                 1,744.5         1,555.3
ENC (e rms)                           240.8           214.1
===================================== ============== =============

Before the changes the csa's input device split into 10.5 % of 1/f and 4.5 % of channel noise, and the sink into
10.7 % and 4.6 %. Mf's share was its channel noise alone.

The three attempts, each on top of the last:

1. Mf's reverse current. Mf carries the 100 pA of leakage with only some 9 mV across it, so its channel noise
   follows its forward plus reverse current, about 700 pA, and came to six times the leakage's own shot
   noise. Its gate ``vgf`` comes from copies of Mf that share the isat source. Sixteen copies in place of four
   cut Mf's reverse current at tt from about 300 pA to 76 pA, and V(in) less V(amp) rose from 9.5 to 25.1 mV.
   Mpz follows, since it shares Mf's gate. Mf's share fell to 8.9 %. Eight copies gave 235.1 e. The change
   lies in ``bias`` alone and draws no current.
2. Degenerated folded sinks. The csa's sixteen sink units stand on 0.16 V of res_high_po (gm R about 1.1),
   which cuts their thermal and 1/f noise power to a third. The shaper's two sink units and the va replica's
   sink take the same resistor per unit, since all mirror ``vbn``, and the ``vbn`` and ``vcn`` diodes in
   ``bias`` stand on the same drop, so the mirror ratio holds and each fold node rises with its sinks'
   sources. The return that sinks ``vb``'s 2 uA from the divider tap got a diode of its own, which adds 2 uA.
   The core gained a row of sixteen l=15 resistors, and ``signoff run signoff/csa.toml -j 2`` ended SIGNOFF
   PASS with DRC and LVS clean; the core's area grew from 22,292 to 24,370 um2. The csa sink's share fell to
   7.1 % and the shaper sink's to 0.7 %.
3. A pseudo-resistor on ``vcp``. The reference device and the ``vcp`` sources still reached ``out`` through
   the 5 Mohm filter and the input cascode, with 2.1 % together. ``vcp`` now passes a pseudo-resistor bridged
   during start-up, as ``vbn``, ``vbp`` and ``vcn`` do, and the bias block's share fell from 3.5 % to 1.5 %.
   No current is added.

==================================== ======== ========= ========= =========
figure, extracted core               before   change 1  change 2  change 3
==================================== ======== ========= ========= =========
ENC, tt, 2 us (e rms)                240.8    231.9     216.3     214.1
ENC, ss_hot, 2 us (e rms)            252.3    240.4     224.8     223.2
ENC, ss_hot, 0.5 us (e rms)          313.8    311.4     271.1     271.0
power, tt, 0.5 us (mW)               0.6173   0.6174    0.6219    0.6219
supply current, tt, 0.5 us (uA)      342.9    343.0     345.5     345.5
peak, tt, 2 us (mV)                  290.2    290.3     290.9     290.9
peaking time, tt, 2 us (ns)          1832.6   1832.2    1831.7    1831.7
peak, tt, 0.5 us (mV)                286.6    286.0     287.9     287.9
peaking time, tt, 0.5 us (ns)        501.9    501.7     501.2     501.2
==================================== ======== ========= ========= =========

Every attempt lowered the ENC and kept every row checked at tt and at the five corners. Together they add 2.6 uA
at tt, 4.6 uW, and reach 214.1 e, so the stretch goal stays unmet. The rest lies mostly in the integrator (42.8 % of
the noise power after the three attempts) and in Rs (9.3 %), both tied to the gain and the peaking times, and in
the input device's 1/f noise (13.2 %), whose cut needs more gate area in the csa's input units, the ``va`` replica
and the shaper's input units alike, which was not tried.

None of the three is in the present design. The first lowers Mf's current at ``va``, Isat, to about 76 pA, under
the 100 pA of leakage, so the margin that the input offset record holds (UT ln(Isat / 100 pA), 25.4 mV at
ss_cold) would turn negative and Mf would carry the leakage in saturation at any positive offset, a regime that
no bench characterises. The second and third were made on the design before the mismatch fix. They add devices,
which redraws every mismatch sample, and the second redraws the core. Their merge with the fix and the new
centring has not been run, and the three-sigma and every-sample rows at ss_cold and ff_hot leave too little room
to take them unrun. On the design before the fix, with the same seeds, the attempts moved the lowest baseline
sample at ss_cold by 11 mV and the 2 us peaking time's lower three-sigma end at ff_hot by 47 ns. The present
design's ENC is the ``make test`` run's, in the datasheet.

Count rate
----------

``bench/model/pileup.spice`` drives the compiled model with the pulse bench's 3 pF sensor, 100 pA of leakage
into ``in`` and the 2 pF sampling load. Each hit is a 20 ns triangle of 40,000 electrons, and all hits of a
train enter as one PWL current. ``measure/count_rate.tcl`` fits the model at the corner from the block runs of
the ``model`` bench, draws the hit times as exponential gaps from Tcl's generator seeded from 1 (each range and
rate has its own seed), and runs 20 ms of train with the step held to a 25th of the peaking time. The first
8 ms let the baseline restorer settle, and only hits after them are measured. A baseline sample is taken at
every hit that follows six peaking times without one, and a hit's peak is the largest ``out`` within two
peaking times after it, above the mean baseline. A hit is piled up when its peak lies more than 5 % of the
single pulse's from it, and isolated when no other hit lies within six peaking times before it or two after.
The chain recovers at a rate when at least five baseline samples and five isolated hits are found and the
isolated hits' mean peak stays within 5 % of the single pulse. The ladder of rates goes on past the
specification's rates until the first at which the chain does not recover.

The same command runs one pulse of the transistor chain and takes its area above the baseline over 4.5
peaking times. Because the restorer holds the mean of ``s2`` at ``vb``, the baseline between hits must fall by
the hit rate times that area, which the table gives as the prediction from the chain. The model's own pulse
area lies within 1.9 % (2 us) and 1.3 % (0.5 us) of the chain's at both corners.

The run was ``make count_rate`` (``signoff run runs/count_rate.toml -j 2 -v``) at tt and ss_hot on the present
design, with the threshold, discriminator and peak hold in the chain and ``hit`` counted at code 0. Its rows took
2,392 s, beside other runs on the same cores, and it ended SIGNOFF PASS. signoff labels the figures of this
command bench as measured on the schematic, but every figure of the trains comes from the model. Each cell gives
tt, then ss_hot. The counted share is the rising edges of ``hit`` after the settling over the hits injected
there.

========== ====== =================== =================== ============== ============== =============== ==============
rate (kHz) hits   baseline shift (mV) prediction (mV)     wander (mV)    piled up (%)   spread (% rms)  counted (%)
========== ====== =================== =================== ============== ============== =============== ==============
**2 us**
1          18     -1.5, -1.6          -1.0, -1.1          0.80, 0.69     0.0, 0.0       0.3, 0.3        100.0, 100.0
10         119    -9.7, -10.7         -9.7, -10.6         1.46, 1.26     4.2, 5.0       11.5, 12.0      95.8, 95.0
20         231    -18.3, -20.3        -19.4, -21.2        1.96, 1.82     19.1, 21.2     31.7, 32.7      85.7, 84.4
31         389    -31.7, -35.2        -30.1, -32.9        2.80, 2.57     21.6, 24.4     31.8, 33.5      81.8, 79.2
62         739    -60.2, -66.8        -60.2, -65.7        3.13, 2.68     41.8, 46.0     44.4, 47.2      69.6, 64.9
125        1,453  -120.0, -132.5      -121.3, -132.5      6.15, 5.25     63.7, 66.5     57.6, 61.8      57.1, 54.2
250        2,961  -239.0, -255.7      -242.6, -264.9      11.05, 8.76    89.8, 92.5     83.4, 89.3      42.2, 39.8
500        5,868  -374.4, -347.4      -485.1, -529.9      1.23, 0.40     98.6, 98.6     110.4, 117.6    20.0, 17.1
**0.5 us**
1          13     -0.19, -0.21        -0.20, -0.22        0.12, 0.10     0.0, 0.0       0.4, 0.4        100.0, 100.0
10         112    -1.95, -2.19        -2.04, -2.23        0.39, 0.36     1.8, 1.8       13.3, 13.2      99.1, 99.1
20         212    -3.66, -4.08        -4.08, -4.46        0.50, 0.45     2.8, 3.3       5.5, 7.1        97.2, 97.2
31         393    -6.69, -7.43        -6.33, -6.92        0.57, 0.52     6.9, 7.6       20.1, 20.5      94.7, 93.9
62         763    -12.98, -14.42      -12.65, -13.84      1.13, 1.05     12.2, 12.8     21.8, 23.5      90.8, 89.4
100        1,225  -20.79, -23.13      -20.40, -22.32      1.12, 1.03     18.4, 20.2     27.6, 29.2      86.0, 84.5
200        2,428  -41.63, -46.21      -40.80, -44.64      1.68, 1.46     32.2, 34.7     39.2, 42.1      76.7, 73.8
400        4,870  -82.94, -91.72      -81.61, -89.29      2.41, 2.22     53.6, 57.4     50.6, 54.5      63.2, 60.1
800        9,604  -163.6, -179.3      -163.2, -178.6      2.95, 2.53     78.3, 80.4     74.8, 80.5      48.5, 45.7
1,600      19,293 -313.5, -315.8      -326.4, -357.1      2.09, 1.22     93.2, 97.8     98.4, 105.5     35.5, 24.4
3,200      38,583 -383.1, not run     -652.9, not run     0.05, not run  99.0, not run  132.0, not run  14.9, not run
========== ====== =================== =================== ============== ============== =============== ==============

======================================================= ============== ============== ==============
figure                                                  limit          tt             ss_hot
======================================================= ============== ============== ==============
single pulse in the train bench, 2 us, 0.5 us (mV)      printed        294.4, 299.8   277.4, 280.2
isolated peak, 2 us at 31 kHz (mV)                      240 to 360     296.8          278.9
isolated peak, 0.5 us at 20 and 100 kHz (mV)            240 to 360     301.5, 302.5   281.8, 282.5
recovers, 2 us at 31 kHz, 0.5 us at 20 and 100 kHz      1              1, 1, 1        1, 1, 1
highest rate that recovers, 2 us (kHz)                  printed        250            250
first rate that does not, 2 us (kHz)                    printed        500            500
highest rate that recovers, 0.5 us (kHz)                printed        1,600          800
first rate that does not, 0.5 us (kHz)                  printed        3,200          1,600
Isat less the leakage over one hit's charge (kHz)       printed        14.4           21.2
counted hits, 2 us at 1 and 31 kHz (%)                  printed        100, 81.8      100, 79.2
counted hits, 0.5 us at 1 and 100 kHz (%)               printed        100, 86.0      100, 84.5
======================================================= ============== ============== ==============

The baseline falls with the hit rate as the pulse area predicts, by 0.97 mV per kHz on the 2 us range and 0.20
mV per kHz on the 0.5 us range at tt. The isolated peaks stay within 1.4 % of the single pulse at both corners up
to 125 kHz on the 2 us range and 800 kHz on the 0.5 us range. The chain stops recovering where the fallen
baseline meets the follower's floor at ``vss``. At tt on the 2 us range the baseline stood at 144 mV under
250 kHz and isolated peaks were 0.2 % high, and at 500 kHz it stood at 9 mV and they were 33 % low. On the
0.5 us range at tt the 1,600 kHz rung kept the isolated peaks within 4.2 % at a baseline of 70 mV, and at
ss_hot it lost 17 %. The plan's limit of Isat less the leakage over one hit's charge does not apply, because
Mf's current is not held at Isat: the model carries its diode law, and V(in) less V(amp) peaked at 80 mV at tt
under 31 kHz and 106 mV under 250 kHz on the 2 us range.

The model holds the follower's floor but not the swing of ``s1`` and ``s2``. At 250 kHz on the 2 us range at
tt, ``out``'s baseline has fallen by 239 mV and ``s2``'s by as much over the follower's gain. Whether the second
stage keeps its gain there was not run on the transistors, so the highest rates above are upper bounds.

The piled-up share and the peak spread count every hit after the settling. At the lower rates a few hits that
fall on another's pulse carry most of the spread, so the spread does not rise evenly with the rate (13.3 % at
10 kHz and 5.5 % at 20 kHz on the 0.5 us range at tt). The baseline wander is the rms spread of the baseline
samples. At tt it grows to 11.1 mV at 250 kHz on the 2 us range and to 2.9 mV at 800 kHz on the 0.5 us range.

A hit that arrives while ``out`` still stands above the threshold from the one before makes no new edge on
``hit``, so the counted share falls with the rate as the chance that the next hit comes within a few peaking
times: 95.8 % at 10 kHz and 81.8 % at 31 kHz on the 2 us range, and 99.1 % at 10 kHz and 86.0 % at 100 kHz on
the 0.5 us range, at tt. A microcontroller that counts ``hit`` edges counts every hit that stands alone.

.. image:: pileup.png

The plot is drawn by ``make count_rate`` from the run at tt. It shows ``out`` 200 us into the measured part of
the trains at 31 kHz (2 us range) and 100 kHz (0.5 us range, raised by 400 mV), and the baseline shift against
the rate with the prediction from the chain's pulse area.

Kickback of ``hit``
-------------------

``bench/peak.spice`` injects 4,000 electrons at tt on both ranges, once at code 0, where ``hit`` rises during
the pulse and falls after it, and once at code 15, where ``hit`` stays low. The schematic couples ``hit`` and
``release`` to ``in`` through 5 aF each as wire estimates. The run was ``make kickback`` (``signoff run
runs/kickback.toml -j 1 -v``) on the present design, every cell from its schematic, and ended
SIGNOFF PASS against a tenth of the specification's window for 40,000 electrons.

========================= ============== ==============
figure                    2 us           0.5 us
========================= ============== ==============
peak, ``hit`` switching   29.82 mV       29.73 mV
peak, ``hit`` idle        29.48 mV       29.58 mV
difference                0.34 mV        0.15 mV
========================= ============== ==============

The difference is some 47 and 21 electrons, less than the 56 electrons that one 1.8 V edge puts through 5 aF,
because ``hit`` rises while the pulse is already rising and its falling edge comes after the peak.



Peak hold under mismatch
------------------------

``make hold_mismatch`` (``signoff run runs/hold_mismatch.toml``) runs the ``hold`` bench on 20 fixed-seed
mismatch samples at ss_cold, where the held error and the release time were largest over the corners, on both
ranges at code 0, every cell from its schematic. Each row holds the mean plus three standard deviations of the
20 samples to the project row's limit, and ``hit`` must stay low after every release.

The first run, on the design that released the hold node onto ``baseline_copy``, ended SIGNOFF FAIL. The held
error reached 7.2 % on one sample and 8.66 % (4,000 electrons, 0.5 us range) and 8.82 % (40,000 electrons,
2 us range) at three standard deviations, against 2 %, while droop, release and release quiet passed. The
second run, on the present design, which releases the node to a floor under the copy and lets the detector
lift it to ``out``, ended SIGNOFF PASS.

================================== ====== ====== ====== ===========
figure                             range  mean   sd     mean + 3 sd
================================== ====== ====== ====== ===========
held error, 4,000 e (%)            2 us   0.28   0.14   0.70
held error, 4,000 e (%)            0.5 us 0.16   0.024  0.23
held error, 40,000 e (%)           2 us   0.42   0.15   0.85
held error, 40,000 e (%)           0.5 us 0.32   0.12   0.70
droop over 50 us (%)               2 us   0.0060 0.0004 0.0073
droop over 50 us (%)               0.5 us 0.0055 0.0004 0.0066
release (ns)                       2 us   725    18     780
release (ns)                       0.5 us 744    16     791
``out`` moved by the release (%)   2 us   0.12   0.012  0.15
``out`` moved by the release (%)   0.5 us 0.17   0.003  0.18
================================== ====== ====== ====== ===========

The held errors are shares of the 40,000 electron peak. The limits are 2 % for the held error, 1 % for the droop and the move of ``out``, and 1 us for the release.

The ADC's sample on ``held``
----------------------------

``make sampling`` (``signoff run runs/sampling.toml``) loads ``held`` with 0.15 pF of routing and connects the
ADC's 2 pF through a 1 kohm switch, five peaking times after each of ten 40,000 electron hits at code 0. The
capacitor is precharged before each sample, to ``vss`` for five reads and to ``vdd`` for five, for sampling
times of 100, 250 and 500 ns and 1 and 2 us, and each read ends with a release. ``measure/sampling.tcl`` gives
what the capacitor holds when its switch opens against ``held`` just before it closed, how long ``held`` takes
to come back within 1 % of the peak, and how far ``held`` and the hold node stay moved after the sample, each
against the hit's peak above ``held``'s released level. The run was at tt and ss_cold on both ranges, every cell
from its schematic.

The first run, on the design whose detector compared ``out`` with ``held`` itself, ended SIGNOFF FAIL. A sample
from ``vss`` left the hold node 28.2 to 30.2 % of the peak higher, and the ADC read 27.5 to 29.4 % high at
1 us. The second run, with the detector on the sense follower, ended SIGNOFF PASS.

=============================================== ================ ================
figure, worst over tt and ss_cold, both ranges  from ``vss``     from ``vdd``
=============================================== ================ ================
ADC error, 100 ns sample (%)                    -79.0            +205.9
ADC error, 250 ns sample (%)                    -3.43            +32.6
ADC error, 500 ns sample (%)                    -0.024           +0.14
ADC error, 1 us sample (%)                      -0.0091          -0.0082
ADC error, 2 us sample (%)                      -0.0090          -0.0081
``held`` back within 1 %, 1 us sample (ns)      305              410
``held`` moved after a 1 us sample (%)          -0.0088          -0.0079
hold node moved after a 1 us sample (%)         -0.0090          -0.0081
``out`` moved by a 1 us sample (%)              0.35             0.34
=============================================== ================ ================

The rows hold the ADC's error and ``held``'s move for a 1 us sample to 1 % and 0.1 %. A sampling time of
500 ns or more reads ``held`` within 0.15 % whatever the capacitor held before.

Firing charge of ``hit``
------------------------

``make firing`` (``signoff run runs/firing.toml``) finds the charge of a single hit that first fires ``hit``.
Each rung of the ladder is its own transient from the operating point, since hits 10 peaking times apart in one
transient let the baseline holder ratchet up by 3 % before the ladder fired. A coarse ladder 8 % of nominal
apart from 80 %, carried on up to 200 % or down to 40 % when needed, is followed by three rungs 2 % apart under
the first coarse rung that fired, and the firing charge is midway between the last quiet rung and the first
that fires. ``measure/firing.tcl`` also gives the DAC's height and the holder's offset before the charge, and
fails a record in which ``hit`` rises before the charge, never fires or fires at its lowest rung. The run covered
the five corners on both ranges at codes 0, 7 and 15, and 20 fixed-seed mismatch samples at tt on the 0.5 us
range at codes 0 and 15, every cell from its schematic, with six cores, and took 935 s for its rows.

The first run, on the design whose DAC offset unit equalled the others, put code 0 at 111 to 121 % of nominal
over the corners, outside the goal of 85 to 115 % at ss_hot, ss_cold and ff_hot, with codes 7 and 15 at 95 to
109 %, and ended SIGNOFF FAIL. The second, on the present design, ended SIGNOFF FAIL on its mismatch rows alone: every corner row
passed, with every code at 95 to 109 % of nominal, ``hit`` never quiet on a rung above the firing charge and
never firing twice.

======= ====== ========== ========== ===========
corner  range  code 0 (%) code 7 (%) code 15 (%)
======= ====== ========== ========== ===========
tt      2 us   99         99         99
tt      0.5 us 101        99         99
ss_hot  2 us   105        105        105
ss_hot  0.5 us 107        107        105
ss_cold 2 us   103        107        107
ss_cold 0.5 us 105        109        107
ff_cold 2 us   97         97         95
ff_cold 0.5 us 101        97         97
ff_hot  2 us   99         95         95
ff_hot  0.5 us 105        97         97
======= ====== ========== ========== ===========

Over the 20 samples code 15 fired at 91 to 109 % of nominal, mean 98.3 % and standard deviation 5.2 %, so its
mean less three standard deviations, 82.6 %, misses the goal. The holder's offset had a standard deviation of
3.6 mV (from -8.4 to +5.2 mV) and the DAC's height 1.9 mV. At code 0 thirteen samples gave a figure, from 45 to
199 %, five held ``hit`` high from the operating point and two did not fire by 200 %, so the three mismatch
rows end in error. The spread is an open item in the pending list.
