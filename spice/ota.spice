.subckt ota in ref out en en_b vbp vcn vdd vss units=1

* units is the count of parallel units that one instance stands for. Every kit device carries it twice, as m for
* the current and mult for the mismatch area, because an instance of this cell never takes m.

* enable
xenable top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ switch, millivolts at the tail current

* tail, three reference devices in series
xtail1 tail1 vbp top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units} $ the reference's own size, so 0.59 uA tracks vbp at every corner; a narrow device moved 10 % with process
xtail2 tail2 vbp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xtail3 common vbp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* input pair
xplus left in common common sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units} $ W/L 0.5, moderate inversion, where Gm stays within 4 % from 0 to 70 C; own n-well
xminus right ref common common sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* pair loads
xleftcascode left vcn leftlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ gives the diode the drain voltage of the mirror outputs
xleft leftlow left leftsource vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ 4 um2, small enough for a mirror pole above 10 MHz; low Vt puts the pair's drains 0.12 V lower, so the pair keeps its Vsd at the fast hot corners
xleftdegeneration leftsource vss vss sky130_fd_pr__res_high_po w=0.35 l=500 m={units} mult={units} $ about 0.15 V, gm R near 4, so the mirror's noise current falls fivefold
xrightcascode right vcn rightlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xright rightlow right rightsource vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xrightdegeneration rightsource vss vss sky130_fd_pr__res_high_po w=0.35 l=500 m={units} mult={units}

* output sink, twice the right branch
xsink1 sinklow right sinksource1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xsink2 sinklow right sinksource2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xsinkdegeneration1 sinksource1 vss vss sky130_fd_pr__res_high_po w=0.35 l=500 m={units} mult={units}
xsinkdegeneration2 sinksource2 vss vss sky130_fd_pr__res_high_po w=0.35 l=500 m={units} mult={units}
xsinkcascode1 out vcn sinklow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ 0.3 uA per um, within the vcn density
xsinkcascode2 out vcn sinklow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}

* left branch folded to the supply
xfold foldlow left foldsource vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xfolddegeneration foldsource vss vss sky130_fd_pr__res_high_po w=0.35 l=500 m={units} mult={units}
xfoldcascode up vcn foldlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xupper up up uppersource vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ standard Vt for output resistance and matching, short for a fast fold
xupperdegeneration uppersource vdd vdd sky130_fd_pr__res_high_po w=0.35 l=250 m={units} mult={units} $ half the NMOS drop, for the stage-2 swing at 1.62 V

* output source, twice the left branch
xsource1 out up sourcesource1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xsource2 out up sourcesource2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
xsourcedegeneration1 sourcesource1 vdd vdd sky130_fd_pr__res_high_po w=0.35 l=250 m={units} mult={units}
xsourcedegeneration2 sourcesource2 vdd vdd sky130_fd_pr__res_high_po w=0.35 l=250 m={units} mult={units}

* disabled unit, mirrors held off
xclampleft left en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units} $ minimum, off while enabled
xclampright right en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xclampup up en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}

.ends ota
