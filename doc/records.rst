Records of the long runs
========================

Three runs are too long for CI and are made by hand with make targets. Each has its own configuration under
``runs/``, which ``make test`` does not read, because its list of configurations takes ``signoff/*.toml`` alone.
Every figure below comes from the schematic and was printed by ``signoff`` on the netlists in ``spice/`` of
the design before the shaper, stage-1 and cascode-line changes described in the design failures (stage-2
compression at ss_hot, ENC on the 2 us range over its limit). The runs are not yet repeated on the present
design. Each run used two cores at most.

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

The run was ``make crossings``, that is ``signoff run runs/crossings.toml -j 2 -v``, and took 1151 s of wall
time for 48 simulations. The csa loop was run with the 1 pF sensor, which gives it the largest feedback factor.
Each cell gives the 2 us range, then the 0.5 us range.

=============================== ======================== =============== ================= =============== =====================
figure                          limit                    ss_cold         ff_hot_low_supply ss_passives_low ff_passives_high
=============================== ======================== =============== ================= =============== =====================
peak, 40,000 e (mV)             240 to 360               257.5, 248.6    349.4, 326.4      280.2, 266.8    **417.3**, **383.1**
peaking time (ns)               1500 to 2500, 375 to 625 2363, **631.0** 1782, 509.8       1675, 468.8     **2645**, **687.6**
undershoot, 40,000 e (%)        at most 3                0.38, 0.11      1.25, 0.17        0.32, 0.15      1.70, 0.30
undershoot, 4,000 e (%)         at most 3                0.29, 0.17      0.50, 0.57        0.23, 0.13      0.56, **none**
csa phase margin, 1 pF (deg)    at least 55              79.4, 110.3     95.3, 106.2       86.6, 106.3     89.2, 109.2
shaper phase margin (deg)       at least 55              133.0, 114.4    122.7, 106.0      121.3, 110.9    130.3, 108.1
replica phase margin (deg)      at least 55              95.5, 95.5      97.2, 97.2        97.4, 97.4      95.3, 95.3
4,000 to 40,000 e gain ratio    printed                  1.029, 1.023    1.177, 1.109      1.007, 1.000    1.087, 1.055
vdd less the top of ``s2`` (mV) printed                  335.7, 345.9    306.1, 332.4      309.7, 325.0    516.3, 555.1
stage 1 C / Gm (ns)             printed                  1034.5, 217.7   965.5, 204.6      828.2, 174.1    1062.4, 209.3
stage 2 C / Gm (ns)             printed                  1025.4, 213.8   1142.3, 249.5     813.4, 169.4    **2437.2**, **576.5**
shaper Rs Cs (ns)               printed                  1125.7, 223.5   715.8, 143.0      663.9, 134.2    1214.9, 238.7
=============================== ======================== =============== ================= =============== =====================

Figures in bold miss their row or stand out. The verdict was SIGNOFF FAIL, with 6 of the 11 binding rows met.
V(in) less V(va) stayed within 0.17 mV of zero at every crossing.

Every loop keeps more than 24 degrees of margin over its row at every crossing, and the slow crossings keep
every row but one. At ``ss_cold`` the 0.5 us range peaks at 631.0 ns against 625 ns. That corner is also one of
the main configuration's, where the same figure misses, so it adds no new failure.

The crossing of fast devices with high passives fails four rows. The pulse peaks at 417.3 mV and 383.1 mV and
peaks late, at 2645 ns and 687.6 ns. The block benches place the fault in the integrator's second stage, whose
C / Gm is 2.3 times that of the first stage on the 2 us range and 2.8 times on the 0.5 us range, where both
stages measure alike at the slow crossings. A second stage with half its load Gm has twice its gain and a time
constant twice as long, which accounts for both the high peak and the late peak. The fast crossing at 1.62 V
shows the same trend more weakly (stage 2 at 1.18 and 1.22 times stage 1) together with a compressed large
pulse (gain ratio 1.177). The ``gmc_ac`` bench feeds the integrator from stand-in bias lines, but the chain's
own pulse bench agrees with it. The cause inside the load units is not yet found.

The 4,000 electron undershoot on the 0.5 us range at ``ff_passives_high`` was not measured. Its 20 peaking time
window closes at 32.71 us, after the pulse bench's record ends at 32.25 us, so the row fails as not measured.
The late peak is the cause.
