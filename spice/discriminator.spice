.subckt discriminator out ref baseline baseline_copy hit iref vdd vss

* pmos line, one reference unit, in quarter-microamp units of w=1 l=4
xsource_p bias_p iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, long for the mirrors' match

* holder tail, iref / 8 then / 20
xdivide1 divide1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide2 divide2 iref divide1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide3 divide3 iref divide2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide4 divide4 iref divide3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide5 divide5 iref divide4 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide6 divide6 iref divide5 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide7 divide7 iref divide6 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide8 slow_gate iref divide7 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslow_diode slow_gate slow_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units in parallel against four in series, 125 nA / 20
xslow1 slow1 slow_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow2 slow2 slow_gate slow1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow3 slow3 slow_gate slow2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow4 holder_tail slow_gate slow3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holder transconductor, out against baseline, 6 nA of slew into the hold capacitor
xholder_plus holder_drain_p out holder_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 each for the holder's offset, weak inversion for its linear range
xholder_minus holder_drain_m baseline holder_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholder_diode_p1 holder_diode_p_mid holder_drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs of l=20 units in series, since one unit's drain-induced error gave 1 mV of offset
xholder_diode_p2 holder_drain_p holder_drain_p holder_diode_p_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_diode_m1 holder_diode_m_mid holder_drain_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_diode_m2 holder_drain_m holder_drain_m holder_diode_m_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_sink1 holder_sink_mid holder_drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_sink2 hold holder_drain_p holder_sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_turn1 holder_turn_mid holder_drain_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_turn2 holder_up holder_drain_m holder_turn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholder_up_diode holder_up holder_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=20 for the output's match across the supply
xholder_source hold holder_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, 10 pF
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ with 6 nA, about 0.5 mV per us of slew

* follower line, two reference units in series into a degenerated diode
* The degeneration keeps the follower's 0.5 uA off the drain's level, which moves with corner, supply and code.
xsource_follow1 follow1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_follow2 follow_gate iref follow1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_follow follow_gate follow_gate follow_degenerate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 V of degeneration on 0.4 Mohm
xdegenerate_diode vdd follow_degenerate vss sky130_fd_pr__res_high_po w=0.35 l=430

* baseline, a flipped follower at a fixed 0.5 uA
* The return device takes the threshold's current, so the follower's Vgs stays that of baseline_copy.
xsource_main main_drain follow_gate main_degenerate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdegenerate_main vdd main_degenerate vss sky130_fd_pr__res_high_po w=0.35 l=430
xfollower main_cascode hold baseline vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.5 uA, short for little gate charge
xcascode main_drain level main_cascode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, only its Vgs matters
xreturn baseline main_drain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, lifts main_drain above the cascode at ff_hot
xcompensation main_drain vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF makes main_drain the loop's dominant pole

* cascode gates, 0.2 V of poly and one cascode Vgs above baseline
* Both followers then work at 0.2 V of Vds, since their drain-induced shift would otherwise set baseline_copy apart.
xlevel_source level bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA
xlevel_diode level level level_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_resistor level_low baseline vss sky130_fd_pr__res_high_po w=0.35 l=860 $ 0.8 Mohm, 0.2 V at 0.25 uA

* cascode gate of the copy, apart from the main one
* A release turns the copy off and swings this line by 0.1 V, so it has its own diode and returns its current into
* baseline_copy. Shared with the main cascode, or returned into baseline, it moved baseline by 10 to 25 mV.
xlevel_copy_source level_copy bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_copy_diode level_copy level_copy level_copy_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_copy_resistor level_copy_low baseline_copy vss sky130_fd_pr__res_high_po w=0.35 l=860

* baseline copy, six followers at six times the current
xcascode_copy vdd level_copy copy_drain vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twelve times the level diode at twelve times its current
xfollower_copy copy_drain hold baseline_copy vss sky130_fd_pr__nfet_01v8_lvt w=7.75 l=2 m=6 mult=6 ad=2.2475 as=2.2475 pd=16.08 ps=16.08 $ 3 % narrower than the follower, which sets baseline_copy some 1.5 mV below baseline
xsink_copy baseline_copy iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three reference units, 3 uA to return the peak hold's charge
xsink_level1 sink_level1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units in series take the copy line's 0.25 uA
xsink_level2 sink_level2 iref sink_level1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_level3 sink_level3 iref sink_level2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_level4 baseline_copy iref sink_level3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator input stage, out against ref
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA for the 100 ns delay at code 0
xinput_out load out tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 16 near weak inversion, short for little charge onto out
xinput_ref decide ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode load load vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the inputs' headroom at 0.3 V
xload_mirror decide load vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis, a current that hit steers into decide
xhysteresis1 hysteresis1 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units in series, 50 nA into decide, about 3 mV at the input
xhysteresis2 hysteresis2 bias_p hysteresis1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhysteresis3 hysteresis3 bias_p hysteresis2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhysteresis4 hysteresis4 bias_p hysteresis3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhysteresis5 hysteresis5 bias_p hysteresis4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhysteresis_switch decide hit_b hysteresis5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* gain stage, a copy of the load at its current, so decide trips at the load's level
xgain gain_out decide vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the load's density at 0.5 uA, small for the decide node's capacitance
xgain_load gain_out bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA

* output inverters, the last one for 0.5 pF of routing and the microcontroller's input
xinverter1_p decision gain_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter1_n decision gain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter2_p hit_b decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter2_n hit_b decision vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinverter3_p hit hit_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 ns into 0.5 pF
xinverter3_n hit hit_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_bias_p bias_p vdd 10f
cwire_hold hold vss 10f
cwire_baseline baseline vss 20f
.ends discriminator
