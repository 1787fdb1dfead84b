Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of cases was later
found by reading the plan and the specification. A review of the first working chain added a third set. This
table keeps each case that held for the plan, what the design does about it, and the bench or run that covers
it. Severity is the review's. Figures are from the schematic at the corner named; the run is `signoff run
signoff/hunshape.toml` unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 24 8 38 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Integrator transconductors run out of tail current at 40,000 electrons, compressing the peak by 13 to
       16 %.
     - serious
     - No unit carries more than 30 % of its tail at 0 C. Each stage's gain is a count of identical ``ota``
       units; the stage-2 load set is 3 + 9 units on the attenuator's narrow taps, a third of the wide ones.
     - ``ota_dc`` (project rows ``ota_linearity_135mv`` and ``ota_linearity_353mv``, 2 %); the pulse bench
       prints ``gain_ratio`` at every corner; ``linearity`` (stretch row ``inl``).
   * - A transconductance set by poly or triode degeneration moves C / Gm with the poly and pushes the
       peaking time out of its window at ss_hot and ff_cold.
     - serious
     - Every Gm is set from ``iref`` by ratios of weak and moderate inversion PMOS pairs. The attenuator in
       front of each pair is a ratio of two res_high_po resistors, which does not follow the poly corner.
       C / Gm moves with the MIM alone.
     - ``gmc_ac`` prints C / Gm per stage (run at every corner while designing); rows ``peaking_time_2us``
       and ``peaking_time_0p5us``.
   * - The stage-2 transconductor has no output headroom at ff_hot, where its input sits at 1.5 V.
     - serious
     - ``ota`` has mirrored outputs, and a follower and attenuator shift each input down, so the output range
       does not depend on the input level.
     - The pulse bench prints ``s2_headroom_mv`` (supply less the stage-2 peak) and ``gain_ratio`` at every
       corner. ``make crossings`` holds the same rows at fast, hot and 1.62 V (records of the long runs).
   * - The CSA and shaper loops cannot be broken in a bench once the core is extracted.
     - serious
     - ``csa`` has separate ``amp`` and ``fb`` pins and ``shaper`` has ``sh_amp`` and ``sh_fb``; ``hunshape``
       joins each pair.
     - ``csa_loop`` and ``shaper_loop`` insert a Tian probe there (rows ``csa_phase_margin`` and
       ``shaper_phase_margin``); the pulse bench runs the joined chain.
   * - Mf's saturation current is set against ``va`` and not against ``in``, so an input offset uses up its
       margin over the leakage. With ``in`` above ``va`` that margin is 25.4 mV at ss_cold and 41.0 mV at
       ss_hot (``make input_offset``), where the first plan's Isat of 200 pA gave 18 mV.
     - serious
     - ``va`` comes from one unit of the CSA's sixteen input units connected in unity gain, on the same bias
       lines, and Isat is 300 pA (294 pA at ss_cold and 358 pA at ss_hot in that run). Past the margin Mf
       saturates and the DC point holds.
     - The pulse bench prints ``inva_mv`` (V(in) less V(va)), -0.14 mV at tt. The run with the CSA sink
       current moved by 10 % either way (``make sink_current``) keeps ``amp`` within 14.3 mV of ``in`` at
       ss_cold and ff_hot. ``make input_offset`` forces the offset at the replica's gate and holds the margin
       to at least three standard deviations of the measured offset, 22.5 mV (records of the long runs).
   * - The count rate is limited by Isat less the leakage.
     - minor
     - Held only in part. The ``model`` bench's leakage sweep shows Mf conducting as a diode whose current rises
       as ``amp`` falls, so the rate is limited where ``amp`` reaches its output floor. The model carries
       Mf's measured law and that floor, and the datasheet states it.
     - ``make count_rate`` drives the model with Poisson trains. The chain recovers to 250 kHz on the 2 us
       range and 800 kHz on the 0.5 us range at tt, against 13 kHz for Isat less the leakage.
   * - The ENC budget undercounted the later stages and the folded sink.
     - minor
     - The enc bench integrates ``.noise`` from 1 Hz and prints each poly resistor's share. The chain's ENC is
       over the budget but meets the binding rows (252.0 e and 314.7 e at ss_hot), and misses the stretch goal
       of 200 e at tt with 237.3 e. Three recorded attempts reached 214.1 e on the earlier design and are not
       in the present one (records of the long runs).
     - ``enc`` at ss_hot (rows ``enc_2us``, ``enc_0p5us``) and at tt (stretch row ``enc_2us_typical``).
   * - Rs carries about 0.2 pF along its length, which shortens Rs Cs unequally on the two ranges.
     - minor
     - Rs is four pieces so that its capacitance lies along it, and Cs is sized with it.
     - ``shaper_ac`` prints Rs Cs on each range: 897 ns and 186 ns at tt (``signoff sim`` at tt on the
       present design).
   * - A weak-inversion pair degenerated by NMOS devices cannot stay linear to 353 mV.
     - second reading
     - Each pair is preceded by a source follower and a res_high_po ratio divider (cell ``attenuator``), so the
       pair sees a fraction of the swing and Gm still follows ``iref``.
     - ``ota_dc`` at 135 and 353 mV (project rows above).
   * - Ordinary offsets push the output baseline out of 0.3 to 0.6 V or clip the pulse, and no row fails.
     - second reading
     - Held: before the fix the integrator alone showed 376 mV of standard deviation at ``s2`` on the 2 us
       range. The integrator carries a slow baseline-restoring loop that integrates ``s2`` less ``vb`` on
       20 pF into the stage-1 reference, with a time constant of about 0.8 ms.
     - Project rows ``baseline_window_mismatch`` and ``peak_amplitude_mismatch`` on 20 fixed-seed mismatch
       samples at tt on the 0.5 us range.
   * - The unity-gain replica that makes ``va`` is a feedback amplifier with no stability check.
     - second reading
     - 4 pF of MIM on the replica's output node makes its pole dominant. ``bias`` has separate ``rep_out`` and
       ``rep_in`` pins, joined in ``hunshape``.
     - ``bias_loop`` with the locked row ``replica_phase_margin`` (at least 55 degrees at every corner).
   * - The integrator's loop bench simulated a hand copy of the integrator that had drifted from the cell,
       on ideal bias lines and a stand-in ``va``; ``ota_dc`` had the same stand-ins.
     - review of the first chain
     - ``integrator`` has pins that break its loops (``s1`` and ``s1_fb``, ``s2`` and ``s2_fb``, ``restore``
       and ``restore_fb``), joined in ``hunshape``. ``integrator_loop`` and ``ota_dc`` instantiate the cells on
       the ``bias`` cell's lines.
     - Rows ``integrator_phase_margin``, ``ota_linearity_135mv`` and ``ota_linearity_353mv``.
   * - The baseline restorer is a feedback loop with no stability check.
     - review of the first chain
     - Tian probe between ``restore`` and ``restore_fb`` on the whole chain.
     - ``restorer_loop``, locked row ``restorer_phase_margin``.
   * - Start-up passes through a timer and 100 Gohm pseudo-resistors and was shown at tt only.
     - review of the first chain
     - The supply is ramped from zero in 10 us and 40,000 electrons arrive 5 ms later, at every corner.
     - ``startup``, locked row ``startup``.
   * - No run changes the range while the chain works.
     - review of the first chain
     - A run outside CI toggles ``rng`` both ways between 40,000 electron pulses at tt and ss_hot.
     - ``make range_change``, recorded in the records of the long runs.
   * - The slow corner left no margin: 664 ns peaking time and 236.6 mV peak at ss_hot on the 0.5 us range,
       328 e ENC on the 2 us range.
     - review of the first chain
     - The shaper gives twice the signal (Cs halved, Rs doubled on narrow poly) and stage 1 runs at a gain of
       two on twice the units, which quiets the integrator; the transconductors' cascode line follows their
       mirrors' poly drop, which removes the stage-2 compression at 1.62 V; the time constants are centred on
       the measured spread of C / Gm. See the design failures.
     - The locked rows at every corner, with the extracted core in the chain.
   * - The main job needs a tool that nothing installs.
     - review of the first chain
     - ``make pulse`` installs gnuplot from the distribution when it is missing, and CI runs it.
     - ``.ci/run``.
   * - Fast devices with high res and cap at 1.98 V and 70 C: the stage-2 load units' pairs keep 0.17 V from
       source to drain, lose half their Gm, and the peak reaches 389 mV with a 636 ns peaking time on the
       0.5 us range.
     - serious
     - The transconductors' mirrors are low-Vt NMOS, which lowers the pairs' drains by 0.12 V at every corner.
     - ``make crossings`` (records of the long runs), project row ``ota_linearity_353mv``.
   * - CI, which aims at 30 minutes, took 73 minutes on 8 cores and 6.3 core-hours, because each of the
       integrator's 52 units was simulated as its own instance.
     - serious
     - Identical units that share their nets are one instance of ``ota`` or ``attenuator`` with a ``units``
       count, which every kit device inside carries as its own ``m`` and ``mult``, so the set keeps its
       current and the kit's mismatch sees its whole area. No instance of a project cell takes ``m``.
     - ``.ci/run`` on a clean clone.
   * - Mismatch at the extreme corners takes the windows past their limits at three standard deviations of 20
       samples: the 0.5 us peak to 232 mV and its peaking time to 632 ns at ss_cold, the 2 us peaking time to
       1500 ns at ff_hot.
     - margin standard
     - The budget below found the back-end current reference setting nine tenths of the spread. Every
       ``iref`` mirror unit is now W/L 0.5 on 32 um2 and the diode of ``vbp_back`` 44 um2, which cuts the
       standard deviation of the peak from 3.4 % to 1.3 % and of the peaking time from 3.3 % to 1.0 % at
       ss_cold. The 2 us range is then centred 5 % later at the same gain (changes below).
     - Project rows ``peak_amplitude_3sigma_2us``, ``peak_amplitude_3sigma_0p5us``,
       ``peaking_time_3sigma_2us`` and ``peaking_time_3sigma_0p5us`` on the short ``peak`` bench at ss_cold and
       ff_hot.
   * - The baseline leaves 0.3 to 0.6 V on two of 20 samples at ss_cold (lowest 293 mV), where ``va`` and the
       supply are lowest.
     - margin standard
     - The ``vb`` tap is 0.197 of ``vdd`` instead of 0.181, which lifts the baseline by 25 mV at 1.62 V and
       31 mV at 1.98 V. The baseline restorer's input pair sets most of the spread (below). A pair of four
       times the area cut it by a quarter, but its gate capacitance on the narrow tap raised the 0.5 us peak by
       5 %, so it was not kept.
     - Project rows ``baseline_window_mismatch`` (tt) and ``baseline_window_extremes`` (ss_cold and ff_hot,
       both ranges), every sample.
   * - The mismatch standard missed the crossings, where the peaking time's extremes fall (about 1446 ns on
       the 2 us range at ss_passives_low and 634 ns on the 0.5 us range at ff_passives_high at three sigma).
     - margin standard
     - The same cut of the spread and the 2 us range's new centre.
     - ``make crossings_mismatch``, 20 samples at both crossings (records of the long runs).
   * - A baseline holder that tracks only while ``hit`` is low freezes with ``hit`` high for good after a
       supply ramp or a range toggle, where ``out`` climbs faster than the holder follows.
     - later work
     - The holder never stops tracking. A symmetric transconductor of about 6 nA charges 10 pF, so it slews at
       0.39 to 0.63 mV/us beyond some tens of mV from ``out`` and settles with a time constant of 144 to 212 us
       inside them. It follows the median of ``out`` under large pulses, and a 40,000 electron hit on the 2 us
       range moves it by about 3 mV. ``baseline`` is an NMOS follower of the hold node inside the holder's
       loop, so neither its Vgs nor the threshold's current reaches the threshold.
     - Project rows ``holder_after_startup_idle``, ``holder_after_startup_fires``, ``holder_after_raise_idle``,
       ``holder_after_raise_fires``, ``holder_after_lower_idle`` and ``holder_after_lower_fires``, every corner;
       ``train_once`` and ``train_never_twice``.
   * - A threshold from a PTAT current into poly puts code 7 at 1.40 of nominal at ss_hot and 0.77 at
       ff_cold.
     - later work
     - Each DAC unit carries a sixteenth of (Vbe / R1 + Delta Vbe / R2), from one PNP against eight with
       R1 / R2 = 9.57, and the load is the same poly as R1 and R2, so the threshold is a poly ratio times a
       temperature-flat voltage. Every code lies within 0.5 % of its tt value at the five corners, and what
       remains in electrons is the chain's gain.
     - Project rows ``threshold_monotonic_corners`` (every corner), ``threshold_monotonic`` (20 samples at
       tt), ``threshold_fires`` and ``threshold_quiet`` (codes 0, 7 and 15, both ranges, every corner).
   * - Raising ``release`` dumps the hold node into ``out`` or the threshold's reference and fires ``hit``.
     - later work
     - The hold node returns to ``baseline_copy``, a second follower of the holder's node that nothing else
       uses, while the charge path is held off. Two current-starved inverters slow the internal release edge
       to about 300 ns. The copy's gate charge lifts ``baseline`` by about 4 mV for some 300 ns, upward, where
       it cannot fire ``hit``.
     - Project rows ``release_quiet_hit`` and ``release_quiet_out``, codes 0 and 15, both ranges, every
       corner.
   * - The plan's bound of 50 aF from ``release`` to ``in`` lets an edge carry some 560 electrons, about
       4 mV at ``out``, more than the 1 % of a 40,000 electron peak that release quiet allows. The slew limit
       inside the IP does not help the pin's own route.
     - later work
     - The schematic carries 5 aF from ``hit`` and from ``release`` to ``in`` as wire estimates, and the layout
       must keep each under about 30 aF.
     - ``make kickback`` (records of the long runs); project row ``release_quiet_out``.

Mismatch budget
---------------

The spread under mismatch was traced by running the ``peak`` bench's decks at ss_cold on the 0.5 us range,
20 fixed seeds, with the kit's mismatch left on in one group of devices and switched off in all others by
raising their ``mult``. These were design-time runs, not part of any make target, on the design before the fix
and again after it. Each cell gives the standard deviation over the 20 samples with that group alone, before
and after the fix.

============================================= ============= ================== =============
group                                         peak (mV)     peaking time (ns)  baseline (mV)
============================================= ============= ================== =============
all devices (``signoff sim`` with mismatch)   8.86, 3.40    19.0, 5.6          22.3, 23.3
``bias``, all devices                         7.98, 1.62    18.9, 4.9          8.0, 8.5
``bias``: ``iref`` reference device           6.95, 1.31    16.4, 3.4          0.2, 0.1
``bias``: ``vbp_back`` sources and diode      5.73, 1.51    11.5, 3.2          2.0, 0.6
``bias``: ``vb`` replica and divider          0.27, 0.46    3.4, 2.6           8.6, 8.9
``integrator``: restorer and capacitors       0.79, 1.65    0.5, 0.8           21.6, 21.6
``ota`` tails                                 1.51, 1.45    0.8, 0.8           0.0, 0.0
``ota`` pairs and mirrors                     0.56, 0.56    0.7, 0.7           0.2, 0.2
``attenuator``                                0.44, 0.45    0.5, 0.5           4.2, 4.2
``shaper``                                    1.03, 1.01    0.2, 0.2           0.2, 0.2
``csa`` (extracted)                           0.70, 0.71    1.3, 1.3           0.0, 0.0
``buffer``                                    0.03, 0.05    0.0, 0.0           1.7, 2.3
============================================= ============= ================== =============

Every transconductor's tail mirrors ``vbp_back``, so an offset of the 2 um2 reference device against the
back-end sources, or of the 4 um2 diode against the tails, moves every Gm of the integrator together. C / Gm
and with it two thirds of the peaking time follow, and the peak follows the ratio of Rs Cs to C / Gm. The
ratios that set the gain (input units against load units, Cpz against Cf) are counts of equal units and
hardly move. After the fix no group dominates the peak's spread, and the peaking time's spread on the 2 us
range at ff_hot is 10.7 ns, where it was 38.2 ns. The baseline's spread is left at 23 mV, most of it the
restorer's input pair, and is covered by the higher tap.

Changes to the plan
-------------------

The design departs from the plan where simulation showed it wrong.

* The CSA load is one long PMOS device and not a cascoded one, since ``vdd`` less ``va`` is 0.44 V at ff_hot.
* ``vbn``, ``vbp`` and ``vcn`` of the CSA pass a pseudo-resistor of about 100 Gohm, since no poly filter kept
  their noise under the ENC limits. The integrator and buffer take their own plainly filtered lines
  (``vbn_back``, ``vcn_back``, ``vbp_back``), because their signal currents coupled into the quiet lines and
  bent the CSA's currents, which gave 23 % undershoot.
* Mf is a low-threshold device of W=8 L=1, since a long device's Vgs at a source of 1.55 V passed the supply.
* ``vb`` is the buffer follower's replica on a tap of 0.19 of the supply, so the output baseline moves by
  0.19 mV for each mV of supply. A drop on poly with a PTAT current spreads by 60 % over the corners and left
  no baseline window at the slow corners.
* The integrator's transconductors are PMOS pairs behind followers and attenuators, their mirrors degenerated
  by matched res_high_po resistors for noise, and the integrator restores its own baseline.
* The time constants are centred below the plan's nominal, Rs Cs at 0.91 us and 0.18 us and C / Gm about 7 %
  short, because the amplifier and mirror delays lengthened the chain's peaking time.
* The shaper's Cs is 0.33 pF, half the plan's, and Rs 2.5 Mohm, so N Q / Cs is about 155 mV and the
  integrator's gain A1 A2 is 8 (stage 1 two, from four input units against two load units, stage 2 four).
  With the plan's 81 mV the integrator's first stage set more than a third of the noise power at ss_hot.
* The transconductors' mirrors are low-Vt NMOS devices, because with standard devices the mirror diodes held
  the pairs' drains so high that the pairs left saturation at the slow corners (input units) and at the fast
  hot ones (stage-2 load units). With them one unit's Gm at ss_hot is within 1 % of tt (``ota_dc``), and the
  peaking time spans +15 % and -13 % from tt on the 2 us range.
* The transconductors' cascode line ``vcn_back`` stands on a poly drop equal to the mirrors' degeneration,
  and the PMOS degeneration is half the NMOS one, for the stage-2 swing at 1.62 V.
* Cpz is 8 (1 + 3) units of the Cf unit, so the pole-zero ratio N is a count of equal MIM units in one
  array.
* The plan cuts the spread of the peaking time by a smaller share of it in Rs Cs. For CR-RC2 the peaking
  time follows Rs Cs to the power 0.333 at equal time constants and still 0.317 with Rs Cs at half of C / Gm,
  where the peak has fallen by 40 %, so that share cannot be cut at a price the gain can pay. The spread was
  cut at its mismatch source instead, and the 2 us range is centred by moving Rs Cs and C / Gm together.
* The 2 us range carries 5 % more integrating capacitance, switched in by ``rng_b``, and Rs is 5 % longer
  (2.6 Mohm), with the parallel section shortened so that the 0.5 us range keeps its time constant. The
  2 us peaking time moves 5 % later at the same gain, which leaves about the same margin at both ends of its
  window under mismatch and at the crossings.
* Mf's margin over the leakage for an offset of ``in`` above ``va`` is about UT ln(Isat / 100 pA), not
  n UT ln 3, because the offset moves Mf's source and drain and not its gate, and Isat is 294 pA at ss_cold.
  It is 25.4 mV at ss_cold, a little above three standard deviations of the offset.
* The baseline holder tracks at all times and is slew-limited, in place of a holder that stops while ``hit``
  is high and resumes after a bounded time. Nothing can freeze, so no timer and no use of ``rng`` or of the
  bias timer is needed, and the baseline between hits is followed even under a train (the median of ``out``).
* The threshold's unit current is the Banba sum of Vbe / R1 and Delta Vbe / R2 in one current, in place of a
  Vbe plus a multiple of Delta Vbe as a voltage, because no node of its loop rises above Vbe and it works at
  1.62 V. A DAC bit that is off steers its units into ``baseline``, so the follower sinks the same sixteen
  units at every code and the units keep their drain voltage.
* The DAC's offset unit is 15 % longer than the others, so every code's height is 1.2 mV under (code + 1) x
  1,250 electrons times the gain, because the comparator fires that far above its reference on a pulse that
  only just crosses it. The firing charge then lies within 95 to 109 % of nominal at every corner.
* The peak detector compares ``out`` with a sense follower, a half-size copy of the output follower that
  nothing outside loads, and ``release`` returns the hold node to a floor under the baseline copy, from
  which the detector lifts it to ``out`` once ``release`` falls. Compared with ``held`` itself, an ADC
  capacitor left at ``vss`` pulled ``held`` under ``out`` and the hold node gained 28 % of the peak. Released
  onto the copy, the offsets of the copy, the detector and the follower stood in ``held``'s amplitude, 8.8 %
  of the peak at three standard deviations at ss_cold. Any level of the hold node above ``out`` is an
  operating point, so ``release`` must be raised once after power-up, as the benches do.
* The three cells take 37 uA at tt (threshold 2.2 uA, discriminator 7.5 uA, peak hold 27.7 uA, of which the
  sense follower takes 5 uA and the release floor 3 uA) against the plan's 47 uA.
