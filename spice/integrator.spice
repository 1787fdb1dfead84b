.subckt integrator sh va vb s1 s1_fb s2 s2_fb restore restore_fb vbn vcn vbp vcp rng rng_b vdd vss

* level shifts and attenuators
* Eight attenuators in parallel cut the strings' and followers' noise power at the first stage input to an eighth,
* which keeps the 0.5 us range's ENC under its limit.
xshaperatten sh restore_fb sh_wide sh_narrow sh_base vbn vdd vss attenuator units=8

* Four attenuators in parallel keep the pole of the first load set's taps short.
xfirstatten s1_fb va s1_wide s1_narrow s1_base vbn vdd vss attenuator units=4

xsecondatten s2_fb vb s2_wide s2_narrow s2_base vbn vdd vss attenuator

* first stage input set
* Stage 1 has a gain of two, from four input units against two load units on the 2 us range. Twice the least
* count, because at equal gain more units on more capacitance make less noise per unit of signal.
xfirstinputfixed sh_wide sh_base s1 vdd vss vbp vcn vdd vss ota units=4
xfirstinputswitched sh_wide sh_base s1 rng rng_b vbp vcn vdd vss ota units=12

* first stage load set
xfirstloadfixed s1_wide s1_base s1 vdd vss vbp vcn vdd vss ota units=2
xfirstloadswitched s1_wide s1_base s1 rng rng_b vbp vcn vdd vss ota units=6

* second stage input set
xsecondinputfixed s1_wide s1_base s2 vdd vss vbp vcn vdd vss ota units=4
xsecondinputswitched s1_wide s1_base s2 rng rng_b vbp vcn vdd vss ota units=12

* second stage load set
* Three load units on the narrow taps equal one unit on the wide taps, so each carries a third of the 353 mV swing's current.
xsecondloadfixed s2_narrow s2_base s2 vdd vss vbp vcn vdd vss ota units=3
xsecondloadswitched s2_narrow s2_base s2 rng rng_b vbp vcn vdd vss ota units=9

* baseline restorer
* The loop integrates s2 - vb on restore, the first stage's reference, with a time constant near 0.8 ms, so the
* stages' offsets no longer reach s2. It senses the narrow taps, so a 40,000 e pulse moves its pair by about 47 mV.
xrestoretail1 restoretail1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series, W/L 1/240 of the reference, a few nA
xrestoretail2 restoretail2 vbp restoretail1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrestoretail3 restoretail3 vbp restoretail2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrestoretail4 restoretail4 vbp restoretail3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrestoretail5 restorecommon vbp restoretail4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrestorereference restoreleft s2_base restorecommon restorecommon sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2, its offset is divided by the narrow tap only
xrestoresense restoreright s2_narrow restorecommon restorecommon sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestoreleft restoreleft restoreleft vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestoreright restoreright restoreright vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestorefold restorefold restoreleft vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the diode's W/L at equal area
xrestoreupper restorefold restorefold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestoresource restore restorefold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestoresink restore restoreright vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The capacitor returns to va, so the reference follows va and its noise at the shaper's output.
xrestorecap restore va sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4 $ 20 pF in four

* integrating capacitors
xfirstcap s1 vss sky130_fd_pr__cap_mim_m3_1 w=20.98 l=20.98 m=4 mult=4 $ 0.89 pF each, twice the capacitance of stage 2 for twice its load units, the peaking time centred in its window over the corners
xsecondcap s2 vss sky130_fd_pr__cap_mim_m3_1 w=20.98 l=20.98 m=2 mult=2

* range capacitors, closed on the 2 us range
* Each adds 5 % to its stage's capacitance on the 2 us range alone. With Rs 5 % longer, the 2 us peaking time
* moves 5 % later at the same gain, which centres the range's extremes under mismatch and at the crossings.
xfirstcap_range s1 s1_range sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ 0.18 pF
xfirstcap_switch s1_range rng_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, its source at vss, so it closes fully at 1.62 V
xsecondcap_range s2 s2_range sky130_fd_pr__cap_mim_m3_1 w=6.67 l=6.67 $ 0.09 pF
xsecondcap_switch s2_range rng_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_s1 s1 vss 20f
cwire_s2 s2 vss 20f

.ends integrator
