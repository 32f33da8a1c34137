* saddle-sense Rauch network
.subckt saddle_rauch inp inn vgp vgn outp outn bw vdd vss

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

* input resistors, two 2 kOhm segments a side
* 4 kOhm lets C_IN stay small, which keeps R_1's noise gain low near the band edge.
* Each segment carries its own heads, about 280 Ohm, so the bodies are shorter
* than half of one 4 kOhm body.
xr1pa inp r1p vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xr1pb r1p vgp vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xr1na inn r1n vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xr1nb r1n vgn vss sky130_fd_pr__res_high_po w=1.41 l=7.47

* feedback capacitors, 1.7 pF a side in two plates for Q = 0.71
* The top plate (first node) is on the summing side, so the bottom plate's
* substrate capacitance loads the output, which the OTA drives. 30 um is
* the widest plate that the device generator draws. The drawn network adds
* about 0.12 pF across each side's plates (the wiring over them and the
* narrow switch's off capacitance), so the plates are cut by 7 %.
xcfp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=12.98
xcfp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=12.98
xcfn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=12.98
xcfn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=12.98

* input capacitor, 0.42 pF across the inputs (0.84 pF a side differentially)
* The mirror supplies the common-mode capacitance, so one differential plate is enough.
* The narrow mode's off input gates add about 0.12 pF a side, so the plate is
* cut from 0.63 pF to keep the wide input capacitance, and with it Q and R_1's noise.
* It is cut by 15 % again for the drawn network's wiring and the input
* switches' off capacitance.
xcin inp inn sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78

* switch phases
* hold is high in the wide mode and on in the narrow one. The PMOS of every
* transmission gate takes hold as its gate, so hold falls before on rises.
xinvhn hold bw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.7 pF of PMOS switch gates and the second inverter
xinvhp hold bw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twice the NMOS for even edges
xinvon on hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.8 pF of NMOS switch gates, edges of a few ns
xinvop on hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twice the NMOS for even edges

* input common mode for the plates that are out
* R_1 carries no DC current, so this is the summing nodes' common mode too.
* The taps carry no DC current and load each input with 1 MOhm.
xrtip1 inp tip1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm, narrowest poly for the least capacitance
xrtip2 tip1 tip2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrtip3 tip2 tip3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrtip4 tip3 icm vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrtin1 inn tin1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrtip1
xrtin2 tin1 tin2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrtip2
xrtin3 tin2 tin3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrtip3
xrtin4 tin3 icm vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrtip4

* narrow feedback capacitor, p side, 4.8 pF in three plates
* With C_F it makes 3.84 times the wide C_F, which centres the narrow corner.
* The output plate is wired to the output and only the summing plate is
* switched. A transmission gate at the output swings with it and, weak near
* 0.9 V at ss, 1.62 V, -40 C, distorts the narrow mode. While the plate is
* out, 1 MOhm holds it at the input common mode, and it rides on the output
* above 30 kHz, so the output sees it only through the plate's own 0.1 pF.
* The plates are cut by 4 % for the wiring over them.
* The summing side sits near 0.95 V at ss, 1.62 V, -40 C with +5 uA of
* common-mode input and vocm at 0.95 V, where the lvt NMOS is below threshold
* with its body at vss, so a small lvt PMOS beside it carries that case. Keep
* it small, because every micron of it costs about 0.025 deg of narrow phase
* margin at ff, 125 C.
xcnfp1 fap outn sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xcnfp2 fap outn sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xcnfp3 fap outn sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xsgp1 vgp on fap vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=27.84 as=27.84 pd=193.92 ps=193.92 $ with xtgp1; l=0.15, the shortest, halves the channel capacitance that the summing node carries when on, worth 0.9 deg of narrow phase margin at ff, 1.62 V, 125 C over l=0.25; 96 um rather than 120 um for the same margin
xtgp1 vgp hold fap vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ enough for the narrow THD and corner with the nodes at 0.95 V, and each micron more costs phase margin; shortest lvt PMOS
xrhfp1 fap hfp1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrhfp2 hfp1 hfp2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrhfp3 hfp2 hfp3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xrhfp4 hfp3 icm vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm

* narrow feedback capacitor, n side
xcnfn1 fan outp sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xcnfn2 fan outp sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xcnfn3 fan outp sky130_fd_pr__cap_mim_m3_1 w=27.65 l=27.65
xsgn1 vgn on fan vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=27.84 as=27.84 pd=193.92 ps=193.92 $ matched to xsgp1
xtgn1 vgn hold fan vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xtgp1
xrhfn1 fan hfn1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrhfp1
xrhfn2 hfn1 hfn2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrhfp2
xrhfn3 hfn2 hfn3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrhfp3
xrhfn4 hfn3 icm vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matched to xrhfp4

* narrow gate branch across the OTA inputs, 0.5 pF behind 4 kOhm a side
* A plain capacitor here costs the narrow loop phase margin at ff, 1.62 V,
* 125 C, because it loads the outputs through C_F. Behind its resistors the
* branch is resistive above about 40 MHz, so the feedback factor leads by a
* few degrees at crossover and the outputs see a damped load.
xrgpa gap rgp vss sky130_fd_pr__res_high_po w=1.41 l=7.47 $ 2 kOhm, the R_1 segment
xrgpb rgp grp vss sky130_fd_pr__res_high_po w=1.41 l=7.47 $ 2 kOhm
xrgna gan rgn vss sky130_fd_pr__res_high_po w=1.41 l=7.47 $ matched to xrgpa
xrgnb rgn grn vss sky130_fd_pr__res_high_po w=1.41 l=7.47 $ matched to xrgpb
xcng grp grn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xsgp2 vgp on gap vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small against the branch's 4 kOhm
xtgp2 vgp hold gap vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um leaves room for separate drain and source bars
xsgn2 vgn on gan vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xsgp2
xtgn2 vgn hold gan vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xtgp2
xhgp gap hold icm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the plate only; 1.5 um leaves room for separate drain and source bars
xhgn gan hold icm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the plate only; 1.5 um leaves room for separate drain and source bars

* narrow input capacitor across the inputs, 4.6 pF in three plates
* With C_IN and the mirror it makes 3.84 times the wide input capacitance.
* The inputs swing by about 80 mV a side at 1 MHz in this mode, and a switch
* near threshold distorts. The inputs sit at 0.76 to 0.95 V over the common-mode
* crossings, and an lvt NMOS with its body at vss is below threshold at the top
* of that range at ss, 1.62 V, -40 C, so each switch is a transmission gate.
* Its PMOS carries the high common mode and its NMOS the low one. The mirror's
* 2 pF and C_IN hold the inputs at crossover, so this branch's R C does not
* enter the feedback factor.
* The plates are cut by 3 % for the wiring over them.
xcni1 iap ian sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xcni2 iap ian sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xcni3 iap ian sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xsip1 inp on iap vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.25 nf=8 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ with xtip1, 57 to 174 Ohm from 0.76 to 1.0 V at ss, 1.62 V, -40 C and 97 fF of junction while off
xtip1 inp hold iap vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ as wide as xsip1, so the pair stays under 100 fF of junction an input; shortest lvt PMOS
xsin1 inn on ian vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.25 nf=8 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ matched to xsip1
xtin1 inn hold ian vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ matched to xtip1
xhip iap hold icm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate only
xhin ian hold icm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate only
.ends saddle_rauch
