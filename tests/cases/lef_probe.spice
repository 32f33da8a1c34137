* LEF case: two inverters in a row, bw in and outp out
.subckt lef_probe bw outp vdd vss
xfirst mid bw vdd vss lef_probe_inverter
xsecond outp mid vdd vss lef_probe_inverter
.ends lef_probe
