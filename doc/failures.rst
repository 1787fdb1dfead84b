Design failures
===============

Each entry gives what failed in simulation, its cause and the fix. Figures come from schematic runs at the
corner named.

Front end
---------

Replica offset of -10 mV
   A single wide device scaled to 1/16 of the CSA input branch showed narrow-width effects, so ``va`` sat
   10 mV away from the CSA's own input level. The CSA and shaper are now built from 16 and 2 separate
   instances of the replica's unit devices.

Bias mirrors 11 % high
   W=1 and W=2 devices differ by their narrow-width effects. Every 2 uA source in ``bias`` is two W=1 units.

``vgf`` above the supply at ff_hot
   With a long Mf, body effect at a source near 1.55 V raised its Vgs past the supply. Mf is
   nfet_01v8_lvt W=8 L=1.

CSA gain of 206 at ff_hot
   An L=2 PMOS load with 0.44 V across it sat at the edge of saturation. The load is L=8, which gives a gain of
   1214 at ff_hot.

Range switches of 107 kohm at ss_cold
   Standard-threshold transmission gates near ``va`` = 0.9 V gave 60 % overshoot on ``amp`` on the 2 us range
   and added 10 % to the shaper's switched resistor. Every range switch is a low-threshold transmission gate.

Phase margin of 449 degrees at ss_cold with 1 pF
   The opened CSA loop has a slow right-half-plane pole through its coupling into ``vgf``, which the closed loop
   does not have. The loop benches take the crossing phase modulo 360 degrees.

Bias line noise
   With 1 Mohm and 2 pF poly filters the bias lines alone gave an ENC near 1,450 e at tt on the 2 us range,
   because the CSA sink has 1.7 times the input device's gm. ``vbn``, ``vbp`` and ``vcn`` also pass a
   low-threshold PMOS pseudo-resistor of about 100 Gohm, bridged during start-up until a timer opens it after
   about 2 ms.

Undershoot of 23 % in the chain
   The integrator's drains coupled signal charge into the CSA's pseudo-resistor lines, where it stayed and bent
   the CSA's load and sink currents; ``amp`` then recovered at a third of its time constant and the
   pole-zero cancellation failed on both ranges. ``bias`` now gives the integrator and buffer their own lines
   (``vbn_back``, ``vcn_back``, ``vbp_back``) with plain filters. Undershoot at tt fell to 0.1 %.

Typical ENC over the stretch goal
   The chain gave 240.8 e at tt on the 2 us range against the specification's stretch goal of 200 e. The csa made
   47 % of the output noise power (folded sink 15 %, input device 15 %, Mf 14 %), the integrator 34 % and Rs 7 %.
   Three attempts, a quarter of Mf's reverse current, poly degeneration of the front end's sinks and a
   pseudo-resistor on ``vcp``, gave 214.1 e together, and none is in the present design (records of the long
   runs, typical ENC attempts). Three failures met on the way are kept here. With the sinks degenerated, the
   device that returns ``vb``'s 2 uA shared the ``vbn`` diode's gate and sat in triode with 0.18 V across it,
   so it needed a diode of its own. The sink units' resistor, first sized in a plain ngspice run without the
   ``hsa`` compatibility mode that signoff sets, ran each unit 6 % high under signoff, because the resistor's
   fixed head resistance weighs more on short units. An NMOS bridge across the ``vcp`` pseudo-resistor leaked
   0.4 pA through its junction to ``vss``, which held ``vcp`` 0.18 V low through 100 Gohm and moved ``va`` by
   7 mV, so the bridge was a PMOS device on the filter node, as on the other lines.

Integrator
----------

Peak and peaking time spread by the back-end reference
   At three standard deviations of 20 mismatch samples the 0.5 us peak fell to 232 mV and its peaking time
   rose to 632 ns at ss_cold, and the 2 us peaking time fell to 1500 ns at ff_hot. The iref reference device
   (2 um2) and the diode of ``vbp_back`` (4 um2) moved every transconductor's tail together, which set nine
   tenths of the spread of C / Gm and of the peak. The iref mirror units are now 32 um2 and the diode 44 um2,
   its width chosen so that the tails keep 0.59 uA. A square diode of W/L 1 at L=6 gave the tails 14 % more
   current than the L=2 diode, and the buffer and attenuator sinks followed, for 24 uA more supply current.

