* saddle bias
.subckt saddle_bias ibota ibcmfb vdd vss

* NMOS pair, 1:4
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, l=2 for low lambda
xm2a pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, matched to xm1
xm2b pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, matched to xm1
xm2c pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, matched to xm1
xm2d pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, matched to xm1

* set gm with the poly resistor
xr1 nres vss vss sky130_fd_pr__res_high_po w=1.41 l=36 $ 8.5 kOhm gives 10 uA a branch at tt

* mirror the loop current
xm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ w=10 keeps vdsat near 0.2 V
xm4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xm3

* source 20 uA and 10 uA
xm5a ibota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, first of two
xm5b ibota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, second of two
xm6 ibcmfb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* start the loop
* The keeper is a static pull-up, so start stays high at any ramp rate until nbias
* rises. It draws about 0.6 uA once running, while xm9 sees a gate near 0 V.
xm7 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper, under 1 uA
xm8 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides keeper once nbias is up
xm9 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down from the zero state
.ends
