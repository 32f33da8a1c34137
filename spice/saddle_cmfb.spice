* saddle CMFB
.subckt saddle_cmfb outp outn vocm vcmc ibias vdd vss

* sense the output common mode
xr1 outp sense vss sky130_fd_pr__res_high_po w=1.41 l=216 $ 50 kOhm, over 40 kOhm at res low
xr2 outn sense vss sky130_fd_pr__res_high_po w=1.41 l=216 $ matched to xr1
* Top plates on sense, so the bottom plates' substrate capacitance sits on the driven outputs.
xc1 sense outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, zero cancels the sense pole
xc2 sense outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matched to xc1

* mirror the tail current
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin near 0.75 V at 10 uA
xm2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ 4 units, 40 uA tail

* compare with vocm
* Low-threshold pair and load keep the tail above its vdsat at ss, 1.62 V, -40 C with vocm at 0.85 V.
xm3 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ wide for gm, gain about 2 over the diode
xm4 vcmc vocm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ matched to xm3
* Diode loads keep the output pole far above the common-mode crossover.
* At balance vcmc is the gate of a 20 uA, 4 um PMOS unit that the output stage copies.
xm5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ balances the pair drains
xm6 vcmc vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ with xm8, the 4 um unit of the output PMOS devices
* Cross-coupled devices cancel most of the diode conductance, so the common-mode loop
* crosses over above the phase dip that it has near 10 MHz in the narrow mode.
xm7 mirror vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.82 of the diode
xm8 vcmc mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.82 of the diode
.ends
