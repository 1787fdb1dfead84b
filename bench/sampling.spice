hunshape sampling: ten reads of a 40,000 electron hit, each sampled from held by the ADC's 2 pF and then released, five with the capacitor precharged to vss and five to vdd

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/hunshape.spice

.param rng=0
.param code=0
.param cdet=3p
.param electron=1.602176634e-19
.param tpeak={rng > 0.5 ? 0.5u : 2u}
.param vcharge={40000*electron/cdet}

* read timing
* Each read starts with release high, as from power-up, takes its charge five peaking times after release falls
* and its sample five after the charge, so that a sample that moves the hold node does not set the next one's
* level. The precharge ends 50 ns before the sample's switch closes, and release rises 4 us after the longest
* sample opens.
.param width=2u
.param gap=4u
.param edge=10n
.param precharge=100n
.param lead=50n
.param longest=2u
.param period={width + 10*tpeak + longest + gap}
.param charge={width + 5*tpeak}
.param close={charge + 5*tpeak}
.param tstop={10*period}
.csparam tstop={tstop}
.csparam tmax={min(tpeak/50, 20n)}

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i={1u*(temper+273.15)/300.15}

* range pin through 1 kohm
vrange range_source 0 {rng*vdd}
rrange range_source rng 1k

* sensor with leakage, 40,000 electrons in each read
vcharge qstep 0 pwl(0 0
+ {charge} 0 {charge+20n} {vcharge}
+ {charge+period} {vcharge} {charge+period+20n} {2*vcharge}
+ {charge+2*period} {2*vcharge} {charge+2*period+20n} {3*vcharge}
+ {charge+3*period} {3*vcharge} {charge+3*period+20n} {4*vcharge}
+ {charge+4*period} {4*vcharge} {charge+4*period+20n} {5*vcharge}
+ {charge+5*period} {5*vcharge} {charge+5*period+20n} {6*vcharge}
+ {charge+6*period} {6*vcharge} {charge+6*period+20n} {7*vcharge}
+ {charge+7*period} {7*vcharge} {charge+7*period+20n} {8*vcharge}
+ {charge+8*period} {8*vcharge} {charge+8*period+20n} {9*vcharge}
+ {charge+9*period} {9*vcharge} {charge+9*period+20n} {10*vcharge})
rcharge qstep plate 50
csensor plate in {cdet}
ileak 0 in 100p

xdut in out rng thr0 thr1 thr2 thr3 release hit held iref vdd vss hunshape
vss vss 0 0

* release from the microcontroller through 1 kohm, 10 ns edges, high for the first 2 us of each read
vrelease release_source 0 pulse({vdd} 0 {width} {edge} {edge} {period - width - 2*edge} {period})
rrelease release_source release 1k

* threshold code on its pins through 1 kohm each
vthr0 thr0_source 0 {vdd*(code - 2*floor(code/2))}
rthr0 thr0_source thr0 1k
vthr1 thr1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rthr1 thr1_source thr1 1k
vthr2 thr2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rthr2 thr2_source thr2 1k
vthr3 thr3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rthr3 thr3_source thr3 1k

* the microcontroller's input and routing on hit, 0.5 pF
xhit_load hit vss sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73

* routing from held to the ADC, 0.15 pF
xheld_wire held vss sky130_fd_pr__cap_mim_m3_1 w=8.63 l=8.63

* the ADC, 2 pF behind a 1 kohm switch, 100, 250, 500, 1000 and 2000 ns samples
.model adc_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
vsample sample 0 pwl(0 0
+ {close} 0 {close+edge} 1 {close+100n} 1 {close+100n+edge} 0
+ {close+period} 0 {close+period+edge} 1 {close+period+250n} 1 {close+period+250n+edge} 0
+ {close+2*period} 0 {close+2*period+edge} 1 {close+2*period+500n} 1 {close+2*period+500n+edge} 0
+ {close+3*period} 0 {close+3*period+edge} 1 {close+3*period+1u} 1 {close+3*period+1u+edge} 0
+ {close+4*period} 0 {close+4*period+edge} 1 {close+4*period+2u} 1 {close+4*period+2u+edge} 0
+ {close+5*period} 0 {close+5*period+edge} 1 {close+5*period+100n} 1 {close+5*period+100n+edge} 0
+ {close+6*period} 0 {close+6*period+edge} 1 {close+6*period+250n} 1 {close+6*period+250n+edge} 0
+ {close+7*period} 0 {close+7*period+edge} 1 {close+7*period+500n} 1 {close+7*period+500n+edge} 0
+ {close+8*period} 0 {close+8*period+edge} 1 {close+8*period+1u} 1 {close+8*period+1u+edge} 0
+ {close+9*period} 0 {close+9*period+edge} 1 {close+9*period+2u} 1 {close+9*period+2u+edge} 0)
ssample held adc sample 0 adc_switch
xadc adc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* precharge before each sample, the previous conversion at vss for five reads and at vdd for five
vprecharge precharge 0 pulse(0 1 {close - lead - precharge - 2*edge} {edge} {edge} {precharge} {period})
vrail rail 0 pwl(0 0 {5*period} 0 {5*period+edge} {vdd})
sprecharge adc rail precharge 0 adc_switch

* out's sampling load of 2 pF
xload out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(held) v(adc) v(vdd) v(xdut.xpeak_hold.hold) v(sample) v(qstep) v(release) v(out)
tran 1n $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata sampling.dat v(held) v(adc) v(vdd) v(xdut.xpeak_hold.hold) v(sample) v(qstep) v(release) v(out)
echo "stop = $&tstop" > sampling_stop.txt
.endc
.end