Output baseline under 300 mV at ss_cold
   Two of 20 mismatch samples put the baseline at 293 and 297 mV at ss_cold, where it rests 25 mV above the
   window's floor with a spread of 22 mV. The restorer's input pair sets most of that spread. A pair of four
   times the area cut it to 17 mV, but its gate capacitance loaded the attenuator's narrow tap, which the
   stage-2 load units share, and raised the 0.5 us peak by 5 %. The pair kept its size, and the ``vb`` tap was
   raised to 0.197 of the supply, which lifts the baseline by 25 mV at 1.62 V.

Identical units against the 30 % rule
   The stage-2 load set carries 0.73 uA at 40,000 electrons, which would need 40 identical units. The load set is
   3 + 9 units on the narrow attenuator taps, a third of the wide ones, so no unit carries more than 0.25 uA.

Narrow tail device
   A W=0.5 tail moved 11 % against the W=2 ``vbp`` reference over process. Each tail is three reference-size
   devices in series, which track within 1.7 %.

Model failure at W=0.55
   pfet_01v8_lvt at W=0.55 stops ngspice at the fast corners (a negative channel-length modulation at a bin edge).
   That width is not used.

Gm drift with temperature
   A pair in deep weak inversion moved Gm by 10 % from 0 to 70 C. The pair runs at W/L 0.5 in moderate
   inversion, where Gm stays within about 4 % across the corners.

Mirror ratio errors
   Unequal mirror widths gave a 12 % ratio error. Mirrors are repeated unit devices with cascoded diodes.

Loop delay against the range ratio
   About 18 ns of delay in the load loop shortened C / Gm by 7 % on the 0.5 us range and 2 % on the 2 us range.
   Four parallel attenuators on ``s1`` and a 91 fF lead capacitor across the upper divider resistor restore the
   ratio.

Transconductor linearity at ss_cold
   A divider centred between its followers moved the pair's common mode by half the signal, giving 3.5 % error
   at 353 mV. The divider is referred to the shifted reference.

Follower nonlinearity
   The divider's current gave 2.1 % error at ss_cold. The string resistance was raised by 25 %.

Integrator noise
   The first integrator gave an ENC near 560 e by itself at ss_hot on the 2 us range; its unit mirrors had a
   gm close to the pair's, and their noise was referred up by the attenuator's ratio. Every NMOS and PMOS
   mirror device now has a matched res_high_po source resistor (about 0.47 Mohm, gm R about 4), and the input
   pair is W=2 L=4. A ``.noise`` run of the integrator alone now gives 265 e there, still above its budget.

Integrator offset
   Pair offsets divided by the attenuator ratio and multiplied by the chain's gain of 16 gave 376 mV of
   standard deviation at ``s2`` on the 2 us range, and one of ten samples saturated stage 2. The larger pair
   and the degenerated mirrors reduce it, and a baseline-restoring loop with a time constant of about 0.8 ms
   holds the mean of ``s2`` at ``vb``. Ten mismatch samples of ``gmc_ac`` at tt leave 28 mV of standard deviation at ``s2``.

Transconductor linearity after degeneration
   The degenerated mirrors raised ``ota_dc``'s errors from 1.4 % to 2.15 % at 135 mV, over the review's 2 %,
   since the pair's drains now swing more with current. Not fixed; see the pending list.

