.subckt shaper sh_in sh_amp sh_fb va vbn vcn vbp vcp rng rng_b vdd vss

* Each device is two units of the va replica, so sh_in rests at va and the integrator sees no systematic offset.
xinput1 drain sh_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput2 drain sh_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode1 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput_cascode2 fold vcp drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink1 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode1 sh_amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 sh_amp vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 sh_amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2 sh_amp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback capacitor, 0.33 pF, so that N Q / Cs is about 155 mV ahead of the integrator's noise
xfeedback_cap sh_in sh_fb sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82

* feedback resistor, 2.6 Mohm in four narrow pieces so that its capacitance lies along it
xresistor1 sh_in resistor1 vss sky130_fd_pr__res_high_po w=0.35 l=706
xresistor2 resistor1 resistor2 vss sky130_fd_pr__res_high_po w=0.35 l=706
xresistor3 resistor2 resistor3 vss sky130_fd_pr__res_high_po w=0.35 l=706
xresistor4 resistor3 sh_fb vss sky130_fd_pr__res_high_po w=0.35 l=706

* parallel section, 0.7 Mohm with its switch
* Rs Cs on the 0.5 us range is about a sixth below a quarter of the 2 us range's, because the csa rises more
* slowly there and the 2 us range alone carries the integrator's range capacitors.
xparallel1 sh_in parallel1 vss sky130_fd_pr__res_high_po w=0.35 l=375
xparallel2 parallel1 parallel vss sky130_fd_pr__res_high_po w=0.35 l=375

* The switch sits at the output end, low-vt for under 8 kohm at ss_cold. Its open end is left on the section,
* because holding it at va would add the section's noise on the 2 us range.
xswitch_n parallel rng sh_fb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_p parallel rng_b sh_fb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

cwire_sh_in sh_in vss 10f
cwire_sh_amp sh_amp vss 20f
.ends shaper
