.subckt threshold baseline ref thr0 thr1 thr2 thr3 iref vdd vss

* core mirror
xcore_a node_a unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ sixteen DAC units, so the mirror ratio is a count at every corner
xcore_b node_b unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16

* vbe legs
* The Vbe and Delta Vbe legs sum in one current (Banba), so no node of the loop rises above Vbe and it fits
* 1.62 V. Each unit carries (Vbe + 9.57 Delta Vbe) / 16 R1, so the threshold is that voltage times the load's
* share of R1 and keeps neither the poly's corner nor its temperature coefficient.
xvbe_a node_a vss vss sky130_fd_pr__res_high_po w=0.35 l=3160 $ 3.15 Mohm, Vbe / R1 near 220 nA of the 394 nA branch
xvbe_b node_b vss vss sky130_fd_pr__res_high_po w=0.35 l=3160

* delta vbe leg, one PNP against eight
xdiode_a vss vss node_a sky130_fd_pr__pnp_05v5_W0p68L0p68
xdelta node_b emitter_b vss sky130_fd_pr__res_high_po w=0.35 l=330.3 $ R1 / R2 of 9.57 holds the threshold within 0.3 % from 0 to 70 C
xdiode_b1 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode_b8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68

* error amplifier
* node_b drives the diode side, because node_b rises faster than node_a with the core current.
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference unit, 1 uA
xinput_a unit_gate node_a tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt keeps the tail above 0.18 V with Vbe at 0.62 V; 64 um2, since the offset reaches the threshold ten times over
xinput_b mirror node_b tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_b mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for offset, standard Vt to sit near unit_gate
xload_a unit_gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The loop also holds with no current, where node_a and node_b both sit at vss. While the core carries less
* than a quarter of its current, the sense copy loses to the iref sink and the injector lifts node_a.
xstart_sense running unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight units, 200 nA against the sink's 48 nA
xstart_sink1 sink1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_sink2 running iref sink1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_inject node_a running vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA at most while running is low

* pin inverters
xinverter0_p thr0_b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter0_n thr0_b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter1_p thr1_b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter1_n thr1_b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter2_p thr2_b thr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter2_n thr2_b thr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter3_p thr3_b thr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter3_n thr3_b thr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC units
* Every weight is a count of one unit device, 25 nA on 32 um2, drawn as a common-centroid array with the
* core mirror. A bit that is off steers its units into baseline, so each unit keeps its drain voltage and the
* discriminator's follower always sinks sixteen units.

* offset unit, always into ref
* It is 15 % longer than a unit, 1.2 mV less, because the comparator fires about that far above ref on a
* pulse that only just crosses it, which put code 0 at 111 to 121 % of its nominal charge.
xunit_offset ref unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=18.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0, one unit
xunit0a bit0 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect0 ref thr0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nmos, since ref sits at 0.3 to 0.65 V
xdump0 baseline thr0_b bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, two units
xunit1a bit1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1b bit1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect1 ref thr1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump1 baseline thr1_b bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, four units
xunit2a bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2b bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2c bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2d bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect2 ref thr2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump2 baseline thr2_b bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, eight units
xunit3a bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3b bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3c bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3d bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3e bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3f bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3g bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3h bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect3 ref thr3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump3 baseline thr3_b bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load and kickback capacitor
xload ref baseline vss sky130_fd_pr__res_high_po w=0.35 l=369.5 $ 369 kohm, 9.08 mV a unit at tt; R1's width, so the ratio holds
xkickback ref baseline sky130_fd_pr__cap_mim_m3_1 w=22.37 l=22.37 $ 1 pF, 0.37 us with the load

cwire_unit_gate unit_gate vdd 30f
cwire_ref ref vss 10f
cwire_baseline baseline vss 10f
.ends threshold