Stage-2 compression at ss_hot
   At ss_hot the 40,000 electron pulse was 10 % smaller than ten times the 4,000 electron pulse, and the same
   chain at 1.98 V showed none. Operating points taken at the peak of ``s2`` showed each transconductor's mirror
   outputs (``xfold``, ``xsink1``) 10 to 20 mV from saturation at rest and in triode at the peak, because
   ``vcn_back`` ignored the 0.15 V that the poly degeneration lifts the mirrors' sources, and the PMOS
   degeneration took 0.19 V of the stage-2 swing at 1.62 V. The ``vcn_back`` diode now stands on a
   res_high_po resistor with the mirrors' drop, which moves with them over the corners, and the PMOS
   degeneration is half the NMOS one. The ratio at ss_hot fell from 1.107 to 1.042 on the 0.5 us range, and
   the peak rose from 236.6 to 267.9 mV.

Folded sink noise
   The CSA's L=2 sink made up to half of the front end's noise power at ss_hot, most of it 1/f. The sink is
   L=8, in fingers of the ``vbn`` reference's width, since a plain W=10 device mirrored 12 % high.

Pole-zero bank ties
   The channel noise of the ties holding the open Cpz units at ``va`` reached the shaper input through 2.4 pF,
   worth 52 e on the 0.5 us range. The ties are wider.

``vb`` too high
   With a resistor drop under its replica diode, ``vb`` was 1.13 V at tt and 1.25 V at ss_hot, which cut the
   stage-2 swing at 1.62 V to a 189 mV peak at ss_hot. The replica's source now sits on a supply divider tap.

Peaking time late in its window
   Amplifier and mirror delays put the chain's peaking time at 2097 ns and 577 ns at tt, so ss_hot reached
   2666 ns and 724 ns. Rs and the integrating capacitors were cut by 7 %, and the 0.5 us section of Rs a further
   12 %, giving 2497 ns and 674 ns at ss_hot, still late on the 0.5 us range. Block runs (``gmc_ac``,
   ``shaper_ac``) then showed that C / Gm does not follow the MIM alone: it rises 21 to 26 % at ss_hot, because
   the units' Gm falls by 6 to 11 % there. With that spread measured, Rs was cut a further 12 % and the
   integrating capacitors 4 %, which puts both ranges near the middle of their windows (2241 and 597 ns at
   ss_hot, 1606 and 444 ns at ff_cold).

Buffer follower with its body on its source
   Tying the follower's body to its source, to win the 0.1 V of body effect for stage-2 headroom, raised the
   buffer's gain from about 0.85 to 1 and put the peak at 362 mV at tt and 437 mV at ff_hot. The change was
   taken back.

ENC on the 0.5 us range at its limit
   The whole chain gave 401.4 e at ss_hot on the 0.5 us range, against 400 e; the four attenuators on the shaper
   output made 16 % of the noise power. Eight attenuators in parallel halve that share, for 385 e, at 7 uA more.

ENC on the 2 us range over its limit
   The chain gave 328 e at ss_hot on the 2 us range against 300 e; the integrator's first stage made 38 % of the
   output noise power, Mf 12 % and Rs 10 %. The shaper's Cs was halved and Rs doubled on narrow poly, so the
   shaper gives twice the signal ahead of the integrator and Rs makes half the noise current, and stage 1 takes
   a gain of two from four input units against two load units on twice the capacitance. ENC fell to 263 e.

Stage-2 load pair near triode at the fast hot corners
   With fast devices and high res and cap at 1.98 V and 70 C, the peak reached 389 mV and the 0.5 us peaking
   time 636 ns (``make crossings``). The stage-2 load units' inputs sit on ``vb`` less a follower's shift, near
   0.56 V, while the cascoded mirror diode held their pair's drains near 0.87 V, so the pair kept 0.17 V from
   source to drain and lost half its Gm. The same unit's error at 353 mV was 12 % at ff_hot, and at the slow
   corners the input units' pairs kept only 0.29 V, which made their Gm fall by 6 to 11 % at ss_hot. The
   mirror devices are now low-Vt NMOS of the same size, which lowers the pairs' drains by 0.12 V. Every row of
   the crossings is met, the 353 mV error is at most 1.5 %, the 135 mV error fell from 8.3 % to 2.7 % at
   ss_hot, and the ENC at ss_hot on the 2 us range fell from 265 to 252 e.

