* wire_loads_net, extracted by Magic
* totals: vgp 8.9 fF, 5 fF more than the top carries on it
.subckt wire_loads_net inp inn vgp vgn outp outn vss
X0 inp vgp vss sky130_fd_pr__res_high_po_1p41 l=7.47
X1 inn vgn vss sky130_fd_pr__res_high_po_1p41 l=7.47
X2 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 vgp vss 7e-15
Cw1 vgn vss 2e-15
Cw2 vgp outn 1.5e-15
Cw3 vgn outp 1.5e-15
Cw4 outp vss 3e-15
Cw5 outn vss 3e-15
Cw6 inp vgp 4e-16
.ends wire_loads_net
