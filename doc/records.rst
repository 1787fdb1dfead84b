Records of the long runs
========================

Three runs are too long for CI and are made by hand with make targets. Each has its own configuration under
``runs/``, which ``make test`` does not read, because its list of configurations takes ``signoff/*.toml`` alone.
Every figure below comes from the schematic, printed by ``signoff`` on the netlists in ``spice/`` of the
present design, with low-Vt mirrors in the transconductors. Each run used two cores at most.

========================== ============================== =========================================
target                     configuration                  what it shows
========================== ============================== =========================================
``make crossings``         ``runs/crossings.toml``        block benches and the chain at the crossings of the specification's ranges
``make sink_current``      ``runs/sink_current.toml``     ``amp`` against ``in`` with the csa's sink current moved by 10 %
``make range_change``      ``runs/range_change.toml``     recovery of ``out`` after ``rng`` toggles while the chain works
========================== ============================== =========================================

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

The run was ``make crossings``, that is ``signoff run runs/crossings.toml -j 2 -v``, and took 171 s of wall
time. It ended SIGNOFF PASS, with every binding row met at every crossing. The csa loop was run with the 1 pF
sensor, which gives it the largest feedback factor. Each cell gives the 2 us range, then the 0.5 us range.

=============================== ======================== =============== ================= =============== =====================
figure                          limit                    ss_cold         ff_hot_low_supply ss_passives_low ff_passives_high
=============================== ======================== =============== ================= =============== =====================
peak, 40,000 e (mV)             240 to 360               269.6, 269.0    303.5, 302.8      277.7, 280.7    309.1, 304.4
peaking time (ns)               1500 to 2500, 375 to 625 2109, 560.3     1635, 457.3       1556, 439.2     2209, 576.5
undershoot, 40,000 e (%)        at most 3                0.18, 0.02      0.28, 0.00        0.15, 0.01      0.35, 0.01
undershoot, 4,000 e (%)         at most 3                0.18, 0.11      0.25, 0.18        0.14, 0.07      0.34, 0.35
csa phase margin, 1 pF (deg)    at least 55              74.2, 112.1     88.5, 108.1       79.9, 108.2     83.8, 110.8
shaper phase margin (deg)       at least 55              133.7, 113.0    125.2, 104.7      124.4, 109.4    130.5, 106.9
replica phase margin (deg)      at least 55              95.5, 95.5      97.2, 97.2        97.4, 97.4      95.3, 95.3
4,000 to 40,000 e gain ratio    printed                  1.003, 1.001    1.031, 1.017      1.004, 1.000    1.019, 1.012
vdd less the top of ``s2`` (mV) printed                  321.8, 322.5    358.8, 359.5      312.6, 309.0    639.7, 645.1
stage 1 C / Gm (ns)             printed                  949.4, 194.7    793.3, 159.3      764.7, 156.7    939.4, 180.9
stage 2 C / Gm (ns)             printed                  952.5, 200.3    819.7, 171.8      770.6, 161.7    1149, 244.4
shaper Rs Cs (ns)               printed                  1049, 227.9     687.1, 149.8      611.1, 134.4    1181, 255.1
=============================== ======================== =============== ================= =============== =====================

V(in) less V(va) stayed within 0.17 mV of zero at every crossing. The least margin is the 2 us peaking time of
1556 ns at ``ss_passives_low``, 3.7 % above its limit. The csa's 74.2 degrees at ``ss_cold`` is the
schematic's; the main configuration's extracted core keeps 81.4 degrees there.

The crossing of fast devices with high passives first failed three rows, with the previous mirrors of
standard-Vt devices: 389.0 and 376.5 mV of peak, and 636.2 ns of peaking time on the 0.5 us range. Stage 2's
C / Gm was 2325 and 549 ns there, twice stage 1's, because the stage-2 load units' pairs kept only 0.17 V from
source to drain. The mirrors are now low-Vt devices (design failures, stage-2 load pair near triode), and the
stage-2 C / Gm at that crossing fell to 1149 and 244 ns. The ``gmc_ac`` bench that prints C / Gm feeds the
integrator from stand-in bias lines; the chain's pulse bench agrees with it.

Sink current
------------

``make sink_current`` (``signoff run runs/sink_current.toml -j 2 -v``) moves the csa's folded sink current by
10 % either way with an offset on its ``vbn`` line, at ss_cold and ff_hot, and took 471 s of wall time. It
ended SIGNOFF PASS.

========================================== ========== ================ ================
figure                                     limit      ss_cold          ff_hot
========================================== ========== ================ ================
largest distance of ``amp`` from ``in``    at most 60 13.2 mV          14.6 mV
V(in) less V(va), sink 10 % low            printed    11.6 mV          15.6 mV
V(in) less V(va), sink 10 % high           printed    -11.0 mV         -14.8 mV
========================================== ========== ================ ================

Both ranges gave the same figures to 0.01 mV. The input offset stays inside the 18 mV at which Mf's margin
over the leakage is used up.


Range change
------------

``make range_change`` (``signoff run runs/range_change.toml -j 2 -v``) toggles ``rng`` through 1 kohm with
5 ns edges while the chain works, at tt and ss_hot. A 40,000 electron pulse comes 5 us into the record on the
2 us range, ``rng`` rises 60 us later, a second pulse follows 8 ms after that on the 0.5 us range, ``rng`` falls
30 us later, and a third pulse follows 8 ms after that. The run took 1349 s of wall time and ended SIGNOFF
PASS.

=============================================== ================ =========== ===========
figure                                          limit            tt          ss_hot
=============================================== ================ =========== ===========
peak before the toggles, 2 us (mV)              240 to 360       292.8       277.1
peaking time before the toggles, 2 us (ns)      1500 to 2500     1828        2088
peak between the toggles, 0.5 us (mV)           240 to 360       295.3       278.3
peaking time between the toggles, 0.5 us (ns)   375 to 625       495.6       556.0
peak after the toggle back, 2 us (mV)           240 to 360       292.8       277.1
largest excursion of ``out``, toggle to 0.5 us  printed          -295.0 mV   -285.6 mV
settling to 1 % of the peak, toggle to 0.5 us   printed          1.52 ms     2.26 ms
largest excursion of ``out``, toggle to 2 us    printed          +70.5 mV    +36.5 mV
settling to 1 % of the peak, toggle to 2 us     printed          1.75 ms     2.58 ms
=============================================== ================ =========== ===========

Each toggle enables or disables transconductor units and shifts the stages' offsets, so ``out`` first
swings, on the toggle to 0.5 us down towards ground, and then returns at the pace of the baseline restorer,
whose time constant is near 0.8 ms. After 8 ms the baseline stands within 0.6 mV of its level before the
toggle, and the pulse after the toggle back repeats the first within 0.01 mV. A system that changes the range
should wait about 3 ms before it takes the next hit as valid.

The record holds a 20 ns maximum step over its 16 ms, where the pulse bench holds 10 ns and 2.5 ns. Its peaks
read 0.9 % above the pulse bench's at tt on the 2 us range and 3.0 % above on the 0.5 us range, with peaking
times 5 and 6 ns shorter, so these peak figures show the chain working after a toggle and are not its
amplitude.

A first run with 2 ms between each toggle and the next pulse failed every row as not measured, because
``out`` was still 4.3 mV from its baseline, outside the 1 % band of 2.9 mV, in the 1 us before the next charge.