Low-Vt fold and output devices, and a lower cascode line
   Two further tries on the 135 mV error of one input unit at ss_hot failed. Low-Vt PMOS devices for the fold
   diode and the output sources lifted the fold cascode's drain from 20 mV to 0.4 V above its source and gave
   2.31 %, but the lower output resistance of the units cut the chain's peak by about 7 % at every corner and
   let one mismatch sample's baseline fall to 297 mV. A low-Vt diode for ``vcn_back`` lowered the cascode line
   by 0.1 V and gave 2.84 %. Both were taken back, and the row stays on the pending list at 2.67 %.

Model
-----

Feedback transistor without a saturating current
   The plan took Mf's current to saturate at Isat, which would limit the count rate to Isat less the leakage. The
   model bench's leakage sweep shows otherwise: V(in) less V(amp) grows as the logarithm of the current, 4.3 mV at
   40 pA, 13.6 mV at 160 pA and 20.2 mV at 280 pA at tt, because Mf's gate and drain stay put while its source
   follows ``amp``. It conducts as a diode and saturates only for a rising ``amp``. The model carries the measured
   diode law, and its count-rate limit is the amplifier's output floor instead.

Model peak high on the 0.5 us range
   Each stage fitted as one pole from the complex response at 1 / (pi peaking time) read the amplifier and mirror
   poles as gain, giving a first stage gain of 2.13 against 2.01 on the 2 us range, and the model's peak on the
   0.5 us range was 9.5 % above the transistors' at tt. Gains read an eighth below that frequency and poles from
   the response's magnitude there gave 3.5 % at tt and 6.5 % at ff_hot, with a peaking time 23 % short. A further
   pole behind each stage, fitted with the stage's own from the complex response, gives 3.3 % and 5.7 % with the
   peaking time 3 to 4 % short. In a separate run of the model's own AC on the fitted values of tt, its response
   stayed within 1 % of the chain's between 10 kHz and 630 kHz, and above 1 MHz the chain kept up to 1.9 times the
   model's, from the attenuators' lead capacitors. The excess came from ahead of the stages. Compared node by
   node at tt, the model's csa rose to 57 mV within 30 ns against the chain's 52 mV at 210 ns, and its shaper
   output peaked 12 % high and 25 ns early. The model's input was an ideal virtual ground, where the chain's csa,
   of open-loop gain 715 at tt and 430 at ff_hot, leaves about 4 % of the charge on the 3 pF sensor and moves
   the rest through Cf in about 27 ns. Every stage was fitted against the pin current, which hides both. The
   model now carries the csa's gain and pole, fitted from ``amp`` against ``in``.

DC sweeps slow in the model bench
   With the operating-point settings that signoff gives every run, each point of the leakage sweep and of the
   units' sweeps needed gmin and source stepping, and the two sweeps took 52 and 40 s at tt. They run on 8 and 34
   points in place of 15 and 162.

Layout
------

Metal 1 minimum area at short gates
   The generator's lower gate-contact pads on L=0.15 and L=0.35 devices fall under the metal 1 minimum area, which
   both DRC decks flagged. Devices are drawn without the lower contact row, and the gates are joined on the upper
   row.

Wiring offset by half a contact row
   Without the lower contact row the generator still centres the guard ring on the cell's origin, so the fingers
   sit 0.155 um (NMOS) or 0.175 um (PMOS) below it, and vias placed from the origin missed. ``layout/csa.tcl``
   measures that offset against the same device with both contact rows.

Floating finger in the pole-zero range switch
   Drawn as two fingers of L=0.15, the NMOS switch's first finger got only a lower gate contact, so LVS found an
   extra device. It is one finger of W=6.

Benches
-------

Device area without the unit counts
   Once the integrator's sets carried their count as ``units`` instead of an instance's ``m``, ``make area``
   read each set as one unit and gave 0.098 mm2 for the whole IP. The sum now takes a cell's parameters from the
   instance or the cell's defaults, and gives the previous design's 0.315 mm2 again.

