* wire_loads_amp, extracted by Magic, with one capacitor cut short
.subckt wire_loads_amp vgp vgn outp outn sensep sensen vcmc vdd vss
X0 v1n vgp tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 v1p vgn tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 outp vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X3 outn vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 sensep bp sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X5 sensen bn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 vgp vss 5e-15
Cw1 vgn vss 5e-15
Cw2 vgp v1n 1e-15
Cw3 vgn v1p 1e-15
Cw4 outp vdd
Cw5 outn vdd 4e-15
Cw6 outp sensep 8e-16
Cw7 outn sensen 8e-16
Cw8 sensep vss 1.2e-15
Cw9 sensen vss 1.2e-15
Cw10 vcmc vdd 2e-15
Cw11 vcmc outp 5e-16
Cw12 vcmc outn 5e-16
.ends wire_loads_amp
