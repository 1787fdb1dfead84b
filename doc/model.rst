Verilog-A model
===============

``model/hunshape.va`` is a behavioural model of the chain with the IP's pins, for the microcontroller's
simulations. ``make model`` compiles it with OpenVAF into ``build/model/hunshape.osdi``, which signoff loads into
every simulation (``[spice] osdi`` in ``signoff/hunshape.toml``). The model holds one internal node for each
stage's state and is built from ``ddt`` on those nodes alone, because OpenVAF compiles ``cross``, ``timer``,
``transition``, ``idtmod`` and ``absdelay`` and then simulates them wrongly.

Stages
------

The charge amplifier is an amplifier of open-loop gain ``csa_gain`` with one pole of time constant
``csa_tau``. Its node ``amplifier`` holds V(amp) less ``va`` and is driven by V(in) less ``va``. The node
``feedback`` holds the voltage across Cf, V(in) less V(amp), and the input pin takes the current of Cf and Mf.
With the sensor on ``in``, the finite gain leaves a share Cdet / (``csa_gain`` Cf) of the charge on the sensor,
and the pole moves the rest through Cf with a time constant near Cdet ``csa_tau`` / (``csa_gain`` Cf). On the
0.5 us range, where Cf is about 0.1 pF against the 3 pF sensor, these are about 4 % and 27 ns at tt, and they
set the model's peak there. Cf integrates the input current and Mf discharges it. Mf's gate and drain stay put
while its source follows ``amp``, so it conducts as a diode, ``isat (exp(V / slope_voltage) - 1)``. Its
current rises exponentially as ``amp`` falls and stops at ``isat`` as ``amp`` rises. Beyond ``feedback_limit``
the amplifier's output floor is reached and further charge is lost.

The pole-zero network puts ``pole_zero_ratio`` times (Cf dV/dt + ``pole_zero_match`` times Mf's current) into the
shaper's virtual ground. With a match of one this is the input current times N exactly, whatever Mf does, and
a match away from one leaves the undershoot that the transistors show. The shaper is Rs parallel Cs. Each
Gm-C stage integrates its input set's current against its load set's, with a gain and a time constant, and
each set's current stops at its limit as a tanh. The first stage's input is the shaper's output less the
restorer's reference. Behind the shaper and each stage one further pole (``delay_*``) stands for the stage's
own amplifier and mirror poles. The restorer integrates the second stage's output into the first stage's
reference with the loop's time constant ``restore_tau``. The follower gives ``follower_gain`` times the second
stage's level less ``follower_offset`` through ``output_resistance``, bent onto its floor at ``vss`` as
``floor_width`` ln(1 + exp(y / ``floor_width``)) of that line y, because the sink leaves saturation there. The supply draws ``supply_current`` and
``iref`` is a resistive load.

The range pin selects every value with a suffix ``_2us`` or ``_0p5us`` through a smooth step at half the
supply, so a toggle of ``rng`` moves every time constant and gain as the pin does in the chain.

The node ``holder`` follows ``out`` as the baseline holder does, ``ddt`` of it being ``holder_slew`` times
tanh((V(out) - V(holder)) / ``holder_width``). The code is the sum of the pins' smooth steps at half the supply
with their binary weights, and the threshold is ``threshold_zero`` plus ``threshold_unit`` times (code + 1).
The comparator's node ``decision`` runs from -1 to 1 towards tanh((V(out) - V(holder) - threshold +
``hysteresis`` V(decision) / 2) / ``comparator_width``) with the time constant ``comparator_delay``, so its own
state shifts the threshold by half the hysteresis either way, and ``hit`` is half the supply times
(1 + V(decision)) through ``hit_resistance``. The node ``released`` follows the release pin's step with the time
constant ``release_delay``. The hold node ``peak`` charges towards a higher ``out`` with the time constant
``hold_tau`` through a softened step of width ``hold_width``, droops at ``hold_droop`` volts a second, and
while released returns to ``release_depth`` under ``holder`` with the time constant ``release_tau``, from where
it charges to ``out`` once the release ends. ``held`` follows ``peak`` through
``held_resistance``. The release pin is called ``release_pin`` in the model, because ``release`` is a keyword of
Verilog-A.