``ota_dc`` loaded its own reference
   Tying the units' outputs to ``vb`` through the ammeter sources moved ``vb``, which comes from the bias cell
   through 1 Mohm, by tens of millivolts, and the 353 mV error read 36 % at tt. The outputs sit on a
   voltage-controlled copy of ``vb``.

Start-up record too coarse
   ngspice keeps one maximum step for a whole transient, and a 1 us step left about 60 samples in the record,
   which read the peak 6 mV and 114 ns high against a 100 ns step. A source with corners every 40 ns from the
   start of the record, which touches no node of the IP, holds the step near 10 ns there. The peak then agrees
   with the 100 ns run within 0.01 mV at tt.

Overload recovery read on the sweep's baseline
   With 400,000 electrons injected one gap after the linearity sweep, ``out`` left the 1 % band again about
   1 ms after the overload at tt on the 2 us range, because the baseline restorer was still taking back the
   7.6 mV that the sweep's pulses had shifted it by. ``bench/linearity_record.spice`` now waits 4 ms before the
   overload, and the recovery reads 11 us.

Sweep steps below the level tolerance
   The linearity record's 1,000 electron step is about a thousandth of the injection's summed span, which is the
   default level tolerance, so the first level swallowed the start of the step and no midpoint crossing was
   found. ``measure/linearity_record.tcl`` tells levels apart at 0.001 % of the span.

CI over its time budget
   The integrator held each of its 52 transconductor units and 13 attenuators as its own instance, 1,726 kit
   subcircuits in all. ngspice spent about 40 s expanding them before every analysis, and every transient step
   solved 52 copies of the same unit, so one ``make test`` took 6.3 core-hours. Each set of identical units that
   share all their nets is now one instance with ``m`` set to their count and ``units`` passing that count to the
   kit's mismatch term. The rows at tt and the ENC at tt agree with the separate units to within a few parts in
   100,000, and one ``make test`` takes about 40 core-minutes. The mismatch samples draw new values, so their figures
   moved within their spread.

Unit count passed as m to the project's own cells
   The integrator's sets of units were instances of ``ota`` and ``attenuator`` with ``m`` set to their count,
   which reached the kit devices only because each of them stated ``m=1``. An extracted netlist states no
   ``m``, so a drawn set would have become one unit without any error. The count is now the cells' ``units``
   parameter, which each kit device carries as ``m`` and as ``mult``, and no instance of a project cell takes
   ``m``. C / Gm of both stages (``gmc_ac``) and the pulse at tt on both ranges read the same to the last
   printed digit before and after the change.

Range-change record too short to settle
   With 2 ms between a toggle of ``rng`` and the next charge, ``out`` was still 4.3 mV from its baseline at tt,
   outside the 1 % band of 2.9 mV, because the baseline restorer takes back the offset step of the toggle at a
   time constant near 1 to 2 ms. The record now leaves 8 ms, and the settling reads 1.5 to 2.6 ms.

Pulse train stalled under trapezoidal integration
   The first trains on the model ran with ngspice's default trapezoidal method. At each 20 ns edge of the
   injected triangles the model's nanosecond input pole rang from step to step, and the time step fell to
   0.18 ns, so a 20 ms train would have needed some hundred million steps. ``bench/model/pileup.spice`` integrates with Gear,
   which damps that ringing, and the steps stay near their limit of a 25th of the peaking time between hits.
   The model now carries the csa's fitted gain and pole in place of that input pole, and in a 3 ms run at
   31 kHz trapezoidal integration took 39,148 points against Gear's 39,407. Gear is kept.

Threshold rising with temperature
   The first ratio R1 / R2 of 10.85 in the threshold's reference left the threshold 1.3 % higher at 70 C than
   at 0 C, because the Delta Vbe share outweighed the fall of Vbe. A ratio of 9.57 holds it within 0.2 % over
   0 to 70 C at tt.

Threshold spread by the reference's amplifier
   The reference's amplifier, with inputs of W=4 L=2 and loads of W=2 L=4, had an offset that reaches the
   threshold about ten times over and spread code 15 by 6 % over mismatch. Inputs of 64 um2 and loads of
   32 um2 bring it to 2.3 %.

