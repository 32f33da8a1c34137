* saddle-sense OTA
.subckt saddle_ota vgp vgn outp outn sensep sensen vcmc ibias vdd vss

* bias reference, 20 uA in
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ two 10 uA units

* stage 1 tail, 320 uA
xmt1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=32 ad=74.2 as=74.2 pd=531 ps=531 $ 32 units, vdsat under 0.12 V

* stage 1 input pair, two instances a side for a common centroid
* Each side is 100 um x 1.25 um (125 um2), so the pair has about 0.7 mV of offset sigma.
xm1a1 v1n vgp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.25 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ half of side a
xm1a2 v1n vgp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.25 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ half of side a
xm1b1 v1p vgn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.25 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ half of side b
xm1b2 v1p vgn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.25 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ half of side b

* stage 1 loads with their own common-mode control
xmp1p v1p v1cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=165 ps=165 $ small gate for a fast common-mode loop
xmp1n v1n v1cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=165 ps=165 $ small gate for a fast common-mode loop
xr1p v1p v1cm vss sky130_fd_pr__res_high_po w=1.41 l=345 $ 80 kOhm, above the devices' own output resistance
xr1n v1n v1cm vss sky130_fd_pr__res_high_po w=1.41 l=345 $ 80 kOhm, above the devices' own output resistance

* stage 2, PMOS at low frequency, NMOS joins through the doublet
xmp2p v2p v1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ about 120 uA mirrored from stage 1
xmp2n v2n v1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ about 120 uA mirrored from stage 1
xmn2p v2p g2p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ diode in common mode through rz
xmn2n v2n g2n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ diode in common mode through rz
xczp v1p g2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF doublet capacitor
xczn v1n g2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF doublet capacitor
xrzp g2p v2cm vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kOhm, doublet pole near 700 MHz
xrzn g2n v2cm vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kOhm, doublet pole near 700 MHz
* Stage 2 sees 13 kOhm in band and 1 kOhm above 30 MHz. The lag gives the
* loop its extra in-band gain and leaves crossover as it was.
xr2p v2p m2p vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1 kOhm keeps the stage 2 pole above 400 MHz
xr2n v2n m2n vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1 kOhm keeps the stage 2 pole above 400 MHz
xr2bp m2p v2cm vss sky130_fd_pr__res_high_po w=1.41 l=50.9 $ 12 kOhm, in-band gain
xr2bn m2n v2cm vss sky130_fd_pr__res_high_po w=1.41 l=50.9 $ 12 kOhm, in-band gain
* A MIM is at most 30 um a side, so each lag capacitor is four equal units.
xc2xp1 m2p v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xp2 m2p v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xp3 m2p v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xp4 m2p v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xn1 m2n v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xn2 m2n v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xn3 m2n v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz
xc2xn4 m2n v2cm sky130_fd_pr__cap_mim_m3_1 w=25.65 l=25.65 $ quarter of 5.3 pF, lag pole near 2.5 MHz

* stage 3, class AB
* The NMOS mirrors stage 2 at 2.5 times, so it sets the quiescent current.
xmn3p outp v2p vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 300 uA, 2.5 times xmn2
xmn3n outn v2n vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 300 uA, 2.5 times xmn2
xmp3p outp g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ 250 uA, 12.5 CMFB units
xmp3n outn g3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103 $ 250 uA, 12.5 CMFB units
xcabp v2p g3p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF drives the PMOS above about 5 MHz
xcabn v2n g3n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF drives the PMOS above about 5 MHz
* The gate follows vcmc only below about 1.3 MHz, so the common-mode loop
* sees the direct devices alone over its crossover rather than a gain step
* near 5 MHz. The resistors carry no DC current, so the narrowest poly is used.
xrabp g3p vcmc vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm carries the CMFB level to the gate
xrabn g3n vcmc vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm carries the CMFB level to the gate
xmcmp outp vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 100 uA, fast common-mode path
xmcmn outn vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 100 uA, fast common-mode path

* minimum output load
* With the ADC's 2 pF gone in its hold phase, the LFB loop would peak near 1 GHz.
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* LFB stage, high-Gm transconductor from the outputs back to stage 1
* The channel ties sensep and sensen to the outputs outside the cell, so a
* bench can open the LFB loop around the drawn OTA.

* input coupling, corner near 500 MHz keeps the pair linear in band
xcbp sensep bp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xcbn sensen bn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xrbp bp vbl vss sky130_fd_pr__res_high_po w=2.85 l=4.5 $ 650 Ohm, low noise at the LFB gate
xrbn bn vbl vss sky130_fd_pr__res_high_po w=2.85 l=4.5 $ 650 Ohm, low noise at the LFB gate

* gate bias at 0.55 vdd
xrbl1 vdd vbl vss sky130_fd_pr__res_high_po w=1.41 l=190 $ 45 kOhm
xrbl2 vbl vss vss sky130_fd_pr__res_high_po w=1.41 l=237 $ 55 kOhm
* The pair's gates see vbl in common mode only, through R_b. Left at the
* divider's 25 kOhm, their common mode followed the pair near 15 MHz and put
* a notch into the common-mode loop. Differentially vbl carries nothing.
xcbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, holds vbl below 13 kOhm above 25 MHz

* degenerated pair with split tails
* Full steering puts 0.06 V across the degeneration resistor (300 uA x 200 Ohm).
xmlp fp bp lsp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ high gm at 300 uA
xmln fn bn lsn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ high gm at 300 uA
* Magic takes 0.08 um of each end into the contact, so its body rule (P+ poly.1a)
* refuses a length of 0.5 um, and the resistor is drawn 0.51 um long.
xrdeg lsp lsn vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ 200 Ohm degeneration
xmltp lsp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=30 ad=69.6 as=69.6 pd=497 ps=497 $ 30 units, 300 uA
xmltn lsn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=30 ad=69.6 as=69.6 pd=497 ps=497 $ 30 units, 300 uA

* loads with common-mode control through R_FF
xmlop fp fcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123 ps=123 $ 300 uA
xmlon fn fcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123 ps=123 $ 300 uA
xrffp fp fcm vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1 kOhm keeps the in-band gain low
xrffn fn fcm vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1 kOhm keeps the in-band gain low

* output coupling into stage 1, corner near 30 MHz
* four equal units a side, as for the lag capacitors
xcffp1 fp v1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffp2 fp v1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffp3 fp v1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffp4 fp v1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffn1 fn v1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffn2 fn v1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffn3 fn v1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
xcffn4 fn v1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF
.ends saddle_ota
