* LEF case: inverter, 0.9 um2 of gate on its input
.subckt lef_probe_inverter y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lef_probe_inverter