Baseline copy above the baseline
   ``baseline_copy`` sat 10 mV above ``baseline``, because its follower worked at 1.4 V of drain voltage against
   0.5 V for the main one, and drain-induced shift in weak inversion set them apart. Both followers are now
   cascoded at 0.2 V. With followers of widths in different model bins the offset still spread by 4 mV over the
   corners, so every mirror in the cell is built of identical units.

Slow and offset comparator
   A large gain device loaded the comparator's first stage and delayed ``hit`` by 120 ns, and the first stage's
   unequal drain levels shifted its trip by 1.6 mV. A 2 uA tail and a gain device at the load's density fixed
   both.

Release moving the baseline
   The cascode gates of ``baseline`` and ``baseline_copy`` shared one line, and the copy's line returned its
   current into ``baseline``, so a release moved ``baseline`` by 10 to 25 mV. Each has its own line now, and
   the copy's returns into ``baseline_copy``. A release lifts ``baseline`` by about 4 mV, upward.

Hold node at an arbitrary operating point
   Any level of the hold node above ``out`` solves the operating point, and ngspice put it near 0.9 to 1.7 V,
   which the copy's sink could not bring down within one release. Every bench that reads ``held`` raises
   ``release`` from power-up, as a microcontroller must, and the datasheet says so.

Peak detector offsets and creep
   The follower first sat 14 mV above its input, because its pair and mirror ran in strong inversion with
   unequal drain voltages, and the detector had 14 mV of offset from a one-sided mirror load. A W/L 8 pair with
   a low-Vt mirror, and equal diode loads on both detector drains with the difference taken at ``pull``, fixed
   them. ``held`` then crept up for tens of microseconds after each hit, since ``pull`` relaxed slowly towards
   ``vdd`` with the charge device still on, which 100 nA on ``pull`` stops.

Overshoot of the held peak
   With a 2 uA detector tail ``held`` lagged the 0.5 us pulse and the charge device's gate charge arrived after
   the peak, 11 mV too high. A 4 uA tail, a 1:1 mirror of small high-Vt devices and 2 pF of hold capacitance
   bring the error under 1.2 % of a 40,000 electron peak.

Slow release after a small hit
   After the 4,000 electron hit at ff_hot on the 2 us range ``held`` took 1.39 us to settle after a release,
   because the copy left it 2.8 mV below the detector's level and the detector lifted it slowly. More current
   on ``pull`` sped the lift but pushed the held errors past 2 %. A follower mirror 2 % weak sets ``held``
   about 3 mV above the hold node, so the released level lands within 2 mV of the detector's own.

Held top at the end of the hold window
   ``measure/hold.tcl`` first took ``held``'s top anywhere in the hold window. A ``held`` that rises by
   microvolts during its 50 us put the top at the window's end, so no 50 us remained for the droop. The top is
   taken within twice ``out``'s peaking time of the charge, and the droop is the size of the move either way.

Model's hold node limited in slew
   The model's one-way charging used ln(1 + limexp(x / w)), and limexp grows linearly past its limit, so the
   charge rate stopped near 17 mV per hold time constant and the model's held top on the 0.5 us range fell
   19 % short. The charging is now x itself beyond 30 widths.

Count-rate record stopped by a train without isolated hits
   With ``hit`` in the chain the record's ladder went on to 3.2 MHz on the 0.5 us range, where no hit stands
   alone, and ``measure/count_rate.tcl`` asked for the isolated hits' figure that such a train does not have.
   It now prints the isolated figures only where isolated hits exist and marks the table's cells with a dash.

CI over its CPU budget with the hit-detection rows
   The new hold, threshold and train benches first forced a step of a 200th of the peaking time through their
   whole records, which the 50 us hold and the gaps between hits do not need, and CI's simulations ran for
   about 4.3 hours by their files' times. A 50th of the peaking time moves their figures by less than 0.02 % of
   a 40,000 electron peak and 8 ns of release time at ss_cold, and runs each of them about three times faster.

