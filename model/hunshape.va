`include "disciplines.vams"
`include "constants.vams"

// Every parameter is an instance parameter, so that the fitted values of each corner are set on the instance line.
`define instance (*type="instance"*)

// release is a keyword of the language, so the release pin is release_pin here.
module hunshape(in, out, rng, thr0, thr1, thr2, thr3, release_pin, hit, held, iref, vdd, vss);
    inout in, out, rng, thr0, thr1, thr2, thr3, release_pin, hit, held, iref, vdd, vss;
    electrical in, out, rng, thr0, thr1, thr2, thr3, release_pin, hit, held, iref, vdd, vss;

    // state of each stage, relative to its rest level
    electrical amplifier, feedback, shaper, shaper_late, first, first_late, second, second_late, restore;

    // baseline holder, comparator state, release state and hold node, absolute above vss
    electrical holder, decision, released, peak;

    // charge amplifier
    `instance parameter real va = 1.2 from (0:inf);
    `instance parameter real csa_gain_2us = 650 from (0:inf);
    `instance parameter real csa_gain_0p5us = 720 from (0:inf);
    `instance parameter real csa_tau_2us = 2.1e-6 from (0:inf);
    `instance parameter real csa_tau_0p5us = 0.72e-6 from (0:inf);
    `instance parameter real cf_2us = 400e-15 from (0:inf);
    `instance parameter real cf_0p5us = 100e-15 from (0:inf);
    `instance parameter real isat = 150e-12 from (0:inf);
    `instance parameter real slope_voltage = 0.026 from (0:inf);
    `instance parameter real feedback_limit = 0.3 from (0:inf);

    // pole-zero network and shaper
    `instance parameter real pole_zero_ratio = 8 from (0:inf);
    `instance parameter real pole_zero_match = 1 from (0:inf);
    `instance parameter real rs_2us = 2.5e6 from (0:inf);
    `instance parameter real rs_0p5us = 0.55e6 from (0:inf);
    `instance parameter real cs_2us = 0.36e-12 from (0:inf);
    `instance parameter real cs_0p5us = 0.36e-12 from (0:inf);
    `instance parameter real delay_shaper_2us = 40e-9 from [0:inf);
    `instance parameter real delay_shaper_0p5us = 40e-9 from [0:inf);

    // integrator stages
    `instance parameter real gain1_2us = 2 from (0:inf);
    `instance parameter real gain1_0p5us = 2 from (0:inf);
    `instance parameter real tau1_2us = 0.9e-6 from (0:inf);
    `instance parameter real tau1_0p5us = 0.22e-6 from (0:inf);
    `instance parameter real delay1_2us = 10e-9 from [0:inf);
    `instance parameter real delay1_0p5us = 10e-9 from [0:inf);
    `instance parameter real limit1_input = 0.4 from (0:inf);
    `instance parameter real limit1_load = 0.4 from (0:inf);
    `instance parameter real gain2_2us = 4 from (0:inf);
    `instance parameter real gain2_0p5us = 4 from (0:inf);
    `instance parameter real tau2_2us = 0.9e-6 from (0:inf);
    `instance parameter real tau2_0p5us = 0.22e-6 from (0:inf);
    `instance parameter real delay2_2us = 20e-9 from [0:inf);
    `instance parameter real delay2_0p5us = 20e-9 from [0:inf);
    `instance parameter real limit2_input = 0.4 from (0:inf);
    `instance parameter real limit2_load = 1.2 from (0:inf);
    `instance parameter real vb = 0.95 from (0:inf);

    // baseline restorer
    `instance parameter real restore_tau = 0.8e-3 from (0:inf);

    // follower
    `instance parameter real follower_gain = 0.85 from (0:inf);
    `instance parameter real follower_offset = 0.55;
    `instance parameter real output_resistance = 2e3 from (0:inf);
    `instance parameter real floor_width = 0.06 from (0:inf);

    // threshold, baseline holder and comparator
    `instance parameter real threshold_unit = 9.08e-3 from (0:inf);
    `instance parameter real threshold_zero = 0;
    `instance parameter real holder_slew = 490 from (0:inf);
    `instance parameter real holder_width = 0.086 from (0:inf);
    `instance parameter real hysteresis = 2.9e-3 from [0:inf);
    `instance parameter real comparator_width = 1e-3 from (0:inf);
    `instance parameter real comparator_delay = 45e-9 from (0:inf);
    `instance parameter real hit_resistance = 2e3 from (0:inf);

    // peak hold
    `instance parameter real hold_tau = 5e-9 from (0:inf);
    `instance parameter real hold_width = 0.2e-3 from (0:inf);
    `instance parameter real hold_droop = 1 from (0:inf);
    `instance parameter real release_delay = 100e-9 from (0:inf);
    `instance parameter real release_tau = 100e-9 from (0:inf);
    `instance parameter real release_depth = 0.06 from [0:inf);
    `instance parameter real held_resistance = 1e3 from (0:inf);

    // supply and reference
    `instance parameter real supply_current = 190e-6 from [0:inf);
    `instance parameter real reference_resistance = 500e3 from (0:inf);

    real select, csa_gain, csa_tau, cf, rs, cs, gain1, gain2, tau1, tau2, delay_shaper, delay1, delay2;
    real sensed, discharge, overflow, excess, pole_zero_current;
    real first_drive, first_load, second_drive, second_load, follower_line;
    real code, threshold, charging, release_level;

    analog begin
        // range selection, smooth in the range pin
        select = 0.5 * (1 + tanh((V(rng, vss) - 0.5 * V(vdd, vss)) / 0.05));
        csa_gain = csa_gain_2us + select * (csa_gain_0p5us - csa_gain_2us);
        csa_tau = csa_tau_2us + select * (csa_tau_0p5us - csa_tau_2us);
        cf = cf_2us + select * (cf_0p5us - cf_2us);
        rs = rs_2us + select * (rs_0p5us - rs_2us);
        cs = cs_2us + select * (cs_0p5us - cs_2us);
        gain1 = gain1_2us + select * (gain1_0p5us - gain1_2us);
        gain2 = gain2_2us + select * (gain2_0p5us - gain2_2us);
        tau1 = tau1_2us + select * (tau1_0p5us - tau1_2us);
        tau2 = tau2_2us + select * (tau2_0p5us - tau2_2us);
        delay_shaper = delay_shaper_2us + select * (delay_shaper_0p5us - delay_shaper_2us);
        delay1 = delay1_2us + select * (delay1_0p5us - delay1_2us);
        delay2 = delay2_2us + select * (delay2_0p5us - delay2_2us);

        // The amplifier's finite gain and pole leave part of the charge on the sensor, and move the rest
        // through Cf over tens of nanoseconds on the 0.5 us range.
        sensed = V(in, vss) - va;
        I(amplifier) <+ csa_tau * ddt(V(amplifier)) + V(amplifier) + csa_gain * sensed;
        I(feedback) <+ V(feedback) - sensed + V(amplifier);

        // charge on cf, discharged by mf in weak inversion
        // Mf's drain and gate stay put while its source follows amp, so it conducts as a diode of
        // saturation current isat: a falling amp raises its current exponentially, a rising one stops at isat.
        discharge = isat * (limexp(V(feedback) / slope_voltage) - 1);

        // The amplifier's output stops at its floor, and the charge beyond it is lost.
        excess = (V(feedback) - feedback_limit) / 0.005;
        overflow = 1e-6 * 0.005 * (excess > 30 ? excess : ln(1 + exp(excess)));
        I(in, vss) <+ cf * ddt(V(feedback)) + discharge + overflow;

        // mpz and cpz copy the feedback pair's current into the shaper's virtual ground
        pole_zero_current = pole_zero_ratio * (cf * ddt(V(feedback)) + pole_zero_match * discharge);

        // shaper, rs parallel cs
        I(shaper) <+ cs * rs * ddt(V(shaper)) + V(shaper) - rs * pole_zero_current;

        // Each stage's own amplifier and mirror poles are one further pole behind it.
        I(shaper_late) <+ delay_shaper * ddt(V(shaper_late)) + V(shaper_late) - V(shaper);

        // first gm-c stage against the restored reference, inverting
        first_drive = limit1_input * tanh((V(shaper_late) - V(restore)) / limit1_input);
        first_load = limit1_load * tanh(V(first) / limit1_load);
        I(first) <+ tau1 * ddt(V(first)) + first_load + gain1 * first_drive;
        I(first_late) <+ delay1 * ddt(V(first_late)) + V(first_late) - V(first);

        // second gm-c stage, inverting
        second_drive = limit2_input * tanh(V(first_late) / limit2_input);
        second_load = limit2_load * tanh(V(second) / limit2_load);
        I(second) <+ tau2 * ddt(V(second)) + second_load + gain2 * second_drive;
        I(second_late) <+ delay2 * ddt(V(second_late)) + V(second_late) - V(second);

        // baseline restorer, integrating the second stage's output into the first stage's reference
        I(restore) <+ restore_tau * gain1 * gain2 * ddt(V(restore)) - V(second);

        // follower on the sampling load, bending onto its floor at vss as the sink leaves saturation
        follower_line = follower_gain * (vb + V(second_late)) - follower_offset;
        I(out, vss) <+ (V(out, vss) - floor_width * ln(1 + limexp(follower_line / floor_width))) / output_resistance;

        // The holder slews at holder_slew beyond some holder_width from out, so a pulse moves it little and
        // nothing stops it for long.
        I(holder) <+ ddt(V(holder)) - holder_slew * tanh((V(out, vss) - V(holder)) / holder_width);

        // threshold of the code on the pins
        code = 0;
        code = code + 0.5 * (1 + tanh((V(thr0, vss) - 0.5 * V(vdd, vss)) / 0.05));
        code = code + 1.0 * (1 + tanh((V(thr1, vss) - 0.5 * V(vdd, vss)) / 0.05));
        code = code + 2.0 * (1 + tanh((V(thr2, vss) - 0.5 * V(vdd, vss)) / 0.05));
        code = code + 4.0 * (1 + tanh((V(thr3, vss) - 0.5 * V(vdd, vss)) / 0.05));
        threshold = threshold_zero + threshold_unit * (code + 1);

        // comparator, its own state shifting the threshold by half the hysteresis either way
        I(decision) <+ comparator_delay * ddt(V(decision)) + V(decision)
            - tanh((V(out, vss) - V(holder) - threshold + 0.5 * hysteresis * V(decision)) / comparator_width);
        I(hit, vss) <+ (V(hit, vss) - 0.5 * V(vdd, vss) * (1 + V(decision))) / hit_resistance;

        // release pin, slowed as inside the cell
        release_level = 0.5 * (1 + tanh((V(release_pin, vss) - 0.5 * V(vdd, vss)) / 0.05));
        I(released) <+ release_delay * ddt(V(released)) + V(released) - release_level;

        // The hold node charges only towards a higher out, droops slowly, and while released returns to a
        // floor under the holder's level, from which it charges to out once released no more.
        charging = V(out, vss) - V(peak);
        charging = charging > 30 * hold_width ? charging : hold_width * ln(1 + exp(charging / hold_width));
        I(peak) <+ ddt(V(peak)) - (1 - V(released)) * charging / hold_tau + hold_droop
            + V(released) * (V(peak) - V(holder) + release_depth) / release_tau;
        I(held, vss) <+ (V(held, vss) - V(peak)) / held_resistance;

        // supply and reference
        I(vdd, vss) <+ supply_current;
        I(iref, vss) <+ V(iref, vss) / reference_resistance;
    end
endmodule
