.subckt inner a b vss
xdivider a b vss sky130_fd_pr__res_high_po w=0.35 l=100
xswitch a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