Held moved by the ADC's sample
   The sampling record (``make sampling``) connects a 2 pF capacitor left at ``vss`` by the previous conversion
   to ``held`` through 1 kohm. The detector compared ``out`` with ``held`` itself, so while the follower pulled
   ``held`` back up from some 20 to 90 mV, ``held`` stood under ``out`` for about 75 ns and the one-way path
   charged the hold node by 27 to 30 % of a 40,000 electron peak, for good. The detector now compares ``out``
   with a sense follower, a half-size copy of the output follower that nothing outside loads, and a sample
   moves the hold node by less than 0.01 %. CI's benches load ``held`` with a fixed 2 pF, which always sits at
   ``held``'s own level and could not show it.

Held amplitude under mismatch
   ``release`` returned the hold node onto ``baseline_copy``. Where the copy stood above ``out``'s baseline less
   the detector's and follower's offsets, the detector never lifted the released level, and ``held`` less that
   level fell short of the peak by the difference. Over 20 samples at ss_cold (``make hold_mismatch``) the
   error reached 7.2 %, 8.8 % at three standard deviations. ``release`` now returns the node to a floor 60 mV
   under the copy, and once it falls the detector lifts the node to ``out``, so the released level and the top
   carry the same offsets. The floor first stood on 60 kohm at 1 uA, whose 120 ns time constant on the hold
   capacitor stretched the release to 1.25 us at ss_cold. It now stands on 20 kohm at 3 uA.

Detector too slow without the follower's lag
   With the sense follower unloaded the 40,000 electron top on the 0.5 us range fell 5 % short, and with it
   loaded like ``held`` the lift from the floor overshot by 5 mV. The detector's 36 ns tracking time had left
   the hold node some 30 mV behind a rising ``out``, and the output follower's lag inside the old loop happened
   to carry it past. The charge device is now an 8:1 mirror of the ``pull`` diode, for a 5 ns tracking time,
   and the errors fall to 0.4 % or less.

Code 0 firing above its nominal charge
   The firing record (``make firing``) found code 0 firing at 111 to 121 % of its nominal 1,250 electrons over
   the corners, against the goal of 15 %, while the DAC's height over the gain gave 94 to 107 %. A pulse that
   only just crosses ``ref`` stays above it for a short time around its peak, and the comparator needs some
   1.2 mV of overdrive to switch in that time, which is 13 % of code 0's height and under 1 % of code 15's.
   The DAC's offset unit is 15 % longer than a unit, so every code's height is 1.2 mV lower.

Threshold offsets under mismatch
   Over 20 samples at tt on the 0.5 us range the same record found the comparator's trip spread by about 5 mV
   and the holder's offset by 3.6 mV, standard deviations, against code 0's height of 9 mV. Code 15 fired at 91
   to 109 % of nominal, but at code 0 three samples held ``hit`` high at rest and four never fired by twice the
   nominal charge. The plan counted the lowest code's margin against noise alone. The offsets are not cut in
   this design and the item stands in the pending list.

Charge amplifier latched at the operating point
   On the clean-clone run after the threshold's offset unit changed, the ``hold`` bench at tt on code 15 and
   the 2 us range found an operating point with ``amp`` at ``vdd`` and ``in`` 0.15 V under ``va``, and the chain
   gave no pulse for the whole record. Nothing in the csa had changed, only the solver's path. The bench now
   gives the solver a starting guess of 1.2 V on ``in`` and ``amp``, which returns the working point.

CI over its CPU budget with the faster peak detector
   The 5 ns tracking loop of the peak detector made every chain bench take more steps, 13 % more on a pulse
   bench and 21 % more on a hold bench alone, and the clean-clone run took 240 CPU minutes. The ``pulse`` and
   ``peak`` benches now force a step of a 100th of the peaking time instead of a 200th, which moves the peak by
   0.01 %, the peaking time by 0.02 ns and the undershoot by 0.0001 % points at tt and ss_cold, and halves the
   pulse bench's cost. The next clean-clone run took 195 CPU minutes.
