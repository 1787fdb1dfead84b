.subckt peak_hold out baseline_copy release held iref vdd vss

* pmos line, one reference unit
xunit bp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_bp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector pair, out against the sense follower
* The pair compares out with a replica of held that nothing outside loads. Compared with held itself, an ADC
* capacitor left at vss pulls held below out while it samples and the one-way path charges the hold node.
xdetect_tail detect_common bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 uA, 55 uS, and 16 V/us on the hold capacitor through the charge mirror
xdetect_plus detect_left out detect_common detect_common sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8, weak inversion for gm
xdetect_minus detect_right sensed detect_common detect_common sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair loads, equal diodes
* Both drains sit at one diode voltage, so the pair's drains match at every level of out.
xdetect_left detect_left detect_left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect_right detect_right detect_right vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one-way charge path
* The plus branch's copy is sourced into pull and the minus branch's copy sunk from it, so the diode carries
* only the excess of minus over plus. Otherwise the plus copy holds pull at vdd and the charge device shut.
xplus_copy plus_up detect_left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplus_up plus_up plus_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplus_source pull plus_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminus_copy pull detect_right vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull pull pull vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge hold pull vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high Vt for leakage, eight times the diode for a 5 ns tracking time

* At balance the two copies cancel and pull would creep up for tens of microseconds with the charge device
* still on, so some 100 nA more returns pull to vdd once out falls below the sense follower.
xbleed pull bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor
xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* follower, hold to held
xfollow_tail follow_common bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ 10 uA, slews the ADC's 2 pF back within its sampling time
xfollow_plus follow_left hold follow_common follow_common sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8, weak inversion, so the drains' difference makes little offset
xfollow_minus held held follow_common follow_common sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollow_diode follow_left follow_left vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt puts the diode near held's baseline
xfollow_mirror held follow_left vss vss sky130_fd_pr__nfet_01v8_lvt w=7.85 l=2 ad=2.28 as=2.28 pd=16.28 ps=16.28 $ 2 % weak, as in the sense follower, so held and the detector's input share one offset

* sense follower, half of the output follower at its current density
* Its offset and gain match the output follower's, so held less its released level keeps the peak.
xsense_tail sense_common bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ 5 uA
xsense_plus sense_left hold sense_common sense_common sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_minus sensed sensed sense_common sense_common sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_diode sense_left sense_left vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_mirror sensed sense_left vss vss sky130_fd_pr__nfet_01v8_lvt w=3.925 l=2 ad=1.14 as=1.14 pd=8.43 ps=8.43

* release slew limit, two starved inverters
* The pin's 10 ns edges must not reach a long line, so each stage charges 100 fF from 1 uA.
xstarve_p1 starve_p1 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_p1 release_b release starve_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter_n1 release_b release starve_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarve_n1 starve_n1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xramp_cap1 release_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xstarve_p2 starve_p2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_p2 release_slow release_b starve_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter_n2 release_slow release_b starve_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarve_n2 starve_n2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xramp_cap2 release_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* release floor, 60 mV under the baseline copy
* The hold node is released below the baseline and the detector lifts it to out once release falls, so the held
* level before a hit carries the same offsets as its peak. Released onto the copy itself, the offsets of the
* copy, the detector and the follower stood in held's amplitude, up to 7 % of the peak under mismatch.
xfloor_resistor baseline_copy floor vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm, 60 mV at 3 uA, over three standard deviations of those offsets
xfloor_sink floor iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ three reference units, so the floor settles in 40 ns on the hold capacitor

* release
* The hold node returns to the floor under its own baseline copy, never to out, and the one-way path is held
* off meanwhile.
xreturn hold release_slow floor vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisable pull release_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

cwire_hold hold vss 10f
cwire_sensed sensed vss 10f
cwire_release_slow release_slow vss 10f
.ends peak_hold