Parameters
----------

Every parameter is an instance parameter, so a corner's fitted values are given on the instance line. Each is
fitted by the ``model`` bench at the corner it runs, from the runs in the next section.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameters
     - Meaning
     - Fitted from
   * - ``va``, ``vb``, ``follower_offset``, ``supply_current``
     - rest levels of ``in`` and ``s2``, the follower's shift, the supply current
     - operating point of the chain
   * - ``csa_gain_*``, ``csa_tau_*``
     - the csa's open-loop gain and its pole
     - ``amp`` / ``in``, the real part of its inverse an eighth below 1 / (pi peaking time), the imaginary part
       at it
   * - ``cf_*``
     - Cf on each range
     - csa admittance at 2 kHz
   * - ``isat``, ``slope_voltage``
     - Mf's diode law
     - leakage swept from 0 to 280 pA
   * - ``pole_zero_match``
     - ratio of Mpz's current to Cpz's, against Mf and Cf
     - shaper response at 200 Hz, below the csa pole
   * - ``rs_*``, ``cs_*``, ``delay_shaper_*``
     - shaper pole and its further pole, with ``pole_zero_ratio`` = 8
     - shaper response an eighth below, and at, 1 / (pi peaking time)
   * - ``gain1_*``, ``tau1_*``, ``delay1_*``, ``gain2_*``, ``tau2_*``, ``delay2_*``
     - each Gm-C stage
     - as the shaper, from ``s1`` / ``sh`` and ``s2`` / ``s1``
   * - ``limit1_*``, ``limit2_*``
     - each set's current limit, in volts at its input
     - one unit on the wide and on the narrow taps, swept
   * - ``follower_gain``
     - follower gain into 2 pF
     - ``out`` / ``s2`` an eighth below 1 / (pi peaking time)
   * - ``restore_tau``
     - restorer loop time constant
     - ``s2`` / ``sh`` at 50 Hz against the stages' gain
   * - ``floor_width``
     - the follower's bend onto its floor
     - ``buffer`` on ``bias``, its input swept in DC, at the foot of its tangent at the rest level of ``s2``

   * - ``threshold_unit``, ``threshold_zero``
     - the threshold's step and offset
     - ``threshold_dc``, a least-squares line through the sixteen codes' thresholds

``feedback_limit``, ``output_resistance`` and ``reference_resistance`` keep their defaults (0.3 V, 2 kohm,
500 kohm). The holder, comparator and peak hold keep design values taken from block runs at tt on the
schematic: ``holder_slew`` 490 V/s and ``holder_width`` 86 mV (the holder's slew of 0.49 mV/us and time
constant of 176 us), ``hysteresis`` 2.9 mV, ``comparator_width`` 1 mV, ``comparator_delay`` 45 ns,
``hold_tau`` 5 ns, ``hold_width`` 0.2 mV, ``hold_droop`` 1 V/s, ``release_delay`` 100 ns, ``release_tau``
100 ns and ``release_depth`` 60 mV. They are not fitted at each corner.

The model bench
---------------

The command bench ``model`` (``tclsh measure/model.tcl``) runs at each corner. It writes each deck from a
template under ``bench/`` with the corner's ``$SIGNOFF_HEADER`` and the cells of ``$SIGNOFF_NETLIST``,
runs ngspice in ``$SIGNOFF_DIR`` one deck at a time, and fails when any run ends in an error or writes a short
record. The fits are ``measure/fit.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Deck
     - Circuit and analysis
     - Gives
   * - ``feedback_dc``
     - ``bias``, ``csa``, ``shaper`` and ``integrator``, leakage swept in DC on the 2 us range
     - Mf's law
   * - ``follower_dc``
     - ``buffer`` on ``bias``, its input swept from 0 to 1.6 V in DC
     - the floor
   * - ``unit_dc``
     - one ``attenuator`` and ``ota`` unit on the wide taps and one on the narrow taps, on ``bias``, swept in DC
     - the limits
   * - ``chain_ac``
     - ``hunshape`` with the pulse bench's sensor, range drive and load, operating point and AC from 10 Hz to
       10 MHz, on each range
     - levels, the csa's open-loop gain, every stage's gain and poles, the pole-zero match and the restorer
   * - ``model_pulse``
     - the model with the fitted parameters and the pulse bench's sources, 40,000 electrons, on each range
     - ``peak_2us_mv``, ``peak_0p5us_mv``
   * - ``threshold_dc``
     - ``bench/threshold_dc.spice``, the threshold of each code on ``bias``
     - the threshold's line
   * - ``chain_pulse``
     - ``hunshape`` with the same sources, on each range
     - the transistors' peaks, ``hit`` and ``held``

