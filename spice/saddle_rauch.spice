* saddle-sense Rauch network
.subckt saddle_rauch inp inn vgp vgn outp outn vss

* feedback resistor, p side, four 2.5 kOhm segments
xrfp1 inp rfp1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfp4 rfp3 outn vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* feedback resistor, n side
xrfn1 inn rfn1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrfn4 rfn3 outp vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* input resistors
* 4 kOhm lets C_IN stay small, which keeps R_1's noise gain low near the band edge
xr1p inp vgp vss sky130_fd_pr__res_high_po w=1.41 l=16.16
xr1n inn vgn vss sky130_fd_pr__res_high_po w=1.41 l=16.16

* feedback capacitors, 1.7 pF a side in two plates for Q = 0.71
xcfp1 outn vgp sky130_fd_pr__cap_mim_m3_1 w=30.35 l=13.83
xcfp2 outn vgp sky130_fd_pr__cap_mim_m3_1 w=30.35 l=13.83
xcfn1 outp vgn sky130_fd_pr__cap_mim_m3_1 w=30.35 l=13.83
xcfn2 outp vgn sky130_fd_pr__cap_mim_m3_1 w=30.35 l=13.83

* input capacitor, 0.63 pF across the inputs (1.27 pF a side differentially)
* The mirror supplies the common-mode capacitance, so one differential plate is enough.
xcin inp inn sky130_fd_pr__cap_mim_m3_1 w=17.65 l=17.65

* estimated wire loads of the long feedback routes
cwop outp vss 20f
cwon outn vss 20f
cwgp vgp vss 10f
cwgn vgn vss 10f
.ends saddle_rauch
