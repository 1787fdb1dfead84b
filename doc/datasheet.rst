hunshape datasheet
==================

Charge-sensitive front end on SKY130 1.8 V devices, with a pin-selected peaking time of 2 us or 0.5 us, a
threshold discriminator and a peak hold.

Design
------

hunshape turns up to 40,000 electrons from a 3 pF sensor with up to 100 pA of leakage into a positive
semi-Gaussian pulse of 300 mV above a fixed baseline, for a microcontroller's ADC that samples it on a 2 pF
capacitor. The chain is CR-RC2 and has five blocks. Three more let a microcontroller that sleeps between hits
use it: ``hit`` wakes it when a pulse crosses a 4-bit threshold, and ``held`` keeps the pulse's peak until its
ADC has sampled it.

::

   sensor          csa                 shaper            integrator                        buffer
   3 pF    in  +--[Cf 1+3]--+       +--[Cs]--+       stage 1          stage 2
   ---||---+---+--[  Mf  ]--+       +--[Rs]--+       (4+12):(2+6)     (4+12):(3+9)        out
           |   |            |       |        |       ota units        ota units      +---+---- ADC, 2 pF
           +--[-A]----------+ amp --+-[-A]---+ sh --[attenuators]---[attenuators]---[SF]
                      Mpz 8x, Cpz 8(1+3)              s1 (va)          s2 (vb), baseline restorer
   iref -> bias: va, vgf, vb, csa lines, back-end lines, rng_b              rng -> every switch

   out --+--> discriminator  holder (6 nA, 10 pF) --baseline--> threshold <-- thr0 to thr3
         |                   comparator <---------reference---------'
         |                   `--> hit
         +--> peak_hold      detector, 2 pF, follower --> held
                             release, baseline_copy from the holder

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
* ``threshold``: a 4-bit DAC on the code pins with no logic. Its unit current is a temperature-flat voltage
  from the kit's PNP, Vbe plus a poly-ratio multiple of Delta Vbe, across poly matched to the DAC's load, so
  the threshold height above ``baseline`` is (code + 1) x 1,250 electrons times the chain's gain at tt, 9.1 to
  145 mV, whatever the poly's corner and temperature. Sixteen unit PMOS current sources, each steered to the
  load or to ``baseline``, keep the load's current constant.
* ``discriminator``: a transconductor of 6 nA into 10 pF holds a copy of the output's baseline. It never stops
  tracking, and it tracks at most 0.6 mV per us, far slower than a pulse rises. A follower inside its loop
  gives ``baseline`` to the DAC, and a second follower gives ``baseline_copy`` to the peak hold. A comparator
  with about 3 mV of hysteresis compares ``out`` with the DAC's reference and drives ``hit``.
* ``peak_hold``: a detector charges a 2 pF hold node one way until a sense follower reaches ``out``. The sense
  follower is a half-size copy of the follower that drives ``held``, and nothing outside loads it, so the
  ADC's sample cannot reach the detector. ``release``, slowed by starved inverters inside the IP, returns the
  node to a floor under ``baseline_copy``, which nothing else uses, so a release never moves ``out`` or the
  threshold. The floor is 20 kohm of poly carrying three units of the PTAT current, 60 mV at tt. Once
  ``release`` falls the detector lifts the node to ``out``, so the released level and the peak carry the same
  offsets.

The range pin moves every pole and zero together. It switches Cf and Cpz banks, a section of Rs, and the
integrator's switched transconductor units, so both ranges share one signal path. There is no logic.

Pins
----

===================== ========= ===============================================================================
pin                   direction description
===================== ========= ===============================================================================
``in``                input     sensor; positive charge and 0 to 100 pA of leakage flow in
``out``               output    pulse to the ADC, 2 pF sampling load
``rng``               input     1.8 V CMOS level; 0 selects 2 us, 1 selects 0.5 us
``thr0`` to ``thr3``  input     1.8 V CMOS levels, code = thr0 + 2 thr1 + 4 thr2 + 8 thr3; gates only
``hit``               output    1.8 V CMOS, high while ``out`` is above its baseline by more than the threshold;
                                it can rise while the chain starts, so take no hit as valid in the first 5 ms
                                after the supply ramp
``held``              output    the highest ``out`` since ``release`` last fell, for the ADC's 2 pF
``release``           input     1.8 V CMOS level; high clears ``held``, which returns to the baseline as it falls
``iref``              input     PTAT reference current sunk into the IP, 1.0 uA at 27 C
``vdd``               supply    1.62 to 1.98 V
``vss``               supply    ground
===================== ========= ===============================================================================

Operating conditions
--------------------

========================== ======================================================
condition                  range
========================== ======================================================
supply ``vdd``             1.62 to 1.98 V
temperature                0 to 70 C
sensor capacitance         1 to 5 pF, 3 pF nominal
sensor leakage into ``in`` 0 to 100 pA
charge                     up to 40,000 electrons
``iref``                   1.0 uA at 27 C, proportional to absolute temperature
load on ``out``            2 pF
load on ``held``           2 pF
load on ``hit``            0.5 pF
``release``                high from power-up until the first read
========================== ======================================================

Electrical characteristics
--------------------------

The figures come from the last clean-clone run of ``.ci/run``, which runs ``make test`` (``signoff run
signoff/hunshape.toml``) on the present design, over the five corners. tt is 1.8 V and 27 C, ss has high res and
cap at 1.62 V and 0 or 70 C, and ff has low res and cap at 1.98 V and 0 or 70 C. The chain ran with the
extracted core (``csa``, capacitance only) and every other block from its schematic, which the source column
calls extracted. Minimum and maximum are over the five corners, typical is tt, and a corner in brackets is
where the extreme fell. The charge is 40,000 electrons through 3 pF with 100 pA of leakage unless a row says
otherwise.

============================================ ====== =============== ======= =============== ============= =========
characteristic                               range  minimum         typical maximum         limit         source
============================================ ====== =============== ======= =============== ============= =========
peak amplitude above baseline (mV)           2 us   269.4 (ss_cold) 292.7   302.4 (ff_hot)  240 to 360    extracted
peak amplitude above baseline (mV)           0.5 us 264.7 (ss_cold) 289.3   297.3 (ff_hot)  240 to 360    extracted
peaking time (ns)                            2 us   1632 (ff_cold)  1903    2203 (ss_hot)   1500 to 2500  extracted
peaking time (ns)                            0.5 us 443 (ff_cold)   499     567 (ss_hot)    375 to 625    extracted
undershoot, 40,000 e (% of peak)             2 us   0.19            0.21    0.22 (ss_hot)   at most 3     extracted
undershoot, 4,000 e (% of peak)              2 us   0.15            0.26    0.35 (ff_hot)   at most 3     extracted
undershoot, 40,000 e (% of peak)             0.5 us 0.00            0.00    0.02 (ss_cold)  at most 3     extracted
undershoot, 4,000 e (% of peak)              0.5 us 0.14            0.18    0.25 (ff_hot)   at most 3     extracted
ENC, 3 pF, 100 pA (e rms)                    2 us                   234.5   249.3 (ss_hot)  300 at ss_hot extracted
ENC, 3 pF, 100 pA (e rms)                    0.5 us                 302.8   313.0 (ss_hot)  400 at ss_hot extracted
csa phase margin, 1 to 5 pF (deg)            both   81.4 (ss_cold)  87.9                    at least 55   extracted
shaper phase margin (deg)                    both   101.8 (ff_cold) 106.0                   at least 55   extracted
integrator phase margin (deg)                both   80.9 (ff_hot)   82.1                    at least 55   extracted
replica phase margin (deg)                   both   95.4 (ss_hot)   96.2                    at least 55   extracted
baseline restorer phase margin (deg)         both   89.8 (ff_hot)   89.9                    at least 55   extracted
peak 5 ms after a 10 us supply ramp (mV)     2 us   268.9 (ss_cold) 292.7   302.4 (ff_hot)  240 to 360    extracted
idle power (mW)                              0.5 us                 0.676                   0.72 at tt    extracted
output baseline (mV)                         both   348.9 (ss_cold) 383.3   419.1 (ff_cold)               extracted
integral nonlinearity, 4,000 to 40,000 e (%) 2 us                   0.05                    1 at tt       extracted
integral nonlinearity, 4,000 to 40,000 e (%) 0.5 us                 0.07                    1 at tt       extracted
undershoot, 20 mismatch samples (% of peak)  0.5 us                         0.86 (tt)       at most 3     extracted
model peak against the chain (%)             2 us   0.23 (ff_hot)   0.51    1.41 (ss_hot)   at most 5     model
model peak against the chain (%)             0.5 us 0.20 (tt)       0.20    2.32 (ss_hot)   at most 5     model
============================================ ====== =============== ======= =============== ============= =========

The typical ENC on the 2 us range misses the specification's stretch goal of 200 electrons. The csa, shaper
and integrator margins are the least over both ranges, and the csa's over 1, 3 and 5 pF sensors. The 4,000 to
40,000 electron gain ratio stays within 2.7 % of one at every corner. The model rows compare the Verilog-A
model's peak, fitted at each corner from block runs, with the chain's. The idle power counts the threshold,
discriminator and peak hold.

Hit detection and peak hold
---------------------------

A read runs as follows. The charge arrives, and ``hit`` rises once ``out`` stands above its baseline by more than
the threshold, 0.16 to 1.02 us later (table below). ``held`` follows ``out`` up to its peak and keeps it. The
microcontroller wakes on ``hit``, waits at least one peaking time after ``hit`` rises so that ``out`` has peaked,
samples ``held`` and then pulses ``release``. Within 0.8 us of its rising edge ``held`` rests under the
baseline, some 80 to 90 mV at tt, deeper at slow and hot corners and shallower at fast and cold ones, because
the floor follows the poly resistors and the PTAT current. When ``release`` falls ``held`` rises back to the
baseline within about 0.4 us (the benches hold each pulse for 2 us). ``hit`` falls when ``out`` falls back
through the threshold less the comparator's hysteresis of about 3 mV. ``held`` keeps the highest ``out`` since
the last release, so of two hits before a release it gives the larger.

Any level of the hold node above ``out`` is an operating point of the detector, so ``held`` is undefined from
power-up until the first release. ``release`` is therefore held high from power-up until the first read, as
every bench holds it. While ``release`` is high, ``held`` stays under the baseline and a hit does not reach it,
and raising it moves neither ``out`` nor ``hit`` (release quiet below). The ADC should sample ``held`` for at
least 500 ns, after which it reads ``held`` within 0.15 % of the peak whatever its capacitor held before, and
the sample leaves the hold node where it was (``make sampling``, records of the long runs).

.. image:: timing.png

A read of a 4,000 and then a 40,000 electron hit at code 0 on the 0.5 us range at tt, with a release after
each and 50 us of hold before the second (``make timing`` from the ``hold`` run of ``make test``, extracted
core).

The figures below come from the same run as the electrical characteristics, on the ``hold``, ``threshold``,
``threshold_dc``, ``train``, ``toggle``, ``startup`` and ``model`` benches, code 0 unless a row says otherwise.
The times to ``hit`` are resolved to the bench's largest time step, 40 ns on the 2 us range and 10 ns on the
0.5 us range. The held error is ``held`` less its released level against the peak of ``out`` above its
baseline, as a share of the 40,000 electron peak.

============================================== ====== =============== ======= =============== ============= =========
characteristic                                 range  minimum         typical maximum         limit         source
============================================== ====== =============== ======= =============== ============= =========
charge to ``hit`` rising, 4,000 e (ns)         2 us   579 (ff_cold)   670     790 (ss)                      extracted
charge to ``hit`` rising, 4,000 e (ns)         0.5 us 255 (ff)        275     305 (ss)                      extracted
charge to ``hit`` rising, 40,000 e (ns)        2 us   252 (ff_cold)   295     340 (ss_hot)                  extracted
charge to ``hit`` rising, 40,000 e (ns)        0.5 us 155 (ff)        165     185 (ss)                      extracted
charge to ``hit``, 40,000 e, code 15 (ns)      2 us   732 (ff_cold)   855     1020 (ss_hot)                 extracted
charge to ``hit``, 40,000 e, code 15 (ns)      0.5 us 275 (ff_cold)   305     355 (ss)                      extracted
threshold step between codes, DC (mV)          both   9.04 (ff_hot)   9.07    9.11 (ss_cold)  above 0       extracted
threshold step, 20 mismatch samples (mV)       both   8.23 (tt)                               above 0       extracted
held error, 4,000 e (%)                        2 us   0.25 (ss_cold)  0.27    0.38 (ff_hot)   at most 2     extracted
held error, 4,000 e (%)                        0.5 us 0.12 (ff_cold)  0.16    0.27 (ss_hot)   at most 2     extracted
held error, 40,000 e (%)                       2 us   0.22 (ff_hot)   0.29    0.46 (ss_hot)   at most 2     extracted
held error, 40,000 e (%)                       0.5 us 0.11 (ff_cold)  0.23    0.48 (ss_hot)   at most 2     extracted
droop of ``held`` over 50 us (% of peak)       2 us   0.006 (ss_cold) 0.007   0.015 (ff_hot)  at most 1     extracted
droop of ``held`` over 50 us (% of peak)       0.5 us 0.006 (ss_cold) 0.007   0.014 (ff_hot)  at most 1     extracted
release, ``held`` within 1 % of floor (ns)     2 us   490 (ff_hot)    580     728 (ss_cold)   at most 1000  extracted
release, ``held`` within 1 % of floor (ns)     0.5 us 508 (ff_hot)    615     746 (ss_cold)   at most 1000  extracted
``out`` moved by a release, codes 0 and 15 (%) 2 us   0.11 (ss_cold)  0.13    0.14 (ff_hot)   at most 1     extracted
``out`` moved by a release, codes 0 and 15 (%) 0.5 us 0.16 (ss_hot)   0.21    0.25 (ff_cold)  at most 1     extracted
model held top against the chain (%)           2 us   0.25 (ss_cold)  0.67    1.41 (ss_hot)   at most 5     model
model held top against the chain (%)           0.5 us 0.07 (ss_cold)  1.14    2.28 (ff_hot)   at most 5     model
model ``hit`` rising against the chain (ns)    2 us   11.5 (tt)       11.5    21.1 (ss_hot)   within 50     model
model ``hit`` rising against the chain (ns)    0.5 us 9.6 (ff_hot)    13.8    17.6 (ss_cold)  within 50     model
============================================== ====== =============== ======= =============== ============= =========

A corner given as ss is both ss corners. Every case of the following rows was met at every corner.

* Threshold function: a hit of twice a code's nominal threshold fires ``hit`` once and a hit of half never
  does, for codes 0, 7 and 15 on both ranges.
* Train: five 40,000 electron hits at 31 kHz on the 2 us range at code 3 each fire ``hit`` once and none
  twice.
* Release quiet: raising ``release`` after a 40,000 electron hit leaves ``hit`` low, at codes 0 and 15.
* Baseline holder: 5 ms after a 10 us supply ramp on both ranges, and 3 ms after ``rng`` is raised and again
  after it is lowered, ``hit`` is low and a hit of twice code 0's threshold fires it.

``hit`` and ``release`` each keep 5 aF of estimated routing to ``in``, a tenth of the 50 aF allowed. What
``hit``'s edges put back into ``in`` shows in a 4,000 electron peak with ``hit`` switching (code 0) against
one where it stays low (code 15): 29.82 against 29.48 mV on the 2 us range and 29.73 against 29.58 mV on the
0.5 us range, at tt on the schematic (``make kickback``). The difference, 1.2 and 0.5 % of that peak, is about
47 and 21 electrons.

Threshold
~~~~~~~~~

The threshold is the charge of a single hit that first fires ``hit``. ``make firing`` finds it on a ladder of
single hits, each from the operating point, 2 % of nominal apart around the firing charge, at every corner on
both ranges for codes 0, 7 and 15 (schematic, firing record of the present design). The firing charge lies
within 95 to 109 % of nominal at every corner, within the goal of 15 %.

==== ======= ========================================== ==========================================
code nominal 2 us range: min, typical, max (e)          0.5 us range: min, typical, max (e)
==== ======= ========================================== ==========================================
0    1,250   1,212 (ff_cold), 1,238, 1,312 (ss_hot)     1,262 (tt, ff_cold), 1,262, 1,338 (ss_hot)
7    10,000  9,500 (ff_hot), 9,900, 10,700 (ss_cold)    9,700 (ff_cold), 9,900, 10,900 (ss_cold)
15   20,000  19,000 (ff_cold), 19,800, 21,400 (ss_cold) 19,400 (ff_cold), 19,800, 21,400 (ss_cold)
==== ======= ========================================== ==========================================

Every code's threshold follows from the DAC's height above ``baseline`` divided by the chain's gain, plus some
1.2 mV that the comparator needs above ``ref`` to fire on a pulse that only just crosses it, about 160
electrons. The DAC's offset unit takes that 1.2 mV off every code's height. The table below gives the height
at each corner (``threshold_dc``, DC) over the gain at that corner and range (the 40,000 electron peak rows of
the electrical characteristics), so it reads about 160 electrons under the firing charge. The height stays
within 0.46 % of its tt value at every corner, so what moves the threshold is the chain's gain, and every
code's minimum falls at ff_hot and its maximum at ss_cold. The height column is the DAC's height at tt in mV,
and the last column is the standard deviation of the DAC's height over 20 fixed-seed mismatch samples at tt,
in electrons at tt's gain on the 2 us range. Every other figure is in electrons.

==== ======= ====== ====== ====== ====== ====== ====== ====== ======
\                   2 us range           0.5 us range         mismatch
------------------- -------------------- -------------------- ------
code nominal height min    typ    max    min    typ    max    sd
==== ======= ====== ====== ====== ====== ====== ====== ====== ======
0    1,250   7.9    1,040  1,080  1,178  1,058  1,092  1,199  29
1    2,500   17.0   2,237  2,321  2,533  2,276  2,349  2,578  46
2    3,750   26.1   3,434  3,563  3,888  3,494  3,605  3,957  65
3    5,000   35.2   4,631  4,804  5,243  4,711  4,861  5,336  80
4    6,250   44.2   5,828  6,046  6,597  5,928  6,118  6,715  102
5    7,500   53.3   7,024  7,287  7,951  7,146  7,373  8,093  116
6    8,750   62.4   8,221  8,528  9,305  8,363  8,629  9,472  139
7    10,000  71.5   9,417  9,769  10,659 9,580  9,885  10,850 152
8    11,250  80.6   10,614 11,010 12,013 10,797 11,141 12,228 160
9    12,500  89.6   11,810 12,251 13,367 12,013 12,396 13,605 172
10   13,750  98.7   13,006 13,492 14,720 13,230 13,651 14,983 196
11   15,000  107.8  14,202 14,732 16,074 14,447 14,907 16,360 209
12   16,250  116.9  15,398 15,973 17,427 15,663 16,162 17,738 230
13   17,500  126.0  16,593 17,213 18,780 16,880 17,417 19,115 243
14   18,750  135.0  17,789 18,453 20,133 18,096 18,671 20,492 267
15   20,000  144.1  18,984 19,693 21,485 19,312 19,926 21,869 279
==== ======= ====== ====== ====== ====== ====== ====== ====== ======

Under mismatch the threshold spreads by far more than the DAC's own share. Over 20 fixed-seed samples at tt on
the 0.5 us range (``make firing``) code 15 fired at 91 to 109 % of nominal, a standard deviation of 5.2 %,
about 1,050 electrons or 7.7 mV at ``out``, so its mean less three standard deviations is 82.6 %. Most of it is
the offsets of the comparator and of the baseline holder, about 5 and 3.6 mV. At code 0, whose height is
7.9 mV, five samples held ``hit`` high at rest and two did not fire by twice the nominal charge. Without a
trim, use code 2 or above, whose height stands more than three standard deviations of those offsets above the
baseline. The pending list carries the spread as an open item.

The holder follows part of every pulse at its slew of about 0.5 mV per us and returns with a time constant of
some 170 us (the model page's holder values), so under a dense train of hits the held baseline, and the
threshold with it, rises above the quiet baseline.

Noise firing
~~~~~~~~~~~~

Rice's formula gives the rate at which the output noise alone crosses a level V upward as f0 exp(-V^2 / 2
sigma^2), where sigma is the rms output noise and f0 the noise's zero-crossing rate, both from ``.noise`` of the
chain from 1 Hz on the ``enc`` bench of the same run, and V is a code's nominal threshold times the gain. The
figures below are from that formula and not from a transient count.

====== ====== ============ ========= ================ ===============================
range  corner output noise f0        code 0, standing code 0 crossings per second
              (mV rms)     (kHz)     (sigma)
====== ====== ============ ========= ================ ===============================
2 us   tt     1.733        1,650     5.33             1.1
2 us   ss_hot 1.732        1,628     5.01             5.6
0.5 us tt     2.187        1,782     4.13             354
0.5 us ss_hot 2.135        1,691     3.99             581
====== ====== ============ ========= ================ ===============================

Code 1 stands at least 7.9 standard deviations up in every case, so the lowest code that noise alone fires
less than once a second is code 1 on both ranges, at tt and at ss_hot. Code 0 fires about once a second on
the 2 us range at tt and some hundreds of times a second on the 0.5 us range.

Baseline
--------

The output baseline is untrimmed. Over 20 fixed-seed mismatch samples at tt on the 0.5 us range it lies
between 347.0 and 436.1 mV with a standard deviation of 23.3 mV, and the 40,000 electron peak between 283.1 and
293.5 mV, from the same run as the electrical characteristics. At ss_cold and ff_hot, where ``va`` and the supply are lowest and
highest, every sample lies between 312.1 and 472.9 mV on both ranges. Most of the spread is the offset of the
baseline restorer's input pair. The baseline follows the supply through ``vb``, a fixed share of ``vdd``. At tt
it moved from 347.4 mV at 1.62 V to 419.4 mV at 1.98 V, 0.20 mV for each mV of supply (``signoff sim
signoff/hunshape.toml peak --corner tt --samples 0 --at vdd=1.62,1.98``, 2 us range, extracted core). Under a
train of hits the baseline falls by about 0.97 mV per kHz of hit rate on the 2 us range and 0.20 mV per kHz on
the 0.5 us range, as the count-rate section gives.

Margin under mismatch
---------------------

The peak and the peaking time stay inside their windows at the mean and three standard deviations of 20
fixed-seed mismatch samples, at ss_cold and ff_hot on both ranges, where their extremes fall. The figures come
from the same run as the electrical characteristics, on the ``peak`` bench (one 40,000 electron pulse recorded to the end of its
peaking-time window) with the extracted core. They are project rows.

=================== ====== ======= ===== ==== =========== =========== ============
figure              range  corner  mean  sd   mean - 3 sd mean + 3 sd limit
=================== ====== ======= ===== ==== =========== =========== ============
peak amplitude (mV) 2 us   ss_cold 268.2 4.68 254.1       282.2       240 to 360
peak amplitude (mV) 2 us   ff_hot  301.3 4.15 288.8       313.7       240 to 360
peak amplitude (mV) 0.5 us ss_cold 263.1 3.44 252.8       273.4       240 to 360
peak amplitude (mV) 0.5 us ff_hot  296.1 3.24 286.4       305.9       240 to 360
peaking time (ns)   2 us   ss_cold 2197  17.1 2146        2248        1500 to 2500
peaking time (ns)   2 us   ff_hot  1666  10.7 1634        1698        1500 to 2500
peaking time (ns)   0.5 us ss_cold 564.5 5.59 547.8       581.2       375 to 625
peaking time (ns)   0.5 us ff_hot  449.2 3.52 438.6       459.7       375 to 625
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
so a system that changes the range should wait about 3 ms before it takes a hit as valid. ``hit`` can also
rise while the chain starts, so a system takes no hit as valid in the first 5 ms after the supply ramp. The
range-change figures come from ``make range_change`` at tt and ss_hot on the schematic, and the records of the
long runs give them in full. The baseline holder follows both the start-up and the range change: 5 ms after
the ramp and 3 ms after each toggle ``hit`` is low and code 0 fires on twice its threshold, at every corner
(``startup`` and ``toggle`` benches of the run above).

Count rate
----------

Each hit leaves an area under ``out``, and the baseline restorer holds the mean of ``s2`` at ``vb``, so the
baseline between hits falls in proportion to the hit rate. The count rate is limited where that baseline meets
the follower's floor at ``vss``, and not at Isat less the leakage as the plan assumed, because Mf is a diode
whose current follows the mean charge rate with a small move of ``amp``. ``make count_rate``, run on the
present design, drives the model, fitted from block runs at tt and ss_hot, with seeded Poisson trains of 40,000
electron hits and 100 pA of leakage for 20 ms, and measures after the first 8 ms. ``hit`` is counted at code 0.
Each cell gives tt, then ss_hot.

=================================================== ============== =============== ===============
figure                                              range          at 31 kHz       at 100 kHz
=================================================== ============== =============== ===============
baseline shift (mV)                                 2 us           -31.7, -35.2
baseline shift (mV)                                 0.5 us         -6.7, -7.4      -20.8, -23.1
baseline wander (mV rms)                            2 us           2.80, 2.57
baseline wander (mV rms)                            0.5 us         0.57, 0.52      1.12, 1.03
hits piled up by more than 5 % (%)                  2 us           21.6, 24.4
hits piled up by more than 5 % (%)                  0.5 us         6.9, 7.6        18.4, 20.2
peak spread over every hit (% rms)                  2 us           31.8, 33.5
peak spread over every hit (% rms)                  0.5 us         20.1, 20.5      27.6, 29.2
isolated peak (mV)                                  2 us           296.8, 278.9
isolated peak (mV)                                  0.5 us         301.6, 282.0    302.5, 282.5
hits counted on ``hit`` (%)                         2 us           81.8, 79.2
hits counted on ``hit`` (%)                         0.5 us         94.7, 93.9      86.0, 84.5
=================================================== ============== =============== ===============

The baseline falls by 0.97 mV per kHz of hit rate on the 2 us range and by 0.20 mV per kHz on the 0.5 us range
at tt, as the transistor chain's pulse area predicts. The chain recovers, with isolated peaks within 5 % of a
single pulse, up to 250 kHz on the 2 us range at both corners and up to 1,600 kHz on the 0.5 us range at tt
(800 kHz at ss_hot), and not at the next rate of the ladder. These limits are upper bounds, because the model
leaves out the swings of the integrator's stages, which were not checked on the transistors at such baselines.
A hit that arrives while ``out`` still stands above the threshold from the one before makes no new edge, so
``hit`` counts every hit at 1 kHz and fewer as hits crowd. The records of the long runs give every rate of the
ladder.

.. image:: pileup.png

``out`` under the trains at 31 kHz (2 us range) and 100 kHz (0.5 us range, raised by 400 mV), and the baseline
shift against the hit rate (``make count_rate``, model at tt).

Model
-----

``model/hunshape.va`` is the Verilog-A view for system simulations, compiled by OpenVAF (``make model``). It
has the IP's pins and its parameters are fitted at each corner from block runs on the transistors; the model
page gives its equations. The ``model`` bench compares its peak, its held top and its rise of ``hit`` with
the transistor chain's at the same corner, for one 40,000 electron hit at code 0. The figures below come from
the same run as the electrical characteristics, the model against the chain with the extracted core. Only the
threshold's line is fitted at each corner; the holder, comparator and hold take their tt design values.

========= ====== ========= ============== ============== ============
corner    range  peak (mV) peak error (%) held error (%) ``hit`` (ns)
========= ====== ========= ============== ============== ============
tt        2 us   291.3     0.51           0.67           11.5
tt        0.5 us 290.3     0.20           1.14           13.8
ss_hot    2 us   274.4     1.41           1.41           21.1
ss_hot    0.5 us 273.5     2.32           0.99           17.1
ss_cold   2 us   270.2     0.28           0.25           11.5
ss_cold   0.5 us 268.8     1.39           0.07           17.6
ff_cold   2 us   298.0     0.75           1.00           13.7
ff_cold   0.5 us 298.3     0.33           1.17           11.0
ff_hot    2 us   301.7     0.23           0.56           14.2
ff_hot    0.5 us 295.9     0.63           2.28           9.6
========= ====== ========= ============== ============== ============

The limits are 5 % for the peak and the held top and 50 ns for ``hit``, and both ranges meet them at every
corner. The model carries the csa's open-loop gain and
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
each MIM capacitor as w l, each poly resistor as its length at a 1.41 um pitch and each PNP as its emitter,
and gives 0.340 mm2 for the whole IP. The integrator takes 0.272 mm2 of it, mostly in its
transconductors' degeneration resistors, and the threshold, discriminator and peak hold 0.024 mm2 (12,431,
10,443 and 1,332 um2). The drawn core needs 5.6 times its device area of 3,952 um2, so the whole IP is
estimated at 0.34 to 1.9 mm2. This is an estimate, not a layout figure.

Plots
-----

.. image:: pulse.png

The pulse at tt on both ranges (``make pulse``, extracted core).

.. image:: corners.png

The pulse at ss_cold, tt and ff_hot on both ranges, less its baseline (``make corners`` from the pulse runs of
``make test``, extracted core).

.. image:: csa_layout.png

The drawn core (``make picture``).