Both pulse decks hold ``release`` high for the first tenth of the time before the charge, so that ``held``
starts released, at code 0. The bench prints ``error_2us_pct`` and ``error_0p5us_pct``, the model's peak
against the transistors' in percent of the latter, ``held_error_2us_pct`` and ``held_error_0p5us_pct``, the
model's ``held`` top above its level before the charge against the transistors', in percent of the latter,
``hit_shift_2us_ns`` and ``hit_shift_0p5us_ns``, the distance between the model's and the transistors' first
rise of ``hit`` through half the supply after the charge, the model's peaks and peaking times, and the chain's (``chain_peak_*``,
``chain_tpeak_*``). The fitted values are left in ``parameters.txt`` in the run folder. A corner takes about
70 s of one core.

Agreement
---------

The figures come from one ``make test`` run of ``.ci/run`` on a clean clone of the present design, with the
extracted core in the chain and every other cell from its schematic. The error is the model's peak against the transistors' for
40,000 electrons, and the specification's limit is 5 %. The model's own peaks hold the project rows
``model_peak_2us`` and ``model_peak_0p5us`` (240 to 360 mV) at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - error, 2 us
     - error, 0.5 us
     - model peak, 2 us
     - model peak, 0.5 us
   * - tt
     - 0.34 %
     - 0.50 %
     - 291.3 mV
     - 290.3 mV
   * - ss_hot
     - 1.58 %
     - 2.57 %
     - 274.4 mV
     - 273.5 mV
   * - ss_cold
     - 0.46 %
     - 1.66 %
     - 270.2 mV
     - 268.8 mV
   * - ff_cold
     - 0.60 %
     - 0.65 %
     - 298.0 mV
     - 298.3 mV
   * - ff_hot
     - 0.07 %
     - 0.34 %
     - 301.7 mV
     - 295.9 mV

The csa's open-loop gain decides the agreement on the 0.5 us range. Every other stage is fitted against the
current into ``in``, which already has the sensor's share taken off, so a model with an ideal virtual ground
takes the whole charge within nanoseconds and peaks high and early. Its error then follows Cdet / (``csa_gain``
Cf), which is four times larger on the 0.5 us range than on the 2 us range, and largest at ff_hot, where the
gain falls to about 430 against 715 at tt. The chain's pulse for 4,000 electrons, scaled by ten, stays within
0.2 % of its pulse for 40,000 at ``sh`` and ``s2``, so no large-signal effect enters. The model's 0.5 us
peaking time lies 1.5 to 1.9 % after the chain's at every corner. The design failures give the earlier fits.

Pulse trains
------------

``bench/model/pileup.spice`` runs the model under a train of hits given as one PWL current, with the pulse
bench's sensor, 100 pA of leakage and the 2 pF load. ``measure/pileup.tcl`` draws the hit times from a seeded
generator and measures the baseline, the piled-up hits and the peaks, and ``measure/count_rate.tcl`` fits the
model, climbs a ladder of rates on each range and compares the baseline shift with the transistor chain's
pulse area. The bench integrates with Gear, which damps step-to-step ringing at the injected triangles'
20 ns edges. ``make count_rate`` makes the record, which the records of the long runs give.

Not modelled: the voltage swings of the stages ahead of the follower, the range switches' charge injection
and noise. ``feedback_limit`` is not fitted. In the count-rate record V(in) less V(amp) stayed below 0.2 V at
every rate, so the limit was never reached there.
