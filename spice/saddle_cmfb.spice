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
xm9 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit, 10 uA for the load sources

* compare with vocm
* Low-threshold pair and load keep the tail above its vdsat at ss, 1.62 V, -40 C with vocm at 0.85 V.
xm3 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ wide for gm
xm4 vcmc vocm tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ matched to xm3

* loads
* Current sources carry three quarters of each side, so the diodes see 5 uA
* and the gain is about four times a plain diode's. Their mismatch moves the
* diode current by a few percent, where the cross-coupled loads that they
* replace cancelled two currents of 11 and 9 uA in devices of 1 um2.
xm10 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA reference for xm11 and xm12
xm11 mirror pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 15 uA, 15 um2 for matching
xm12 vcmc pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to xm11
* At balance vcmc is near the gate voltage of the output stage's 20 uA, 4 um PMOS unit.
xm5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the pair drains
xm6 vcmc vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA at the current density and length of the output stage's PMOS, so vcmc needs no offset at sense
.ends
