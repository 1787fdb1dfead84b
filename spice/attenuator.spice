.subckt attenuator in ref wide narrow base vbn vdd vss units=1

* units is the count of parallel units that one instance stands for. Every kit device carries it twice, as m for
* the current and mult for the mismatch area, because an instance of this cell never takes m.

* followers
* Each follower sits in an isolated p-well with its body on its source, so its gain is one and not 1/n.
xfollowin vdd in shifted shifted sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units} mult={units} $ weak inversion, about 0.45 V of shift
xsinkin1 shifted vbn sinkin vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units} $ two in series make 1 uA with 8 um2 against 1/f
xsinkin2 sinkin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xfollowref vdd ref base base sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units} mult={units}
xsinkref1 base vbn sinkref vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xsinkref2 sinkref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* divider referred to the shifted reference
* The taps sit near base, so the transconductors' common mode moves by a few tens of millivolts at full signal.
xupper shifted wide vss sky130_fd_pr__res_high_po w=0.35 l=560 m={units} mult={units} $ sets the wide tap at about 0.4 of the input
xwide wide middle vss sky130_fd_pr__res_high_po w=0.35 l=125 m={units} mult={units} $ three equal units, the narrow tap at a third of the wide
xmiddle middle narrow vss sky130_fd_pr__res_high_po w=0.35 l=125 m={units} mult={units}
xnarrow narrow base vss sky130_fd_pr__res_high_po w=0.35 l=125 m={units} mult={units}

* lead across the upper resistor
* The capacitor makes the divider a slight lead, which cancels the pole of the string against the transconductors' gates and part of their mirror delay.
* Without it C/Gm falls by about 17 ns on both ranges, so the ranges lose their 4 to 1 ratio.
xspeedup shifted wide sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 m={units} mult={units} $ about 91 fF, tuned for equal range ratios

.ends attenuator
