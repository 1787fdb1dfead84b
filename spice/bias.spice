.subckt bias iref va vgf vb vbn vcn vbp vcp vbn_back vcn_back vbp_back rng rng_b rep_out rep_in vdd vss

* reference input, unit for the 2 uA sources
* Every iref mirror unit is W/L 0.5 on 32 um2. At 2 um2 the reference's offset against the back-end sources set
* half of the peak's and peaking time's spread under mismatch, since every transconductor's tail follows it.
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos lines, each source two reference units
xsource_bp1 bp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_bp2 bp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_bp bp_gate bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_cp1 cp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_cp2 cp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_cp cp_gate cp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos lines
* vbn and vcn feed only the front end. vbn is L=8 for the csa sink, and vcn is narrow to lift the fold nodes.
xsource_bn bn_gate bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_bn bn_gate bn_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_cn cn_gate bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cn cn_gate cn_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* line filters, 1 Mohm and 2 pF, pmos lines bypassed to vdd
xfilter_bp bp_gate bp_filter vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_bp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfilter_bn bn_gate bn_filter vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_bn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfilter_cn cn_gate cn_filter vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_cn vcn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* The csa input cascode passes vcp noise at about one twentieth, so vcp gets a 5 Mohm and 4 pF filter.
xfilter_cp cp_gate vcp vss sky130_fd_pr__res_high_po w=0.35 l=5000
xfilter_cap_cp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* The csa sink has 1.7 times the gm of the input device, so vbn noise reaches the input almost unscaled and
* no poly filter is quiet enough. vbn, vbp and vcn therefore also pass a pseudo-resistor of some 100 Gohm,
* bridged during start-up. Its wells sit on the filter's own nodes to keep junctions to the rails off the lines.
xpseudo_bn1 bn_filter bn_pseudo bn_pseudo bn_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpseudo_bn2 vbn bn_pseudo bn_pseudo bn_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbridge_bn vbn start_b bn_filter bn_filter sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpseudo_bp1 bp_filter bp_pseudo bp_pseudo bp_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpseudo_bp2 vbp bp_pseudo bp_pseudo bp_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbridge_bp vbp start_b bp_filter bp_filter sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpseudo_cn1 cn_filter cn_pseudo cn_pseudo cn_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpseudo_cn2 vcn cn_pseudo cn_pseudo cn_pseudo sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbridge_cn vcn start_b cn_filter cn_filter sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* back-end lines
* The integrator's drains couple into their bias lines, and on the quiet csa lines that charge stayed for
* seconds and bent the csa's own currents, so the integrator and buffer get their own references and plain filters.
xsource_back_bp1 back_bp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_back_bp2 back_bp_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_back_bp back_bp_gate back_bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=6 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ 44 um2 for the tails' common offset, W/L 1.23 keeps the tails' 0.59 uA of the former w=2 l=2 diode
xsource_back_bn back_bn_gate back_bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_back_bn back_bn_gate back_bn_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_back_cn back_cn_gate back_bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_back_cn back_cn_gate back_cn_gate back_cn_source vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The transconductor mirrors stand on poly degeneration, so the cascode line stands on the same poly drop.
xdegeneration_back_cn back_cn_source vss vss sky130_fd_pr__res_high_po w=0.35 l=75 $ 2 uA here drops what 0.3 uA drops on 500 um

* back-end filters, 1 Mohm and 2 pF
xfilter_back_bp back_bp_gate vbp_back vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_back_bp vbp_back vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfilter_back_bn back_bn_gate vbn_back vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_back_bn vbn_back vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfilter_back_cn back_cn_gate vcn_back vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_back_cn vcn_back vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* va replica, one unit of the csa amplifier
xreplica_input replica_drain rep_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_input_cascode replica_fold vcp replica_drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink replica_fold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_cascode rep_out vcn replica_fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_load rep_out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The replica runs at unity gain with little load, so 4 pF on its output sets a dominant pole well below its cascode poles.
xreplica_cap rep_out vdd sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* va filter
xfilter_va rep_out va vss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter_cap_va va vdd sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* isat divider, series reference units, iref / 7 then / 104
xdivide1 divide1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide2 divide2 iref divide1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide3 divide3 iref divide2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide4 divide4 iref divide3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide5 divide5 iref divide4 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide6 divide6 iref divide5 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivide7 isat_gate iref divide6 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xisat_diode1 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode2 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode3 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode4 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode5 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode6 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode7 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat_diode8 isat_gate isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat1 isat1 isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat2 isat2 isat_gate isat1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat3 isat3 isat_gate isat2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat4 isat4 isat_gate isat3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat5 isat5 isat_gate isat4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat6 isat6 isat_gate isat5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat7 isat7 isat_gate isat6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat8 isat8 isat_gate isat7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat9 isat9 isat_gate isat8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat10 isat10 isat_gate isat9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat11 isat11 isat_gate isat10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat12 isat12 isat_gate isat11 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisat13 vgf isat_gate isat12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vgf, four copies of the feedback resistor at isat each
xgate_diode1 vgf vgf va vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_diode2 vgf vgf va vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_diode3 vgf vgf va vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_diode4 vgf vgf va vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_cap vgf va sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* vb, the follower's density on a divider tap
* The tap is a fixed share of vdd, because vb must stay within some 15 mV at the slow corners, where the
* follower's Vgs leaves 0.3 V of baseline under 0.95 V, and a PTAT drop on poly spreads by 60 %. At 0.197 of
* vdd the baseline at ss_cold sits 2.5 standard deviations of its mismatch spread above 300 mV.
xsource_b b_gate bp_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b b_gate b_gate b_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturn_b b_source bn_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivider_upper vdd b_source vss sky130_fd_pr__res_high_po w=0.35 l=461
xdivider_lower b_source vss vss sky130_fd_pr__res_high_po w=0.35 l=113
xfilter_b b_gate vb vss sky130_fd_pr__res_high_po w=0.35 l=1000
xfilter_cap_b vb vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* The bridges must stay closed until the csa has slewed to its level at isat / cf, so the timer charges 4 pF
* from a copy of the isat source and opens them after some 2 ms.
xtimer1 timer1 isat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer2 timer2 isat_gate timer1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer3 timer3 isat_gate timer2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer4 timer4 isat_gate timer3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer5 timer5 isat_gate timer4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer6 timer6 isat_gate timer5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer7 timer7 isat_gate timer6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer8 timer8 isat_gate timer7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer9 timer9 isat_gate timer8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer10 timer10 isat_gate timer9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer11 timer11 isat_gate timer10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer12 timer12 isat_gate timer11 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer13 timer isat_gate timer12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* long devices to limit the crowbar current while the timer ramps
xstart_p start timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_n start timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_b_p start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_b_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range inverter
xinverter_p rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_n rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_bp_gate bp_gate vdd 10f
cwire_vgf vgf vss 20f
.ends bias
