* wire_loads_top, extracted by Magic, with no route on vcmc
* The amplifier's vcmc stays an inner net of its instance.
.subckt wire_loads_top inp inn outp outn vdd vss
X0 inp vgp vss sky130_fd_pr__res_high_po_1p41 l=7.47
X1 inn vgn vss sky130_fd_pr__res_high_po_1p41 l=7.47
X2 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 xamp_v1n vgp xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X5 xamp_v1p vgn xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 outp xamp_vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X7 outn xamp_vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X8 outp xamp_bp sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X9 outn xamp_bn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 vgp vss 1.02e-14
Cw1 vgn vss 1e-14
Cw2 vgp outn 1.5e-15
Cw3 vgn outp 1.5e-15
Cw4 outp vss 1.12e-14
Cw5 outn vss 1.07e-14
Cw6 inp vgp 4e-16
Cw7 vgp xamp_v1n 1e-15
Cw8 vgn xamp_v1p 1e-15
Cw9 outp vdd 4e-15
Cw10 outn vdd 4e-15
Cw11 xamp_vcmc vdd 2e-15
Cw12 xamp_vcmc outp 5e-16
Cw13 xamp_vcmc outn 5e-16
Cw14 vgp vgn 6e-16
Cw15 outp outn 4e-16
.ends wire_loads_top
