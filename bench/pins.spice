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

* sampling capacitor of the ADC on held, 2 pF
xheld_load held vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
