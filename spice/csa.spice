.subckt csa in amp fb pz va vgf vbn vcn vbp vcp rng rng_b vdd vss

* input device, sixteen units of the va replica, 2 uA/um for gm and headroom
xinput1 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput2 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput3 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput4 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput5 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput6 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput7 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput8 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput9 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput10 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput11 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput12 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput13 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput14 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput15 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput16 drain in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input cascode, 2 uA/um
xinput_cascode1 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode2 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode3 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode4 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode5 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode6 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode7 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode8 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode9 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode10 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode11 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode12 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode13 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode14 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode15 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode16 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The sink breaks the L=2 rule, because it set a third of the front end's noise. At L=8 and W/L 1.25 its 1/f and
* thermal noise fall by half, and its fingers keep the 2 um width of the vbn reference so that the mirror holds.
xsink1 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink3 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink4 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink5 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink6 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink7 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink8 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink9 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink10 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink11 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink12 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink13 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink14 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink15 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink16 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output cascode, 0.8 uA/um to lift fold above the sink's saturation at ss_cold
xcascode1 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode3 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode4 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode5 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode6 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode7 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode8 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode9 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode10 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode11 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode12 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode13 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode14 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode15 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode16 amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A cascoded load does not fit in vdd - va, which is about 0.44 V at ff_hot, so the load is one device,
* L=8 on the vbp gate voltage for gain where it nears saturation at ff_hot.
xload1 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload3 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload4 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload5 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload6 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload7 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload8 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload9 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload10 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload11 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload12 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload13 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload14 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload15 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload16 amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback resistor, weak inversion, wide for vgf headroom at ff_hot
xfeedback in vgf fb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pole-zero transistor, eight units of the feedback resistor
xpole_zero1 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero2 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero3 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero4 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero5 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero6 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero7 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpole_zero8 pz vgf amp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback capacitor, 100 fF units
xfeedback_cap in fb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xfeedback_cap1 in fb_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xfeedback_cap2 in fb_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xfeedback_cap3 in fb_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pole-zero capacitor, eight feedback units for each feedback unit, so N is a count of equal units
xpole_zero_cap1 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap2 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap3 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap4 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap5 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap6 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap7 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap8 pz amp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap9 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap10 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap11 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap12 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap13 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap14 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap15 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap16 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap17 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap18 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap19 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap20 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap21 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap22 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap23 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap24 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap25 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap26 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap27 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap28 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap29 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap30 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap31 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpole_zero_cap32 pz amp_range sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Range switches are low-vt because standard devices reach 100 kohm at ss_cold with va at 0.9 V.
* Each is sized for under 3 ns with its bank at ss_cold, and closes on the 2 us range.
xfeedback_switch_n fb_range rng_b fb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_switch_p fb_range rng fb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpole_zero_switch_n amp_range rng_b amp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpole_zero_switch_p amp_range rng amp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Open plates are held at va on the 0.5 us range. The ties are wide, because their channel noise reaches a
* virtual ground through the open bank.
xfeedback_tie_n fb_range rng va vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_tie_p fb_range rng_b va vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpole_zero_tie_n amp_range rng va vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpole_zero_tie_p amp_range rng_b va vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends csa
