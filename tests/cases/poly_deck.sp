poly noise case: two levels of cells around three poly resistors

.include /opt/pdk/sky130A/libs.tech/combined/models_resistors.spice
.include poly_cells.spice

.subckt top a b vss
xinner a mid vss inner m=4
xload mid b vss sky130_fd_pr__res_high_po_0p35
+ l=10 mult=1
rplain b vss 1k
.ends top

xdut in out vss top
xbias in vss vss sky130_fd_pr__res_high_po w=0.35 l=5 $ a resistor of the deck itself
.end
