Design notes
============

These notes keep each design failure met while the channel was brought up on
transistors at the typical corner, with its cause and its fix. Figures are
from ``signoff sim`` runs of the named bench on the schematic netlists, unless
a note says otherwise.

How the loop works
------------------

The OTA has three gain stages. Stage 1 is the nfet_01v8_lvt pair with PMOS
loads whose gates sit at the midpoint of two 80 kOhm resistors, so the loads
are diodes in common mode. Stage 2 is a PMOS common-source stage whose NMOS
load joins the signal through the doublet capacitor C_Z above about 700 MHz.
Its load resistors are 1 kOhm in series with 12 kOhm, and the 12 kOhm is
bypassed by 5.3 pF, so the stage has 13 kOhm of load in band and 1 kOhm above
about 30 MHz. Stage 3 is an NMOS mirror of stage 2 with an AC-coupled PMOS
(quasi-floating gate), so the mirror sets the quiescent current and the PMOS
pushes above 6 MHz.

The LFB stage senses the outputs through 0.4 pF and 650 Ohm (a 500 MHz
corner), and its degenerated pair drives 1 kOhm loads that couple into the
stage-1 outputs through 5 pF. Above about 30 MHz the stage-1 outputs are held
to about 1 kOhm through C_FF, so near crossover the OTA behaves as a flat gain
into the class-AB transconductance and the output capacitance. In band the
stage-1 output and the output node give two poles and the stage-2 lag gives a
third, so the phase of the loop dips below -180 degrees near 5 MHz before the
lag zero and the LFB coupling bring it back. This is the conditionally stable
loop, with 35 to 45 dB of loop gain at the dip and 56 to 78 degrees of phase
margin at a 80 to 140 MHz crossover over the three corners. With the 2 pF load
the dip reaches -181.6 degrees at tt and -180.2 degrees at ss_cold, and it
stops at -179.9 degrees at ff_hot. Without the ADC load it stops between -172
and -176 degrees.

The LFB loop itself stays near or below unity gain (its ``local`` bench peaks
between -5 and +0.4 dB over the corners), so it cannot oscillate on its own.
Where it never reaches unity, the ``local`` bench prints 180 degrees as its
margin.

Failures and fixes
------------------

Output common mode at 0.72 V in the first cut
   Stage 2 carried about 180 uA instead of 100 uA, because its short-channel
   PMOS mirrored the long-channel stage-1 load with more current than the
   width ratio gave. The stage-3 NMOS, a mirror of stage 2, then sank more
   than the CMFB could source. Stage 2 was narrowed and the stage-3 ratio cut
   to 2.5.

Loop gain of 46 dB and 10.9 dB at 10 MHz
   Stage 1 had 1.1 mS and stage 2 a gain of 0.4, because the PMOS stage-1
   loads ran at 0.34 V of overdrive and the stage-2 PMOS copied it. The
   stage-1 current went to 320 uA and the loads were widened. The stage-2 lag
   network later added about 20 dB in band.

Gain margin of 3.9 dB without the ADC load
   With the 2 pF ADC load gone in its hold phase, the LFB loop peaked near
   1 GHz and the main loop came back to -4.6 dB there. Each output now carries
   1 pF of MIM capacitance of its own, and ``gm_hi_db`` reads 10.8 dB or more
   without the ADC load at every corner.

Common-mode error of 40 mV
   The CMFB was first a diode-loaded pair with a gain near one, so the common
   mode moved by tens of millivolts with the stage-3 current ratio. Cross-
   coupled devices at 0.6 of the diode width raised the gain by about 2.5, and
   the unit widths were matched to the output devices. The error is under
   10 mV at the three corners.

Why the CMFB is wideband and low-gain
   A high-gain CMFB acting only through the 25 kOhm and 1 pF gate network of
   the output PMOS would put two poles below 10 MHz in the common-mode loop,
   together with the output node, which the feedback network loads to about
   7 kOhm. The CMFB output therefore is the gate of a diode-connected PMOS
   unit, copied directly by a 100 uA device at each output and, through the
   gate network, by the main output PMOS. The common-mode loop crosses at 12
   to 43 MHz with 61 degrees or more.

Output noise of 180 uVrms
   R_1's noise rises near the band edge through the (1 + s R_F C_IN) shaping,
   the LFB gate resistors added 67 uVrms, and the input pair at W/L = 40 added
   89 uVrms. R_1 went to 4 kOhm with C_IN at 0.63 pF across the inputs, the
   LFB gate resistors to 650 Ohm with 0.4 pF coupling, and the input pair to
   W/L = 80 at the same area. The ``noise`` bench reads 124 uVrms.

Common-mode ringing after an overload
   After the 250 uA overload the output common mode rang near 4 MHz for about
   1 us, and ``recovery`` read 756 ns at ss_cold. The stage-1 loads sensed
   their common mode through 120 kOhm into 2.6 pF of gate, which behaves as an
   inductance and resonated with the 10 pF that C_FF puts on the stage-1
   outputs in common mode. The loads were cut to 80 um by 1 um and the sense
   resistors to 80 kOhm, and the worst settling is 344 ns.

No phase dip below -180 degrees
   With a wideband stage 2 the in-band phase only reached -148 degrees. Longer
   output devices were tried for a lower output pole, but the feedback network
   holds the output resistance near 7 kOhm, so the dip moved by one degree and
   the phase margin fell by 10 degrees. The stage-2 lag network (above) gave
   the dip instead, at a cost of about 8 degrees of phase margin.

-3 dB frequency of 10.3 MHz with the first network
   The finite loop gain and the input-pair capacitance moved the corner above
   the ideal 9.7 MHz. The capacitors were scaled until the ``ac`` bench read
   9.57 MHz at tt, 7.63 MHz at ss_cold and 12.11 MHz at ff_hot.

Bias current low on the first pass
   The beta multiplier runs in moderate inversion, so the square-law estimate
   of the resistor gave 7.9 uA instead of 10 uA. The resistor length was set
   in simulation (36 um).

Bias without a working start-up
   With the start-up device removed, the 10 us ramp left the loop at 8 pA and
   the 10 ms ramp started only from leakage, 1.3 ms after the ramp ended. The
   start-up gate is held by a static long-channel keeper, not a capacitor, so
   it works at any ramp rate, and it draws 0.6 uA once the bias runs.

Start-up keeper in an invalid model bin
   The bias start-up keeper was a pfet_01v8 of 0.42 um by 20 um. At ss and
   -40 C that size falls in a bin with a negative channel-length modulation
   parameter, which ngspice refuses when it checks models and accepts
   silently when it does not. The keeper is 0.5 um by 20 um, and
   ``tests/test_model_bins.py`` finds the operating point of the whole channel
   at each corner with the model checks on.

CMFB tail out of saturation at ss_cold
   With standard-threshold devices and vocm at 0.85 V, the CMFB tail had 0.10 V
   against 0.145 V of saturation voltage. The pair and loads are low-threshold
   devices.

ADC kickback
   The ``sampling`` bench connects a 2 pF capacitor, reset to 0.9 V, to each
   output for 10 ns of every 20 ns. Each connection pulls vod down by about
   240 mV, and the loop brings it back with one overshoot of about 35 mV. The
   response repeats exactly from period to period, so nothing oscillates, and
   ``sampling_ring`` reads a few microvolts. At the end of each track phase
   vod is still 7 to 22 mV from its unswitched value (15 mV at tt). No limit
   of the specification covers this. A variant with C_FF cut to about 20 fF, whose
   loop has a negative phase margin, read 368 mV of ring on the schematic
   OTA, so the row does catch an oscillation. On the extracted blocks the
   same cut (one 3.16 um unit a side) no longer oscillates and reads
   0.006 mV, so that variant no longer shows the row's reach. A 37 MHz
   wobble added to the drive from 1 us reads 2.024 mV of ring, with the
   bench's steps before and after they were relaxed (Time of the sign-off).

Measurement failures
--------------------

Reversed probes
   A negated return ratio read as about 225 degrees of margin. The phase is now
   anchored to the low-frequency slope of the gain, and a first point more than
   90 degrees away is refused. The first ``local`` deck injected its current on
   the wrong side of the probe and was refused this way.

Peaking read a hair below zero
   The maximum of the transimpedance can land on the 100 kHz point itself, and
   ``peaking_db`` read -1e-5 dB, which a maximum-only limit treats as a
   suspicious negative figure. It reads zero where the maximum is at 100 kHz.

One-output clipping case that clipped neither output
   A purely differential drive moves both outputs symmetrically about vocm, so
   125 uA clipped neither output. The case now sets vocm to 0.95 V and asks for
   a half swing of vdd - 0.95 V, which clips the upper output alone at each
   corner.

Extra figures from ``meas`` and ``print``
   Their output lines were read as figures. The decks send ``meas`` output to
   /dev/null and print only their figures.

vocm fixed in the decks
   The ``ac``, ``loop``, ``startup`` and ``thd`` decks drove vocm from a fixed
   0.9 V source, and ``recovery`` set it back to 0.9 V between its cases, so a
   corner could not move it. These decks now take ``vocm_ref`` (0.9 V) and
   ``icm`` (0) as parameters that a corner's ``params`` override. The
   one-output case of ``recovery`` still sets 0.95 V itself. At tt the five
   benches print the same figures as before to the last digit, and a
   corner's vocm and icm move the output and input common modes as expected.

Gain margin above crossover read 0.5 dB high
   The loop benches turned their two injections into a loop gain with
   Tian's formula. Seen from the probe the channel is a two-port, and Tian's
   formula scales Y21 + Y12, so it counts the coupling that runs both ways
   across the break (gate-drain and wiring capacitance at the OTA inputs,
   about 5 % of the forward transfer near 700 MHz) as loop gain. It even
   gives three resistors around the break a loop gain of -0.5. The benches
   now use Middlebrook's formula on the same injections, which scales
   Y21 - Y12, the part that needs active devices. It reads an independent
   Middlebrook deck to 0.01 dB, and the phase margins move by at most
   0.15 deg. ``test_margins.py`` runs a three-pole loop with 5 fF across the
   break, whose exact margin is 12.04 dB, through the bench's own code and as
   an ngspice deck: it now reads 12.04 dB, and Tian's formula 12.61 dB. On
   the network before it was drawn, with no ADC load, the gain margin above
   crossover went from 12.73 to 12.19 dB at tt, 12.19 to 11.69 dB at ss_cold
   and 14.45 to 13.86 dB at ff_hot in the wide mode, and from 13.34 to
   12.82, 12.46 to 11.97 and 14.83 to 14.28 dB in the narrow mode
   (``signoff sim signoff/saddle_sense.toml loop --corner tt``, then
   ss_cold and ff_hot, the same with ``--at bw=1``). The ``local`` and
   ``cmloop`` benches share the formula.

A recovery ring of microvolts refused as a unit slip
   With the network drawn, the ring after recovery fell to 0.003 to
   0.009 mV, and signoff took a figure that small against a 2 mV limit for
   one printed in the wrong unit, so the recovery row failed in ``make ci``.
   The post script prints the ring in millivolts (``ring * 1e3``), and the
   narrow mode's ring reads 0.000 mV the same way, so the ``recovery``
   bench reads ``ring_mv`` as printed, as the ``sampling`` and ``mode``
   benches already did.

Offset over 500 samples
-----------------------

``make offset500`` runs the ``op`` bench over 500 fixed-seed mismatch samples
at tt. On the current schematic it gives a sigma of 1.08 mV, against 0.92 mV
over the 50 samples of CI (``signoff sim signoff/saddle_sense.toml op
--corner tt``). The binding limit of 1.5 mV holds and the stretch limit of
0.8 mV is missed.

Offset terms
~~~~~~~~~~~~

``make offset-terms`` runs ``bench/offset_terms.sp``, which moves every MOS
device and every res_high_po of the OTA, the CMFB and the network alone by
one sigma of the kit's own mismatch and prints the change of vod at tt. The
kit draws MOS mismatch in threshold only (5.456 mV um for nfet_01v8_lvt,
10.89 mV um for pfet_01v8_lvt), and res_high_po in its body (2.06 % um over
sqrt(w l)) and its head (6.3 % um over sqrt(w)). The root sum of squares is
1.09 mV, which agrees with the 500-sample sigma, so the terms add as
independent linear ones.

=====================  ========================  ===================  ========
Term                   Kit sigma of each device  vod of each device   Group
=====================  ========================  ===================  ========
Input pair (4)         0.69 mV                   0.36 mV              0.73 mV
Stage-1 loads (2)      1.22 mV                   0.55 mV              0.77 mV
R_F (8 segments)       0.56 % body, 5.3 % head   0.054 and 0.050 mV   0.21 mV
All other devices                                                     0.15 mV
Total                                                                 1.09 mV
=====================  ========================  ===================  ========

The loads take the largest term, not the 0.4 mV of the plan's budget. Each
load moves vod by 0.45 mV per millivolt of threshold, against 0.53 mV for
each input device, and the PMOS matching constant is twice the NMOS one.
The R_F term is the mirror's 4.3 uA of DC current through the resistance
mismatch, as budgeted. Of the rest, stage 2 (xmn2, xmp2) gives most.

Resize for the stretch limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One resize and one correction of it were tried. The stage-2 PMOS copies the
source-gate voltage of the stage-1 loads, so the loads can only grow longer
at about the same W/L, or stage 2 and stage 3 carry more current.

================  ================  ================  =================
Devices           Current sizes     Resize            Correction
================  ================  ================  =================
xm1a1 to xm1b2    w=50 l=1.25 nf=5  w=64 l=1.6 nf=8   as the resize
xmp1p, xmp1n      w=80 l=1 nf=8     w=160 l=2 nf=16   w=130 l=1.5 nf=13
xrfp1 to xrfn4    w=1.41 l=9.65     w=2.85 l=20.69    as the resize
================  ================  ================  =================

The input pair grows from 125 to 205 um2 a side at the same W/L of 80, and
each R_F segment stays at 2.5 kOhm.

With the resize, the offset fell to 0.58 mV over 50 samples and the terms to
0.69 mV. The longer loads raised the supply current from 1.87 to 1.97 mA,
and ``recovery`` settled in 500 ns at tt and 794 ns at ss_cold (``signoff
sim signoff/saddle_sense.toml recovery --corner tt,ss_cold``). The
correction shortened the loads to 1.5 um with a width that returns the
supply current to 1.86 mA. Every binding row was then run on the corrected
schematic with ``signoff sim signoff/saddle_sense.toml BENCH --corner
tt,ss_cold,ff_hot`` (BENCH is ``ac``, ``loop``, ``local``, ``cmloop``,
``thd``, ``recovery`` and ``startup``), with ``--corner tt`` for ``op`` and
``noise``, and with ``make offset500`` and ``make offset-terms``. The same
commands on the current sizes give the first column.

===============================  =====================  =====================
Figure                           Current sizes          Correction
===============================  =====================  =====================
Offset sigma, 50 samples         0.92 mV                0.64 mV
Offset sigma, 500 samples        1.08 mV                0.76 mV
Offset terms                     1.09 mV                0.77 mV
Input pair, loads, R_F terms     0.73, 0.77, 0.21 mV    0.57, 0.49, 0.09 mV
f3db at tt, ss_cold, ff_hot      9.57, 7.63, 12.11 MHz  9.64, 7.66, 12.25 MHz
Transimpedance at ss_cold        10.99 kOhm             11.02 kOhm
Transimpedance at ff_hot         9.09 kOhm              9.06 kOhm
Loop gain at 10 MHz, worst       25.3 dB (ss_cold)      24.6 dB (ss_cold)
Crossover at tt                  89 to 133 MHz          76 to 109 MHz
Phase margin, worst              55.7 deg (ff_hot)      47.7 deg (ff_hot)
Gain at the phase dip, worst     33.8 dB (tt)           28.2 dB (ff_hot)
Gain margin above crossover      10.8 dB (ss_cold)      10.6 dB (ss_cold)
Local-loop phase margin          145.4 deg (ss_cold)    143.8 deg (ss_cold)
Common-mode phase margin         61.5 deg (ss_cold)     87.7 deg (ff_hot)
THD, worst                       -102.8 dBc (ss_cold)   -102.5 dBc (ss_cold)
Recovery at tt, ss_cold, ff_hot  194, 344, 194 ns       380, 527, 295 ns
Output noise at tt               124.1 uVrms            130.8 uVrms
Supply current at tt             1.87 mA                1.86 mA
===============================  =====================  =====================

Peaking, start-up and the recovery ring stay at zero, apart from a ring of
0.005 mV at ss_cold with the correction.

The ``loop``, ``noise`` and ``recovery`` runs were repeated with only the
input pair resized, and with only the loads resized. The input pair alone
gives the loss of phase margin (48.6 deg at ff_hot), of gain at the dip (29.6
dB at ff_hot) and the noise (130.5 uVrms). Its larger gate capacitance lowers
the feedback factor above the band, which shows as the lower crossover.
Recovery stays at 344 ns. The loads alone give the slow recovery (523 ns at
ss_cold) and move the loop little (54.8 deg of phase margin and 32.0 dB at the
dip, both at ff_hot). After the overload the output common mode rings near 7
MHz for longer, where it rang near 9 MHz with the current loads, because the
loads' gate area on the 80 kOhm common-mode sense grew from 80 to 195 um2.
This is the ringing of the note "Common-mode ringing after an overload".

Decision
~~~~~~~~

The correction would miss the specification's recovery limit of 500 ns at
ss_cold and would take 8 degrees from the worst phase margin, so the current
sizes stand. The stretch row stays missed at 0.92 mV over 50 samples and
1.08 mV over 500. A further attempt needs a stage-1 common-mode sense that
tolerates the gate of longer loads, and an input pair whose gate the loop
can take at ff_hot.

Passive spread and the -3 dB window
-----------------------------------

The -3 dB frequency follows the product of the network's resistors and
capacitors, so its two ends are set by the kit's passive spread. It is lowest
with res and cap high at 125 C and highest with res and cap low at -40 C. A
network holds the specification's window of 7 to 13 MHz at both ends only if
the ratio of the two ends stays at or below 13/7 = 1.857, wherever it is
centred.

The kit's models give the following spread for the two devices.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term
     - Low
     - Nominal
     - High
   * - res_high_po body sheet resistance at 30 C
     - 277 Ohm/sq
     - 325 Ohm/sq
     - 370 Ohm/sq
   * - res_high_po head resistance, no temperature coefficient
     - 303 Ohm um
     - 346 Ohm um
     - 389 Ohm um
   * - res_high_po body width bias, from the transistor corner
     - +11 nm (ss)
     - 0
     - -11 nm (ff)
   * - cap_mim_m3_1 area capacitance
     - 1.78 fF/um2
     - 2.00 fF/um2
     - 2.23 fF/um2
   * - cap_mim_m3_1 edge term, added to w and to l
     - 0.055 um
     - 0.150 um
     - 0.245 um

The body has tc1 = 0.514e-3/K and tc2 = 1.22e-6/K2 from 30 C, which scale it
by 0.970 at -40 C and by 1.060 at 125 C. The MIM model has no temperature
coefficient. ``python3 doc/passive_spread.py`` applies these terms to the
element sizes in ``saddle_rauch`` and to the mirror's fixed 200 kOhm and 2 pF,
and computes f3db of the network with an ideal amplifier. C_X is the
capacitance at the input node in differential mode (the mirror's 2 pF and
twice the plate across the inputs). The table below is from the network
before the narrow mode, and the transistor figures beside it are from the
``ac`` runs of ``make crossings`` and from the ``ac`` run at tt of
``make ci`` on that network, both on the extracted OTA.

.. list-table::
   :header-rows: 1

   * - Extreme
     - R_F
     - R_1
     - C_F
     - C_X
     - Q
     - f3db, network
     - z_kohm, transistors
     - f3db_mhz, transistors
   * - tt, 27 C
     - 10.00 kOhm
     - 4.00 kOhm
     - 1.706 pF
     - 3.267 pF
     - 0.616
     - 9.13 MHz
     - 9.998 (tt)
     - 9.63 (tt)
   * - ss, high, 125 C
     - 11.92 kOhm
     - 4.78 kOhm
     - 1.921 pF
     - 3.428 pF
     - 0.594
     - 6.70 MHz
     - 11.914 (ss_hot)
     - 7.07 (ss_hot)
   * - ff, high, 125 C
     - 12.11 kOhm
     - 4.85 kOhm
     - 1.921 pF
     - 3.428 pF
     - 0.594
     - 6.60 MHz
     - 12.1 (ff_hot_rc_high)
     - 6.90 (ff_hot_rc_high)
   * - ss, low, -40 C
     - 8.26 kOhm
     - 3.30 kOhm
     - 1.503 pF
     - 3.116 pF
     - 0.643
     - 12.69 MHz
     - 8.256 (ss_cold_rc_low)
     - 13.54 (ss_cold_rc_low)
   * - ff, low, -40 C
     - 8.39 kOhm
     - 3.35 kOhm
     - 1.503 pF
     - 3.116 pF
     - 0.642
     - 12.50 MHz
     - 8.385 (ff_cold)
     - 13.16 (ff_cold)

The calculated R_F agrees with the transimpedance that the ``ac`` bench reads
to within 0.1 %, which checks the resistor terms. The ends of the network
are 6.60 and 12.69 MHz, a ratio of 1.923. The transistors raise f3db by 4.5 %
at the slow end and by 6.7 % at the fast end, so the channel's ends are 6.90
and 13.54 MHz, a ratio of 1.962.

The body sheet resistance with its temperature coefficients spreads by 1.482
between the two extremes, and the MIM area capacitance by 1.253. Their
product is 1.857, which is the window's own ratio, so even a network whose
elements all tracked each other would hold both ends with no margin. The
drawn network departs from this in three ways. The resistor heads have no
temperature coefficient and narrow the spread of R_F to 1.466. The plate
edges widen the spread of C_F to 1.278. The mirror's fixed 2 pF narrows the
spread of C_X to 1.100, but together with the mirror's 200 kOhm it moves Q
from 0.594 at the slow end to 0.643 at the fast end, and f3db rises with Q.

R_F stays at 10 kOhm for the transimpedance, so a centring scales R_1, C_F
and C_IN. The script tries each of the three from 1/4 to 4 times its drawn
value in steps of 2^(1/8), with plates of the drawn aspect ratio (35,937
networks), and takes the worse process at each end.

* With no peaking (Q at most 0.707 at both ends) the least ratio is 1.869,
  and no network holds both ends.
* With Q up to 0.957, where the response peaks by the 1 dB that the peaking
  row allows, the least ratio is 1.821. Eight networks hold both ends with
  an ideal amplifier, the best at 7.03 and 12.93 MHz, a margin of about
  0.5 % at each end. The transistors widened the drawn network's ratio by
  2.0 %. If they widen a reshaped network alike, this margin is lost, and
  the peaking row would sit at its limit at the fast end.

No centring therefore holds both ends. The -3 dB misses at the passive
extremes (ss_cold_rc_low, ff_cold and ff_hot_rc_high) are listed in
``signoff/pending`` with their figures and are not mended.

With the narrow mode in place, the fixed C_IN plate is cut from 0.63 to 0.42
pF, because the off input switches add about 0.4 pF a side, which the script
does not count. The script's wide ends are now 6.44 and 12.51 MHz (a ratio
of 1.944) and ``make crossings`` on this revision reads 6.86 and 13.54 MHz
(1.974). In the narrow mode, with ideal switches and the narrow plates
added, the script gives 1.73 to 3.28 MHz (1.890) and the crossings read
1.762 to 3.277 MHz (1.859), which misses the top of the 1.75 to 3.25 MHz
window at ss_cold_rc_low and ff_cold by less than 1 %. The narrow mode
scales C_F and the input capacitance alike, so the same body and area spread
of 1.857 bounds it, and its misses are listed in the same way.


Layout of the OTA
-----------------

The OTA is drawn by ``layout/saddle_ota.py``, a klayout.db script that you
run with ``make layout``. It writes ``build/layout/saddle_ota.gds`` in about
2 s. The script calls the kit's Magic device generator once for every size in
the tables at its top (``MOS``, ``RES`` and ``CAP``), reads the devices back,
and adds its own gate, drain and source bars, taps, wires and port labels.
Shorts, opens and spacing are left to the sign-off's DRC and LVS.
``signoff/saddle_ota.toml`` signs the cell off alone. The rest of the channel
is taken from its schematics through ``[spice] include``, so the ``loop``
bench runs unchanged with the extracted OTA in place.

.. image:: layout.png

The picture is drawn from the GDS by ``make layout-picture``
(``doc/layout_picture.py``).

The cell is 231.4 um by 162.2 um (37,536 um2). From the top, it holds these
rows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - Large capacitors
     - C_FF and the stage-2 lag capacitors, upside down so that both plates
       face the PMOS row
   * - PMOS row
     - stage-1 loads, stage 2, stage 3, the fast common-mode path and the LFB
       loads, under the n-well tap that carries vdd
   * - Resistors
     - R_1 to R_FF of both halves, the degeneration resistor in the middle,
       and the LFB gate divider at the ends
   * - NMOS signal row
     - the input quad in the middle, stage 2, stage 3 and the LFB pair
   * - NMOS tail row
     - the stage-1 tail, the LFB tails and the bias diode
   * - Small capacitors
     - C_Z, C_AB, the 1 pF output capacitors and the LFB input capacitors

Every p-side device and wire is drawn once and mirrored about the vertical
axis for the n side, so both halves see the same wiring. The input quad is one
row of dummy, a1, b1, b2, a2 and dummy (ABBA), and the dummies have gate,
source and drain on vss. The only wiring that differs between the halves is
in the quad: the b drains (v1p) are joined by a bar between b1 and b2, while
the a drains (v1n) are joined over the quad in fourth metal. The extraction
gives 331 fF on v1p and 334 fF on v1n, and equal figures on every other pair
of nets.

Each MOS carries second-metal bars across its width for the gate, the drain
and, where it is not on a rail, the source. Third metal runs vertically and
fourth metal horizontally, and a via is placed wherever a net's wire crosses
one of its own pins. Sources on a supply reach the tap rail in first metal.
MIM top plates are reached through a fourth-metal tab 1.5 um outside the
bottom plate.

A MIM from the generator is at most 30 um a side, so each lag capacitor and
each C_FF is four equal units in the schematic as in the layout. Long
resistors are series strips of equal length in one generated array, and keep
one instance in the schematic because LVS merges resistors in series.

The quad's neighbours start 47.5 um from the axis, which leaves the quad room
to grow by 60 % in width. If the quad outgrows it, the script stops and says
so. A trial with 8-finger input devices (w = 80 um) and 2 um stage-1 loads
passed DRC and LVS with only the tables and the schematic changed.

Results of ``signoff run signoff/saddle_ota.toml -j 2``, which ends in
SIGNOFF PASS in 17 s:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic and netgen
     - 65 devices and 10 ports match
   * - Extracted wiring
     - 2427 fF
   * - Planted fault ``quad_gate_on_vgn``
     - caught by LVS

Phase margin of the channel's loop with the extracted OTA, against the same
bench on the OTA's schematic (``signoff sim signoff/saddle_ota.toml loop
--corner tt,ss_cold,ff_hot --schematic``), with the 2 pF ADC load and without
it:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Extracted
     - Schematic
     - Limit
   * - tt
     - 62.9 / 72.9 deg
     - 64.6 / 75.2 deg
     - at least 45 deg
   * - ss_cold
     - 67.4 / 76.2 deg
     - 69.3 / 78.5 deg
     - at least 45 deg
   * - ff_hot
     - 54.7 / 67.0 deg
     - 56.1 / 69.2 deg
     - at least 45 deg

The wiring costs 1.4 to 2.3 degrees. The largest extracted terms are 0.23 pF
between each stage-1 output and the LFB output, beside the 5 pF of C_FF
(the edges of its four units and the wires that join them), and 51 fF from
each stage-1 output to vss.

The channel on the extracted OTA
--------------------------------

``signoff/saddle_sense.toml`` gives ``saddle_ota`` its layout, so every bench
of the channel runs the OTA's extracted netlist, while the network, the CMFB
and the bias stay schematics with their estimated wire loads. The OTA's own
estimated wire loads were taken out of ``spice/saddle_ota.spice``, because the
extraction now supplies them and LVS refuses ideal capacitors.

The ``loop`` figures below are from ``make ci`` on the extracted OTA, and from
``signoff sim signoff/saddle_sense.toml loop --corner tt,ss_cold,ff_hot
--schematic`` on the OTA's schematic without wire loads. Each cell gives the
figure with the 2 pF ADC load, then without it.

.. list-table::
   :header-rows: 1
   :widths: 26 12 31 31

   * - Figure
     - Corner
     - Extracted OTA
     - Schematic OTA
   * - Loop gain at 10 MHz
     - tt
     - 27.6 / 29.0 dB
     - 28.6 / 30.0 dB
   * -
     - ss_cold
     - 24.4 / 25.8 dB
     - 25.3 / 26.7 dB
   * -
     - ff_hot
     - 31.0 / 32.6 dB
     - 32.1 / 33.7 dB
   * - Crossover
     - tt
     - 83.7 / 123.1 MHz
     - 89.4 / 133.5 MHz
   * -
     - ss_cold
     - 75.6 / 108.5 MHz
     - 80.8 / 117.4 MHz
   * -
     - ff_hot
     - 85.4 / 128.5 MHz
     - 91.6 / 140.2 MHz
   * - Phase margin
     - tt
     - 62.9 / 72.9 deg
     - 64.6 / 75.2 deg
   * -
     - ss_cold
     - 67.4 / 76.2 deg
     - 69.3 / 78.5 deg
   * -
     - ff_hot
     - 54.7 / 67.0 deg
     - 56.1 / 69.2 deg
   * - Gain at the phase dip
     - tt
     - 32.1 / 40.4 dB
     - 33.9 / 40.9 dB
   * -
     - ss_cold
     - 34.2 / 40.8 dB
     - 36.5 / 41.2 dB
   * -
     - ff_hot
     - 31.5 / 38.5 dB
     - 34.5 / 39.1 dB
   * - Gain margin above crossover
     - tt
     - 16.9 / 11.8 dB
     - 16.9 / 11.3 dB
   * -
     - ss_cold
     - 16.1 / 11.2 dB
     - 16.0 / 10.7 dB
   * -
     - ff_hot
     - 18.9 / 13.5 dB
     - 19.0 / 13.2 dB

With the wiring the crossover falls by about 7 % and the phase margin by 1.4
to 2.3 degrees. The largest extracted terms sit at the stage-1 outputs, as
the layout section gives. The lowest phase
margin is 54.7 degrees at ff_hot, against the limit of 45 degrees, and the
gain at the dip stays above 31 dB at every corner. The gain margin above
crossover rises slightly without the ADC load, where it is thinnest.

Every other binding row holds at the three corners on the extracted OTA in the
same ``make ci`` run. The figures that moved most are the common-mode phase
margin at ss_cold (57.3 degrees, from 61.5), the recovery at ss_cold (365 ns,
from 344 ns) and the offset. The offset sigma over the 50 samples of CI is
1.31 mV, and ``make offset500`` gives 1.16 mV over 500 samples, against 0.92
and 1.08 mV on the schematic. The extracted netlist has one device for every
finger, so each sample draws a different set of thresholds than it does on
the schematic, and the two 50-sample figures are different draws. The
500-sample figure rose by 7 %, about twice its own scatter, and the cause of
that rise was not isolated. Both hold the specification's 1.5 mV, and the
stretch limit of 0.8 mV stays missed.

Planted fault that changed its latch state
   The fault ``cmfb_swapped_sense`` turns the common-mode feedback positive.
   On the schematic it latched both outputs at ground and the transimpedance
   row failed. With the extracted OTA the operating point lands in the other
   latch state, both outputs at 1.69 V, where the differential loop still
   works and the transimpedance reads 9.86 kOhm at tt, inside its row. The
   entry against the transimpedance was a listed miss in
   ``signoff/pending``, and a second entry of the same patch,
   ``cmfb_swapped_sense_startup``, fails the startup row, which waits for the
   output common mode to reach vocm. With the network drawn as well, the
   transimpedance reads 34.8 kOhm at tt under the fault (``make ci``), so the
   first entry is caught again and its pending row is gone.

Layout failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~

Fingers 256 um long in the first devices
   Magic's generator takes ``w`` as the width of one finger, while the
   schematic gives the total width. The script now passes ``w / nf``.

Doubled shapes and a wrong stripe count
   Devices of equal size share one generated cell, and each per-device GDS
   carried it again, so reading them all into one layout doubled its shapes.
   The script now generates each distinct size once.

Two of three LFB input gates without a contact
   At 0.15 um the generator contacts alternate gates at opposite ends, and
   with the bottom contacts off two fingers had none. The gates are now
   joined in poly above the device, and the unused bottom contacts get
   enough first metal for the area rule (m1.6).

Vias of 0.205 um (via2.1a, via2.2)
   Cut arrays centred on a half grid step were rounded edge by edge. Cut
   origins are now snapped to the 5 nm grid, and two wires that cross one
   pin side by side share one via.

Top-plate via 0.4 um from the bottom plate (capm.2b, capm.11)
   The tab's via landed inside the 1.2 um and 1.34 um MIM spacings. The tab
   now reaches 1.5 um past the bottom plate.

Degeneration resistor 0.07 um from the stage-1 resistors (rpm.2, psdm.1)
   Turned sideways between R_1p and R_1n it did not fit. It stands upright
   between them now, 0.97 um from each.

Degeneration resistor refused by Magic (P+ poly.1a)
   Magic counts 0.08 um at each end of a high-resistance poly resistor as
   contact, so a 0.5 um resistor has a 0.34 um body, below its 0.35 um rule.
   The generator's own 0.5 um resistor fails Magic's check, and 0.505 um
   passes. The resistor is 0.51 um long in the schematic and the layout,
   which the kit's model puts 0.6 % above the 0.5 um value.

Phase-margin row held to the schematic only
   With the other blocks listed as cells without a layout, the row read
   "has no layout yet; met on the schematic" and failed. The configuration
   lists the OTA alone and includes the other blocks' schematics.

Wires of the P row and the quad clashing after a resize
   In the resize trial, fixed wire positions fell on moved devices. The
   taps of each row are now placed from the pins, the stage-2 wire from the
   PMOS row runs down a gap between the resistors.

The model of errors and noise
-----------------------------

The model treats the OTA as a differential two-port and solves the channel's
six nodal equations around it. The OTA's admittances are measured in the
channel itself, at its own operating point and with its own loads, so no
block bench has to recreate the bias of the gates and outputs. Two AC runs
inject a differential current, first at the gates and then at the outputs,
on the network's side of zero-volt ammeters at the OTA's pins. With both
injections, I = Y V gives all four admittances at each frequency. One vector
fit, after Gustavsen and Semlyen, finds the common poles of Y11, Y21 and Y22
from 1 kHz to 2 GHz with seven starting pairs, and the poles that no
response needs are dropped before the final residues are found.

At tt the fit leaves 14 poles and reproduces all three admittances to better
than 0.01 % up to 200 MHz (``make budget``). The OTA's DC gain is 75.3 dB at
tt and 71.8 dB at ff_hot, and its lowest poles sit at 1.3 MHz and 2.7 MHz.

The network at its ports
~~~~~~~~~~~~~~~~~~~~~~~~

The network is measured the same way, so that the model never reads one of
its devices by name and runs unchanged once the network is drawn. Zero-volt
ammeters sit at its six pins, and each pair (inputs, OTA inputs, outputs)
is driven from the channel's side in antiphase and then in phase, six AC
runs from 1 kHz to 2 GHz in each mode. Taking the output pair as outn,
outp, each half circuit reads input, OTA input and opposite output, and the
three antiphase runs give its differential admittance matrix by I = Y V,
the three in-phase runs its common-mode one.

Each matrix splits into six branches, minus an off-diagonal term for R_F,
R_1 and C_F and a row sum for what each node sees to ground. Every branch
is fitted from 1 kHz to 500 MHz as g + s c, linear in both, and takes a
series capacitance and resistance where that halves the error. That series
fit is made linear by multiplying through by (1 + s tau) and repeating it
with weights of 1 / abs(1 + s tau), after Levy and Sanathanan and Koerner. The
narrow C_F's series resistance is its switch, 24 Ohm at tt and 154 Ohm at
ss_cold (``make budget``). Capacitance across a pair counts twice in the
differential half and not at all in the common-mode one, which separates
C_IN and C_G from the wiring, and the input taps join the differential
half's input branch as its conductance.

The model then stamps both half circuits into the six nodal equations, and
takes the noise of the whole network as 4 k T Re(Y) of each branch, which
counts R_F, R_1, the taps, the hold resistors and the switches in triode
without naming them. The narrow mode's offset is 1 % above the wide mode's
because its C_F plates bring their 1 MOhm holds onto the OTA inputs, which
the fit reads as 1 uS at each gate.

R_F's mismatch sigma comes from 50 copies of the network with the kit's
mismatch in one deck, each with both inputs at 1 V and both outputs at
ground, so that each input's current is its own R_F's alone. The 100
resistors give a relative sigma of 0.36 % at tt (``make plots``). A first
trial with 100 copies took 23 s, nearly all of it in ngspice's expansion of
the kit's subcircuits, so the bench takes 50.

In ``make budget`` on this revision the model's -3 dB frequency stays
within 0.10 % of the transistors' in the wide mode and 0.003 % in the
narrow mode at the three CI corners, and its noise to 500 MHz lies 1.3 to
1.9 % above the channel's own ``.noise`` in both modes.

The planted fault ``feedback_plate_doubled`` draws the second plate of each
C_F at twice its length. The model reads the larger plate through the
six-port, and its -3 dB frequency falls to 4.59 MHz at ss_cold in the wide
mode and 1.69 MHz in the narrow mode, so both model window rows fail there
(``signoff sim`` of the model bench on a patched copy, ss_cold). The model
still tracks the transistors there to 0.07 %.

Model failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~

Y12 spoiled the common poles
   With Y12 in the fit, Y21 was off by 15 % near 180 MHz and Y22 by 8 %
   in the first bench runs at tt.
   Y12 spans eleven decades over the sweep, and its relative weight pulled
   the common poles away from the other three. Y12 is now left out, and the
   bench prints its ratio to the admittance of C_F, which stays under 0.1 %
   up to 20 MHz. All three fits then agree to better than 0.01 %.

A spare pole next to the jw axis at 1 kHz
   A first fit on a known function left a pole pair at 1 kHz with a damping
   of 5e-5, whose residue was negligible in band but whose DC value was
   not. Poles that add less than 0.1 % to every response are dropped before
   the final residues are fitted.

Every mismatch sample gave the same offset
   The OTA-alone deck set its own seed after the corner's header, and
   ngspice keeps the first seed that it reads, so every sample drew the
   header's seed. Each sample's seed now goes ahead of the header.

One deck for all samples took 6.7 minutes
   Twenty-four copies of the OTA in one deck drew independent mismatch, but
   the operating point of the whole took 400 s in the first bench run at tt. Each sample now runs alone,
   in about 1.3 s.

Offsets read differently by hand
   Runs of the block decks by hand gave other mismatch draws than the same
   decks under signoff, which starts ngspice with its own ``.spiceinit``
   (HSPICE compatibility among other settings). The decks are now only
   judged as signoff runs them.

Branch fits judged against their own size
   The first six-port fit split each node's ground into wiring and a branch
   across the pair, each fitted on its own from 1 kHz to 200 MHz and judged
   against its own size. In the wide mode at tt those branches missed by up
   to 155 %, because the tap midpoint and the held plates form internal
   nodes with a 1 MOhm time constant near 30 to 300 kHz, which two terminals
   cannot follow. Their error was a few parts in a thousand of what the node
   sees in all. Each half circuit is now fitted whole, and each branch is
   judged against the smaller total admittance of its nodes. In ``make ci``
   on this revision the worst differential branch misses by 0.6 to 3.6 % of
   that over the three CI corners in both modes (the output branch, narrow
   mode, ss_cold), and the common-mode half, which the differential output
   never sees, by up to 10.9 %.

An ideal OTA made the transfer solve singular
   Solving the transposed nodal matrix for the transfer from each node to
   the output stopped on a singular matrix with the tests' OTA of 1e12 S,
   and the OTA's gain taken from those transfers lost its digits to
   cancellation at DC. The model again injects each source as currents and
   solves the nodal matrix once for all of them.

Model noise under the transistors
   With the OTA's input noise voltage alone, the model read 117.6 uVrms at
   tt against 126.3 uVrms from the ``noise`` bench. The densities agreed to
   1 % up to 3 MHz and fell short above, by 13 % at 20 MHz. The input noise
   voltage was measured with the gates driven from a stiff source, which
   hides any noise current at the gates. The OTA alone is now also driven
   through three noiseless source impedances, which give the input noise
   current and its complex correlation with the voltage. The current is
   small but almost fully correlated with the voltage, in quadrature with
   it, and the model now reads 126.4 uVrms at tt (``make ci`` on this
   revision).

The narrow mode
---------------

With ``bw`` high the channel switches capacitance in and keeps its
resistors, so the transimpedance is the same and the corner falls by about
four. Two inverters make the phases ``hold`` (high in the wide mode) and
``on`` (high in the narrow mode). Three branches switch in:

.. list-table::
   :header-rows: 1
   :widths: 22 22 28 28

   * - Branch
     - Capacitance
     - Switch
     - Held while out
   * - Narrow C_F, each side
     - 4.6 pF, three plates
     - at the summing node, lvt NMOS 96 um by 0.25 um and lvt PMOS 12 um by
       0.35 um
     - summing plate at icm through 1 MOhm; output plate wired to the output
   * - Narrow C_G
     - about 0.06 pF across the OTA inputs, most of it the drawn wiring
     - at each OTA input, lvt NMOS 10 um and lvt PMOS 1.5 um
     - both plates at icm
   * - Narrow C_IN
     - 4.8 pF across the inputs
     - at each input, lvt NMOS 112 um by 0.25 um and lvt PMOS 112 um by
       0.35 um
     - both plates at icm

With the wide C_F, and with the wide C_IN and the mirror's 2 pF, the narrow
C_F and the whole input capacitance are both 3.84 times the wide ones, so Q
holds and the corner sits near 2.4 MHz at tt, central in the 1.75 to 3.25 MHz
window between ss_cold and ff_hot. ``icm`` is the midpoint of two 1 MOhm taps
from the inputs. R_1 carries no DC current, so icm is the summing nodes'
common mode as well, and no plate is held at vss or from vocm.

In the wide mode the narrow C_F's summing plate rides on the output through
the 4.6 pF, because its 1 MOhm hold has a corner near 30 kHz. The output then
sees only the plates in series with their node's own capacitance, about
0.1 pF, and that node never floats. The off transmission gates load each
input with about 0.13 pF of junction and overlap. The fixed C_IN plate
(0.5 pF across the inputs as built) is set so that the whole wide input
capacitance, and with it the wide corner and R_1's noise gain, stays as it
was before the switches.

Above the band the feedback factor is C_F / (C_F + C_G). In the narrow mode
it rises from about 0.68 to 0.85, and the network loads each output with
about 1 pF instead of 0.54 pF. The switch at the summing node and the C_G
switch were sized for the same R C while C_G was 0.4 pF a side (170 Ohm with
4.8 pF, and 2.1 kOhm with 0.4 pF, scaled from a 10 um switch at 0.85 V at
ss_cold), so above about 200 MHz at ss_cold both branches fade together and
the feedback factor slides back towards its wide value.
C_G trades the narrow phase margin at ff_hot against the gain margin above
crossover at tt and ss_cold. It was trimmed on the ``loop`` bench with
``bw`` high (``signoff sim`` at the three corners on copies of the network
that differ in C_G alone), each figure the least of both loads:

==========================  ==================  ===============================
C_G across the OTA inputs   PM at ff_hot (deg)  Gain margin above crossover (dB)
==========================  ==================  ===============================
none                        48.9                11.9 (tt), 11.9 (ss_cold)
0.1 pF                      48.0                12.6 (tt), 12.4 (ss_cold)
0.2 pF                      47.1                13.3 (tt), 12.5 (ss_cold)
0.3 pF                      46.3                13.9 (tt), 12.4 (ss_cold)
==========================  ==================  ===============================

Above 0.2 pF the gain margin at ss_cold no longer grows, and 0.2 pF (0.4 pF
a side) left the phase margin 2.1 degrees and the gain margin 2.5 dB clear
of their rows on that network. The input switches are sized for the input swing
instead, because the mirror's 2 pF and C_IN short the inputs at crossover
and their branch does not enter the feedback factor.

The trim above was read with Tian's formula on the network before it was
drawn. The transmission gates and the drawn network moved it again, and C_G
is now retrimmed on the extracted network (The network drawn). The loop
figures below are from ``make ci`` on this revision, with the OTA and the
network extracted. Each cell gives the wide figure, then the narrow one,
with the 2 pF ADC load; the gain margin above crossover is the lesser of the
two loads, read by Middlebrook's formula.

=====================================  ===============  ===============  ===============
Figure                                 tt               ss_cold          ff_hot
=====================================  ===============  ===============  ===============
-3 dB frequency (MHz)                  9.68 / 2.41      7.77 / 1.92      12.15 / 2.99
Crossover (MHz)                        76.5 / 92.7      68.9 / 81.9      78.5 / 95.4
Phase margin (deg)                     60.4 / 56.0      65.2 / 58.5      51.8 / 47.8
Gain at the phase dip (dB)             30.3 / 22.5      32.1 / 23.9      29.6 / 19.5
Gain margin above crossover (dB)       12.8 / 12.0      12.3 / 12.4      14.5 / 13.6
=====================================  ===============  ===============  ===============

The narrow mode's phase stays above -153 degrees below crossover (its
deepest, -152.2 degrees, at ff_hot with the 2 pF load), so the narrow loop is
not conditionally stable and its gain at the dip is read at the phase
minimum.

Narrow-mode failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Unless a note names another run, the figures below came from ``signoff
sim`` runs of the named bench at the named corners with ``--at bw=1``, on
variants of the network or on small decks kept in ``build/`` and not
committed.

Transmission gates at the outputs distorted the narrow mode
   With a transmission gate of 40 um NMOS and 120 um PMOS between each
   narrow C_F and its output, as planned, THD was -54.6 dBc at ss_cold and
   the phase margin 45.0 degrees at ff_hot. Near 0.9 V at ss, 1.62 V, -40 C
   both devices of the gate sit near threshold, the NMOS with 0.9 V of body
   bias and the PMOS with 0.7 V, so the gate's resistance changes several
   times over the 0.5 Vpp swing, in series with C_F. A wider gate adds its
   channel capacitance to the output, which costs phase margin at ff_hot.
   Three attempts kept the gate:

   ==========================================================  ============  ==============
   Output switch                                               THD ss_cold   PM ff_hot, 2 pF
   ==========================================================  ============  ==============
   NMOS 40 um, PMOS 120 um, as planned                         -54.6 dBc     45.0 deg
   PMOS 240 um in its own well, tied to the plate              -62.5 dBc     44.3 deg
   both devices tied to the plate (NMOS in an isolated well)   -65.1 dBc     45.8 deg
   none: output plate wired to the output                      -76.3 dBc     47.1 deg
   ==========================================================  ============  ==============

   The narrow C_F is now switched at the summing node only. Its summing
   plate rides on the output while it is out, so the output needs no switch
   in either mode. The last line of the table is the network as built, with
   its 620 um input switches.

The inputs' switches distorted where they are weakest
   With input switches of 310 um, which gave the input branch the same R C
   as the others, THD in the narrow mode was -58.7 dBc at ss_cold with vocm
   at 0.95 V and -57.0 dBc with +5 uA of common-mode input current, both
   crossings. The inputs swing by about 80 mV a side at 1 MHz in the narrow
   mode, because R_1 carries the whole current of the fourfold C_F. At 620 um
   the same runs read -63.4 and -61.7 dBc (``make narrow-review`` on that
   network), and -76.3 dBc at ss_cold (``make ci`` on it). The transmission
   gates that replaced these switches are in The network drawn.

An lvt NMOS at 0.85 V barely conducts at ss_cold
   A 10 um switch of 0.15 um length with both ends at 0.85 V and its body at
   vss measured 3.7 kOhm at ss_cold against 244 Ohm at tt. The body bias of
   0.85 V lifts its threshold to within a few tens of millivolts of the
   gate. Longer devices conduct better there, which is the kit's reverse
   short-channel effect (2.7 kOhm at 0.25 um and 2.3 kOhm at 0.5 um), and
   worse at tt. The switches are 0.25 um long.

Small switches lowered the narrow corner at ss_cold
   In the first network, with transmission gates at the outputs, every
   switch at a quarter of its first size put the narrow corner at 1.73 MHz
   at ss_cold, under the 1.75 MHz limit, because the switch resistance
   damps the input node and C_F at the band edge. At full size it read
   1.88 MHz.

Wide corner and noise moved by the new parts
   The input taps and the off switches raised the wide corner from 9.63 to
   9.68 MHz at tt. Lengthening the fixed C_F plates by 0.5 % put it back,
   but with the 620 um input switches the wide noise read 130.5 uVrms at tt
   against 126.3 uVrms before. The model, from a model bench run at tt with
   each new load taken out in turn, read 130.6 uVrms as built, 125.2 uVrms
   without the input switches' 0.4 pF a side, which raises R_1's noise gain
   above the zero of (1 + s R_F C_IN), and 129.0 uVrms without the
   summing-node switches. The fixed C_F is back at its first size
   and the fixed C_IN plate is cut from 17.65 to 14.5 um a side instead, so
   the whole input capacitance is as before, and the noise reads 128.1
   uVrms.

Off switches read too large at 0 V in the element bench
   Measured with every pin at 0 V, an input switch read 304 fF with other
   conducting devices in the deck and 245 fF alone, under signoff's HSPICE
   compatibility settings, against 197 fF at its working bias of 0.86 V. The
   element bench now drives each device from vocm.

Model noise tests that could not fail
   The noise tests compared densities near 1e-16 V2/Hz with pytest's default
   absolute tolerance of 1e-12, so any value passed. They now compare with
   no absolute tolerance, and a doubled or missing noise source fails them.

The network drawn
-----------------

``layout/saddle_rauch.py`` draws the network from its schematic: it reads
every device, its nets and its sizes from ``spice/saddle_rauch.spice`` and
stops on a device that it has no place for. It was first 159.9 um by
274.9 um (43,957 um2), and is 160.6 um by 277.5 um (44,576 um2) with the
narrow gate branch's resistors (Every loop at every crossing).
``signoff/saddle_rauch.toml`` ends in SIGNOFF PASS. The
block is built up in four bands:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Band
     - Contents
   * - Switch row (bottom)
     - Every MOS on one row, p side from the left and n side mirrored from
       the right, the inverters in the middle. Each transmission gate's PMOS
       sits in a well of its own beside its NMOS. Every run of NMOS has a
       substrate tap below and above it, and every well an n-tap below and
       above it, because the 14 um fingers of the input gates would
       otherwise lie more than 15 um from a tap.
   * - Bus
     - One fourth-metal lane a net, third-metal wires down from the
       resistors and the capacitors and up from the switches. The ports leave
       on the lanes: vss, vdd, inp, inn and bw on the left edge, vgp, vgn,
       outp and outn on the right.
   * - Resistors
     - R_F and R_1 of both sides in one row of 14 strips at 1.89 um pitch,
       in the order dummy, F\ :sub:`p`, F\ :sub:`n`, F\ :sub:`p`,
       F\ :sub:`n`, 1\ :sub:`p`, 1\ :sub:`n`, 1\ :sub:`n`, 1\ :sub:`p`,
       F\ :sub:`n`, F\ :sub:`p`, F\ :sub:`n`, F\ :sub:`p`, dummy, so that
       each side's R_F and R_1 share one centroid. The dummies tie to vss.
       The four 1 MOhm chains of taps and holds stand on either side, each
       250 kOhm segment drawn as four strips of 62.5 um.
   * - Capacitors (top)
     - The C_F plates of both sides on a three-by-three array: each side's
       three narrow plates on a Latin square, each side's two fixed plates
       split between two opposite corners, and C_IN in the centre, so that
       every group of one side shares its centroid with the other side's.
       Every C_F plate has its top plate on the summing side. The three
       narrow C_IN plates and C_G lie in a row above. Wires run only in the
       channels between the plates and down trunks on both sides, with no
       metal under a plate.

The schematic has lost its estimated wire loads (20 fF on each output, 10 fF
on each summing node and on each switched plate), because the network's own
wiring is now in its extracted netlist. The routes between the blocks come
with the assembled top (The whole channel drawn).

The script shares its shapes, via stacks, device calls and pins with the
OTA's, in ``layout/primitives.py``. Moving them there left the OTA's GDS
unchanged, layer by layer. The OTA's vgp, vgn, vcmc and ibias now also leave
on its bottom edge, vgp and vgn on mirror-image wires that add 8.9 and 8.3 fF.

Switches at both common-mode limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.62 V, -40 C with +5 uA of common-mode input current and vocm at
0.95 V together, the network of lvt NMOS switches read -48.5 dBc of narrow
THD and a narrow corner of 1.720 MHz (``signoff sim
crossings/saddle_sense.toml thd ac --corner ss_cold_icm_plus5u_vocm_0v95
--at bw=1``), against -61.7 dBc and 1.885 MHz with either limit alone. The
nodes sit at 0.95 V there, because the mirror's 200 kOhm takes back 4.75 of
the 5 uA. An lvt NMOS with its body at vss then has 0.67 V of gate drive
against a threshold of 0.79 V, so it is below threshold, and both the input
switches (730 Ohm) and the summing-node switches (2.8 kOhm) change with the
signal. Driving either group's gates to 3.3 V alone left the THD at -57 and
-48 dBc, so both groups had to be mended.

Every switch at an input or a summing node is now a transmission gate. An
lvt PMOS of 0.35 um (18 kOhm um at 0.95 V there, against 465 kOhm um for the
NMOS) carries the high common mode, and the NMOS carries the low one. The
attempts, on the schematic network, each read at the combined case and on
the narrow loop at ff, 1.62 V, 125 C (PM) and ss_cold (gain margin above
crossover):

===============================================  ==========  =========  =========  ==========
Switches (NMOS / PMOS width, um)                 THD (dBc)   f3db       PM (deg)   Gain margin
===============================================  ==========  =========  =========  ==========
NMOS only, inputs 620, summing 160               -48.5       1.720 MHz  45.4       12.5 dB
inputs 120 / 120, summing 96 / 96                -88.7       1.898 MHz  44.0       12.6 dB
inputs 120 / 120, summing 48 / 48                -88.3       1.889 MHz  46.0       12.0 dB
inputs gated only, summing NMOS 96               -41.6       1.678 MHz  46.3       12.1 dB
inputs 112 / 112, summing 120 / 12               -86.6       1.838 MHz  45.6       12.3 dB
===============================================  ==========  =========  =========  ==========

Each micron of PMOS at a summing node costs about 0.025 deg of narrow phase
margin at ff, 125 C, mostly its gate, so the summing PMOS stays at 12 um and
the NMOS carries the usual case. The input gates are 112 um each, which
brings each input's junction in the wide mode from 270 fF to 97 fF, under
the plan's 100 fF, and the fixed C_IN plate grows to give that capacitance
back. Both inverters are now 4 um NMOS and 8 um PMOS, for about 0.8 pF of
NMOS gates on ``on`` and 0.7 pF of PMOS gates on ``hold``. An isolated
p-well for the NMOS was not built, because the kit's device generator has no
deep n-well and the extraction has no device for the well's junction. The
two series plates that would take the signal off the input switches were
not simulated, because they need four times that branch's MIM area.

On the drawn network as built the combined case reads -84.3 dBc, 1.855 MHz,
and a change of mode that settles in 0.66 us with a ring of 0.02 mV (``make
narrow-review``).

Drawn-capacitance budget
~~~~~~~~~~~~~~~~~~~~~~~~

The narrow loop has the least room, 2.1 deg of phase margin at ff_hot on the
schematic network. ``make loop-sensitivity`` adds 100 fF at each output or at
each summing node of the drawn network and reruns the narrow loop at ff_hot
with the 2 pF load:

=====================================  ============  =============
Added capacitance                      PM (deg)      Lost (deg)
=====================================  ============  =============
none                                   47.82
100 fF at each output                  47.39         0.43
100 fF at each summing node            47.23         0.59
=====================================  ============  =============

With those slopes the budget gives each output 150 fF and each summing node
100 fF of drawn capacitance to ground, about 1.2 deg together, and leaves the
rest for the crossing at 1.62 V. Capacitance between a node and its own
branch's other node (across C_F or across a switch) is part of that branch,
so it is trimmed out of the plates instead. The extraction gave:

=====================================  ==========  =======================
Node                                   Budget      Extracted to ground
=====================================  ==========  =======================
each output (outp, outn)               150 fF      89.6 and 83.8 fF
each summing node (vgp, vgn)           100 fF      17.0 and 17.1 fF
=====================================  ==========  =======================

The outputs carry the bottom plates of every C_F plate (about 0.03 fF/um2 of
third metal over the substrate) and the summing nodes only the top plates.
Between the nodes of a branch the extraction adds 86 to 88 fF across each
side's fixed C_F, 210 fF across each side's narrow C_F, 222 fF across the
narrow C_IN and 32 to 35 fF across each summing-node switch. Most of it is
fourth metal over the third-metal bottom plate outside the capacitor device
itself (0.09 to 0.11 fF/um2). Whether the top plate between them shields it
was not checked, so the plates are trimmed to the extracted netlist, which is
the one signed off. If it is not there on silicon, the corner sits 2 to 4 %
higher, which the window still holds at ff_hot in both modes (12.5 and
3.1 MHz).

Plates trimmed on the extracted network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench fits the network's branches at its ports, so it reads what
the drawing added. At tt, the schematic column from ``make budget`` before
the drawing, the first cut from a ``model`` run at tt on it, and the last
column from ``make budget`` on this revision:

=============================  ===========  ==================  ===================
Element                        Schematic    Drawn, first cut    Drawn, as built
=============================  ===========  ==================  ===================
R_1                            4.000 kOhm   4.278 kOhm          3.997 kOhm
C_F                            1.706 pF     1.827 pF            1.695 pF
C_IN across the inputs         0.430 pF     0.485 pF            0.563 pF
Wiring at each input           0.406 pF     0.421 pF            0.155 pF
Narrow C_F                     6.528 pF     6.834 pF            6.513 pF
Narrow C_IN across the inputs  5.082 pF     5.341 pF            5.674 pF
Narrow wiring at each input    1.927 pF     1.827 pF            0.796 pF
Narrow C_G across OTA inputs   0.203 pF     0.252 pF            0.060 pF
-3 dB frequency, wide          9.61 MHz     8.67 MHz            9.68 MHz
-3 dB frequency, narrow        2.41 MHz     2.25 MHz            2.41 MHz
=============================  ===========  ==================  ===================

The first cut read the corner 10 % low in the wide mode and 7 % low in the
narrow one (``signoff sim signoff/saddle_sense.toml ac --corner tt``). R_1 was
drawn as two strips, and each strip carries its own heads, so R_1 read 278
Ohm high; the schematic now has two segments of 7.47 um a side, whose heads
it simulates too. The fixed C_F plates are cut from 13.99 to 12.98 um, the
narrow C_F plates from 28.2 to 27.65 um, and the fixed and narrow C_IN plates
are set where the whole input capacitance of each mode is as before, 15.78
um and 28.4 um with the transmission gates' smaller junctions. The input
wiring falls in the last column because the off switches at the inputs are
much smaller.

C_G retrimmed for the crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawn network ``make narrow-review`` read 44.30 deg of narrow phase
margin at ff, 1.62 V, 125 C with the 2 pF load, under the 45 deg row. Two
changes were tried, each on ``signoff sim crossings/saddle_sense.toml loop
--corner ff_hot_1v62 --at bw=1``:

====================================================  ========  =====================
Network                                               PM        Gain margin above
                                                                crossover, tt / ss_cold
====================================================  ========  =====================
C_G plate 8.69 um, summing NMOS 120 um                44.30     (not run) / 12.47 dB
C_G plate 6.15 um (LVS not run on this variant)       44.72     12.60 / 12.47 dB
C_G plate 3 um, summing NMOS 96 um, as built          45.36     11.98 / 12.39 dB
====================================================  ========  =====================

The drawn network's own capacitance between the gate branch's nodes gives
most of C_G, so the plate is now the smallest that the generator draws with
its contact (3 um; a 2 um plate lost its top contact). The narrow gain margin
above crossover, now read by Middlebrook's formula, keeps 2 dB over its row at
tt.

Crossings on the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on this revision ran 75 runs in both modes at the 15
crossings, the combined common-mode case among them, with none failed. The
wide corner ends at 6.99 MHz (ff_hot_rc_high) and 13.47 MHz
(ss_cold_rc_low), a ratio of 1.927, and still misses at three passive
extremes, as the section on the passive spread shows it must. The narrow
corner ends at 1.774 and 3.248 MHz, a ratio of 1.831, inside its window at
every crossing, where the network of NMOS switches on its schematic missed
by 1 % at the two fast ends. The thinnest other figures were the
narrow phase margin of 45.4 deg at ff_hot_1v62 and the narrow gain margin
above crossover of 11.3 dB at ff_cold.

Layout failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~

Short gates tied the hold phase to vss
   The inverters' NMOS took their sources down to the substrate rail, as
   the OTA's do. Their gates are 0.15 um long and contacted at both ends, so
   the bottom gate contacts touched the source metal on its way down, and
   LVS found ``hold`` on vss. Every device now takes its source on a bar.

Fingers of a short PMOS floated
   In the inverters' 0.15 um PMOS the fingers contacted at the bottom stop
   25 nm short of the poly that joins the heads at the top, and LVS found two
   gates on nets of their own. The join now reaches down to the fingers'
   tops. The OTA's GDS is unchanged by it.

The generator draws no MIM wider than 30 um
   The fixed C_F plates of 30.35 um came out 30 um wide, 1.2 % small, and
   LVS refused them. They are 30 um wide now, with their length set by the
   trim above.

Strips placed side by side broke the implant rules
   Resistor strips placed one by one at the generator's own pitch left
   their rpm and psdm a hair apart (rpm.2, psdm.1). One marker of each now
   covers each group of strips.

A floating dummy stopped the operating point
   The dummies at the ends of the resistor row were first shorted on
   themselves. LVS drops them, but the extracted netlist kept each as a node
   with no DC path, and ngspice found its operating point only by its
   transient fallback. They now tie to vss.

The hold devices were too narrow for their bars
   At 1 um a hold device's drain and source bars overlapped. The hold
   devices of C_G and its PMOS are 1.5 um now.

A small plate lost its wires
   The 3 um C_G plate took its wires at the offsets of the large plates,
   outside itself, and one reached the neighbouring C_IN plate. A plate
   under 14 um now takes both wires over itself.

The whole channel drawn
-----------------------

The CMFB and the bias are drawn by scripts of their own over the shared
primitives (``layout/saddle_cmfb.py`` and ``layout/saddle_bias.py``), each
taking every device, size and net from its schematic and routing each
terminal by its net name over fourth-metal lanes. A fault that edits a
schematic therefore reaches the extracted block through ``make layout``. Both
schematics have lost their estimated wire loads, and
``signoff/saddle_cmfb.toml`` and ``signoff/saddle_bias.toml`` end in SIGNOFF
PASS. ``layout/saddle_sense.py`` then places the four drawn blocks and joins
them with straight wires into ``saddle_sense``, which
``signoff/saddle_top.toml`` signs off on its own.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Block
     - Size
     - Arrangement
   * - CMFB
     - 61.1 by 72.8 um (4,444 um2)
     - Each 216 um sense resistor cut into six strips of 36 um, the two
       interdigitated in one row between vss dummies. The pair as B A A B
       with 8 um single-finger units and a dummy at each end. C1 and C2 side
       by side with their top plates on sense and nothing under them. Pins:
       outn, outp, vcmc and ibias on the left edge at the top's lane pitch,
       vocm, vdd and vss on the bottom edge.
   * - Bias
     - 147.9 by 26.3 um (3,890 um2)
     - The resistor as one body on its side, the 1:4 NMOS row as dummy,
       xm2a, xm2b, xm1, xm2c, xm2d, dummy, the start-up devices, then one
       n-well with the keeper and the PMOS row dummy, xm5a, xm3, xm6, xm4,
       xm5b, dummy. ibota and ibcmfb leave on the top edge, vdd and vss on
       the bottom edge.
   * - Top
     - 475.9 by 285.5 um (135,863 um2)
     - The network at the left, the OTA to its right above the lanes with
       its inputs facing the network, the CMFB right of the OTA with its
       left pins on the lanes, the bias below the OTA under the lanes, and
       two supply buses under every block.

The network's right-edge pins set the lanes of the top: outn, vgp, vgn and
outp at 1.3 um pitch, with vcmc and ibcmfb above them. Past the end of the
summing nodes' lanes, outp, vcmc and ibcmfb step down onto the CMFB's left
pins, which lie at the same pitch above outn. Each summing node's
lane runs to a third-metal drop onto the OTA's input pin, and vgp's lane runs
on as far as vgn's so that both carry the same wire. The output lanes run
the whole width from the network to the CMFB, and in each gap beside the
OTA a third-metal column takes the output up to the OTA's side pins (output
and sense, joined there) and down to the top's bottom edge, where the output
pins are. The OTA's rails run out to both of its sides, where third-metal
columns join them to the buses. The blocks' own labels are dropped in the
top, because the OTA's and the CMFB's ``ibias`` are different nets in the
flat top, and the top labels its eight ports alone.

The outline is set by the network's height and the row of three blocks, so
the top holds 89,827 um2 of blocks in 135,863 um2. The space above the OTA
and above the CMFB is empty.

Wire loads of the routes
~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop``, ``local`` and ``cmloop`` benches break a loop inside the
channel, so they place the four extracted blocks themselves and carry the
routes of the top as capacitance to ground. ``make wire-loads`` extracts the
top and each block and writes ``bench/wire_loads.spice`` with
``layout/wire_loads.py``: for each of the five nets, the top's total
capacitance on the net less the blocks' totals on the ports that it joins.
``test_wire_loads.py`` extracts the top again and fails where the include
lies more than 10 % from it or the extraction is missing. On this revision:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Top
     - Blocks
     - Routes
   * - vgp
     - 242.6 fF
     - 221.0 fF
     - 21.6 fF
   * - vgn
     - 234.4 fF
     - 212.8 fF
     - 21.6 fF
   * - outp
     - 591.9 fF
     - 549.3 fF
     - 42.6 fF
   * - outn
     - 590.2 fF
     - 552.3 fF
     - 37.9 fF
   * - vcmc
     - 77.0 fF
     - 55.9 fF
     - 21.1 fF

The outputs now carry 130 to 140 fF of drawn capacitance against the budget
of 150 fF (The network drawn, drawn-capacitance budget). The lanes are 0.4 um
wide, under the blocks' 0.6 um, because they carry signal only.

The first top kept the network's lane order (vgp, vgn, outn, outp), so vgn's
lane ran beside outn's for 146 um and the two outputs' lanes side by side for
250 um. The flat top then read 17.4 fF from vgn to outn against 1.1 fF from
vgp to outp, a coupling from a summing node to the output of its own sign,
and 38.9 fF across the outputs. The loop benches see neither, because they
carry each route as capacitance to ground. The network's lanes now run outn,
vgp, vgn, outp, so that each summing node lies beside the output that it
feeds back from, and the top's upper lanes step down onto the CMFB's pins
past the end of the summing nodes' lanes. The couplings now read 0.8 and 1.1
fF, and 18.4 fF across the outputs. The network's corner fell from 9.61 to
9.56 MHz at tt, because each summing node gained about 19 fF towards its
feedback output.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Top
     - Narrow PM, ff_hot_1v62
     - Narrow PM, ff_hot
   * - Network's lane order, 0.6 um lanes (``make crossings``)
     - 44.83 deg
     - 47.31 deg
   * - Lanes reordered, 0.6 um
     - 44.96 deg
     - 47.43 deg
   * - Lanes reordered, 0.4 um, as built
     - 45.00 deg
     - 47.46 deg

The narrow loop at ff_hot_1v62 has no margin left over its row. Each step
was measured with ``signoff sim crossings/saddle_sense.toml loop --corner
ff_hot_1v62,ff_hot --at bw=1``.

The common-mode loop
~~~~~~~~~~~~~~~~~~~~

The common-mode loop had never been run at the crossings. With the CMFB
drawn it was, and it missed in both modes, and it missed as well on the
revision before the CMFB was drawn:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Common-mode phase margin, narrow mode
     - ss_cold_rc_low
     - ss_hot
     - fs_hot
   * - CMFB on its schematic (previous revision)
     - 34.98 deg
     - 42.48 deg
     - 41.57 deg
   * - CMFB drawn, as first drawn
     - 30.75 deg
     - 38.75 deg
     - 38.03 deg
   * - Attempt 1: cross-coupled devices 1.2 um, diodes 2.8 um
     - 26.91 deg
     - 33.94 deg
     - 34.69 deg
   * - Attempt 2: cross-coupled devices 1.7 um, diodes 2.3 um
     - 35.65 deg
     - 44.90 deg
     - 41.72 deg
   * - Attempt 3, as built: cross-coupled devices 1.8 um, diodes 2.2 um
     - 39.58 deg
     - 50.10 deg
     - 44.39 deg

The drawn CMFB lost about 4 deg, mostly to sense against vss (the bottom
plates of C1 and C2 over the substrate, 1.4 deg), to sense against the
mirror node inside the pair (1.15 deg), and to the joints of the resistor
strips. Each pair of diode and cross-coupled devices keeps 4 um in all, so
vcmc still sits at the gate voltage of the output stage's 4 um unit.

Lowering the gain made the margin worse: the narrow loop's phase dips near
10 MHz, and a lower gain moves the crossover into the dip. A higher gain
takes the crossover above it. With the cross-coupled devices at 0.82 of the
diodes, the loop crosses over at 28 to 37 MHz at tt with 77 to 93 deg, and
the narrow margin at ss_cold is 61.5 deg, where it had been 45.8 deg with the
CMFB first drawn. The margin still missed at two narrow crossings. Those
three resizes moved the gain along a loop whose shape was the problem, and
the loop was then reshaped (Every loop at every crossing).

Time of the sign-off
~~~~~~~~~~~~~~~~~~~~

The six configurations run side by side in ``make ci``. The first clean run
took 15 min 41 s on 8 cores, over the 15 minutes aimed at. The ``startup``
bench's 10 ms ramp took most of each of its 15 runs, because its steps were
held to 0.2 us over the whole ramp. They are held to 1 us now, and a run at
ss_cold on the drawn bias takes 8 s in place of 51 s. It still reads 0 us at
every CI corner in both modes and 20 us under the ``startup_gate_on_nbias``
fault.

The ``sampling`` bench came next, at 380 to 430 s a run in CI, because its
steps were held to 0.02 ns over the whole 1.6 us, the quiet first
microsecond included. Its steps now grow to 5 ns before the switching
starts. The clock's breakpoints restart them at every edge, and the
truncation error sets them from there with trtol at 1. Newton's reltol is
1e-6, because at the default of 1e-3 Newton alone left up to 0.15 mV on
``track_err_mv`` and 0.06 mV on ``hold_err_mv`` even at the old steps. The
old deck with only reltol tightened reads within 0.009 mV of the new one at
every CI corner in both modes, and ``ring_mv`` moves by 0.002 mV at most. A
run takes 29 to 31 s in place of 152 to 213 s (``signoff sim
signoff/saddle_sense.toml sampling --corner tt,ss_cold,ff_hot -j 2`` at
commit 9695b32, every block extracted, on 8 shared cores).

``bash .ci/run`` on a clean clone of this revision, with an empty HOME, took
8 min 15 s on 8 cores, against 20 min 43 s at commit 9695b32. The longest
bench is now ``recovery``: alone at ss_cold on one worker, both modes take
86 s, against 67 s for ``sampling``, 63 s for ``model``, 61 s for
``startup`` and ``mode`` and 38 s for ``thd`` (``signoff sim
signoff/saddle_sense.toml BENCH --corner ss_cold --samples 0 -j 1``, six
benches side by side).

Layout failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~

C1 and C2 with their top plates on sense failed LVS
   The schematic gave the outputs first, and LVS takes a MIM's first
   terminal as its top plate. The schematic now gives sense first, which
   puts the bottom plates' substrate capacitance on the driven outputs.

The first CMFB cost 8.6 deg at ss_cold
   Eight strips a resistor, the mirror lane far from the pair and a lane for
   each bar of the diodes gave 54.6 deg against 63.2 deg on the schematic.
   Six strips, the mirror on the lowest lane and sense on the top lane, one
   wire for both bars of a diode and the pair as B A A B with xm3 in the
   middle recovered 1.85 deg for 11 % more area.

The bias resistor did not fit the band
   The 36 um body stands taller than the 34 um band under the lanes, and
   splitting it would add the 255 Ohm of a head for each segment (9 % for
   four). It is drawn as one body on its side.

Narrow bias devices had no room for two bars
   At 0.5 and 1 um wide, xm7's and xm9's drain and source bars overlapped. A
   source on the body's net now goes down to the tap rail in first metal.

The resistor-body test could not read the top's configuration
   The top's schematic is a list of five files, and the test took it for a
   single path. It now reads either form.

Every loop at every crossing
----------------------------

The common-mode loop's shape
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cmloop`` bench breaks the common-mode loop at vcmc. On the channel as
it stood before this change (commit 9695b32, every block extracted, 2 pF ADC
load), its gain and phase were as follows, each cell in dB and degrees
(``signoff sim crossings/saddle_sense.toml cmloop --corner
tt,ss_cold_rc_low`` in both modes):

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 15

   * - Case
     - 1 MHz
     - 3 MHz
     - 5 MHz
     - 7 MHz
     - 10 MHz
     - 14 MHz
     - 30 MHz
     - Crossover, margin
   * - tt, wide
     - 36.7 / -52
     - 29.3 / -100
     - 23.5 / -128
     - 17.3 / -147
     - 7.9 / -145
     - 3.0 / -108
     - 0.5 / -101
     - 32.1 MHz, 77.5 deg
   * - tt, narrow
     - 36.8 / -53
     - 29.3 / -106
     - 22.4 / -136
     - 15.5 / -152
     - 6.2 / -145
     - 1.5 / -106
     - -0.4 / -97
     - 27.9 MHz, 84.9 deg
   * - ss_cold_rc_low, wide
     - 37.6 / -43
     - 32.0 / -92
     - 27.3 / -125
     - 21.6 / -154
     - 12.0 / -169
     - 2.1 / -148
     - -1.1 / -90
     - 15.6 MHz, 47.7 deg
   * - ss_cold_rc_low, narrow
     - 37.7 / -44
     - 32.1 / -97
     - 26.5 / -134
     - 20.0 / -159
     - 10.5 / -169
     - 0.9 / -146
     - -1.9 / -87
     - 14.6 MHz, 39.7 deg

The gain falls at 40 dB a decade from about 3 MHz, the phase reaches -169
deg near 10 MHz, and from 14 to 50 MHz the gain lies within 3 dB of unity.
A few dB of gain, from the corner or from mismatch, then moves the
crossover anywhere from 10 to 46 MHz, into the dip or past it. Three causes
were found, each by changing one thing on the schematic channel at
ss_cold_rc_low in the narrow mode (47.4 deg there):

* The LFB pair's gates reach AC ground in common mode only through R_b and
  the 45 kOhm and 55 kOhm divider at vbl, about 25 kOhm. Their common mode
  follows the pair's drains and sources above a few MHz, and the LFB stage
  returns the outputs' common mode into stage 1, which puts a notch near
  15 MHz into the loop. A capacitor from vbl to vss of 0.25, 0.5, 1, 2 and
  4 pF gave 94.2, 88.8, 82.1, 76.0 and 71.5 deg, with the crossover at 36
  to 51 MHz. Differentially vbl is a virtual ground, so the capacitor leaves
  the differential loop exactly as it was. Holding the OTA inputs or the
  LFB's sense inputs at AC ground left the notch in place.
* vcmc drives the output stage along two paths: the direct devices (5 units
  of 4 um) and the class-AB PMOS (12.5 units) through 25 kOhm against the
  1 pF coupling capacitor. Above about 5 MHz the gate follows stage 2 and
  not vcmc, so the loop's transconductance steps down by 3.5 times, a lag
  between 5 and 17 MHz.
* The CMFB's gain came from its cross-coupled loads cancelling most of the
  diodes' conductance, so it rested on the difference of two currents of
  about 11 and 9 uA in devices of about 1 um2 (design review, loops at the
  crossings, finding 1).

Attempts
~~~~~~~~

Every attempt below changes the loop's shape, not only its gain. The
figures are common-mode phase margins with the 2 pF ADC load, from
``signoff sim crossings/saddle_sense.toml cmloop --schematic --corner
tt,ss_cold,ff_hot,ss_cold_rc_low,fs_hot`` in both modes on variants kept
in ``build/`` and not committed, each cell the wide and then the narrow
figure. The class-AB gate resistors of 100 kOhm are res_high_po 0.35 um
wide and as long as the 25 kOhm ones.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Loop
     - Worst CI corner
     - ss_cold_rc_low
     - fs_hot
     - Least
   * - As it stood, on the schematic
     - 78.1 / 85.1 (tt)
     - 58.8 / 47.4
     - 61.5 / 51.2
     - 47.4
   * - 1: class-AB gate resistors 100 kOhm
     - 58.5 / 64.9 (tt)
     - 76.6 / 84.2
     - 95.2 / 76.3
     - 58.5
   * - 2: as 1, with plain 4 um diode loads
     - 59.6 / 59.3 (ss_cold)
     - 42.8 / 43.3
     - 52.9 / 52.1
     - 42.8
   * - 3: as 1, with current-source loads (diodes carry 4 uA)
     - 71.9 (tt) / 78.5 (ss_cold)
     - 55.4 / 50.9
     - 68.1 / 59.7
     - 50.9
   * - 4: 0.5 pF at vbl, cross-coupled loads, 25 kOhm
     - 72.5 / 79.6 (tt)
     - 84.3 / 92.6
     - 91.4 / 70.4
     - 70.4
   * - 5: as 4, with current-source loads, 25 kOhm
     - 67.6 / 57.4 (ss_cold)
     - 44.2 / 38.0
     - 54.5 / 45.5
     - 38.0
   * - 6: 0.5 pF at vbl, current-source loads, 100 kOhm
     - 68.2 / 76.2 (tt)
     - 83.1 / 76.8
     - 86.7 / 89.7
     - 68.2

Attempt 4 holds every crossing but keeps the cancelling loads, and with
current-source loads alone (attempt 5) the step of the class-AB path pulls
the crossover into the lag again. The three changes together (attempt 6)
take the loop's gain from loads that do not cancel, and its crossover lies
above both the notch and the step. They are built: ``xcbl``, 0.5 pF from
vbl to vss beside the divider, ``xrabp`` and ``xrabn`` at 100 kOhm, and in
the CMFB 15 uA sources (``xm11``, ``xm12``, 7.5 by 2 um) beside 5 uA diodes
(``xm5``, ``xm6``). The class-AB gate resistors cost about 0.8 deg of the
differential margin at ff, 125 C (a lead doublet moves from 5 MHz to
1.3 MHz), which the narrow gate branch below more than returns.

As built
~~~~~~~~

On the drawn channel the loop crosses over at 9 to 51 MHz over the CI
corners, the crossings and the mismatch samples of CI, and its least margin
is 65.6 deg in the wide mode and 59.1 deg in the narrow mode, both at
ss_cold_rc_low (``make crossings`` on this revision, every block extracted).
Below crossover its phase stays above -134 deg, so it is no longer near a
conditional dip. At the CI corners it holds 75.9 deg in the wide mode
(ff_hot) and 75.6 deg in the narrow mode (ss_cold) at worst (``make ci`` on
this revision).

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 15

   * - Case, as built
     - 1 MHz
     - 3 MHz
     - 5 MHz
     - 7 MHz
     - 10 MHz
     - 14 MHz
     - 30 MHz
     - Crossover, margin
   * - tt, wide
     - 29.2 / -61
     - 21.1 / -88
     - 16.3 / -103
     - 11.8 / -115
     - 5.0 / -112
     - 2.1 / -84
     - 0.0 / -102
     - 30.0 MHz, 77.8 deg
   * - tt, narrow
     - 29.3 / -62
     - 21.0 / -94
     - 15.3 / -112
     - 10.1 / -120
     - 3.2 / -114
     - 0.3 / -82
     - -0.9 / -97
     - 26.3 MHz, 89.3 deg
   * - ss_cold_rc_low, wide
     - 30.8 / -53
     - 23.4 / -87
     - 18.9 / -107
     - 14.3 / -123
     - 7.4 / -132
     - 0.1 / -115
     - -0.7 / -84
     - 14.1 MHz, 65.6 deg
   * - ss_cold_rc_low, narrow
     - 30.9 / -54
     - 23.6 / -92
     - 18.2 / -115
     - 12.9 / -129
     - 5.9 / -133
     - -1.3 / -114
     - -1.6 / -80
     - 13.1 MHz, 59.1 deg

The tt rows are from ``make ci`` and the ss_cold_rc_low rows from ``make
crossings``, both on this revision. The gain is about 7 dB lower in band
than before, because the loads no longer cancel, and it still lies within
3 dB of unity from about 13 to 30 MHz. The phase there lies between -76
and -121 deg, so wherever the loop crosses over in that band it keeps 59 deg
or more.

Over 20 fixed-seed mismatch samples the margin reads 74.7 to 84.9 deg (wide) and 85.0 to 96.6 deg (narrow) at tt
and 77.9 to 100.8 deg and 70.2 to 103.5 deg at ss_cold (``make ci``), and 59.6 to 86.5 deg (wide) and
54.5 to 70.3 deg (narrow) at ss_cold_rc_low, and 74.9 to 102.1 deg and 65.2
to 80.7 deg at fs_hot (``make cm-mismatch``). Its sigma at ss_cold_rc_low
fell from 10.9 to 5.2 deg in the wide mode. The worst sample, number 17 at
ss_cold_rc_low in the narrow mode, stands 0.5 deg under the 55 deg aimed at
and 9.5 deg over the row.

The ``cmrail`` bench holds both outputs at vdd, and then at vss, for 2 us
through 50 Ohm and lets them go. The common mode returns to within 20 mV of
vocm, and vod to within 10 mV, in at most 376 ns at every crossing in both
modes, so the loop's polarity holds from either rail. After the five-times
overload of the ``recovery`` bench, with both outputs clipped, the common
mode jumps by 0.70 V at tt and 0.61 V at ss_cold in the wide mode (0.41 and
0.53 V before), and settles to 20 mV in 130 and 189 ns from the release
(200 and 363 ns before). In the narrow mode it jumps by 0.24 and 0.39 V and
settles in 373 and 576 ns (0.15 and 0.18 V, 187 and 442 ns before). Which
of the three changes makes the jump larger was not run (``make ci`` on this
revision; the figures before are the same bench at commit 9695b32).

The common mode at the top's ports
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/saddle_top.toml`` steps vocm by 10 mV through 1 kOhm, up and back,
on the flat extracted top (the ``vocmstep`` bench). The output common mode
settles to 2 % of the step in 100 to 133 ns in the wide mode and 120 to 139 ns in the narrow one, with 8.5 to 15.0 % of overshoot,
against 15.5 to 24.2 % and 127 to 266 ns on the revision before. It still
rings near 12 MHz, each swing about 0.4 of the one before, and leaves the 2 %
band up to four times after it first arrives, against the project's
limit of two, so both swing rows are listed in ``signoff/pending``. On the
block-by-block channel at tt the closed-loop transfer from vocm rises by
1.4 dB near 9 MHz and dips by 1.8 dB near 15 MHz, a pole pair that a zero
nearly cancels, which the phase margin of the ``cmloop`` bench does not
weigh. More capacitance at vbl flattens it (0.7 dB and 1.1 dB with 2.5 pF,
0.4 dB both ways with vbl at AC ground), but the step still reads three or
four swings, with 7 to 13 % of overshoot, because the loop's own peaking
near 33 MHz grows as its crossover rises. These runs were decks on the
extracted blocks in ``build/``, not committed, and no change was kept.

Common-mode loop failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn diodes left the common mode 17 to 20 mV above vocm
   Diodes of 1.6 by 1 um at 5 uA sit at the output stage's current density
   but not at its length, so vcmc at balance differed from what the output
   stage needs, and the pair took it up as an offset at sense. The channel
   rested at 0.916 to 0.920 V, and ``test_model_bins.py`` failed at every
   corner against its 20 mV. Diodes of 1 by 0.5 um, the output stage's
   length and density, leave 0.1 to 3.5 mV (``signoff sim
   signoff/saddle_sense.toml cmrail --corner tt,ss_cold,ff_hot``).

The drawing did not route the swapped-sense fault
   With the pair's gates swapped, xm4's gate drops reach the sense lane
   under the first plate, where the plate's own drop to outp found no room.
   The plates sit 1 um further from the resistor row now, and both the
   product and the fault are drawn.

The narrowed class-AB gate resistors failed LVS in the OTA
   At the old place the narrower body put vcmc's pin drop on the class-AB
   capacitor's plate. Moved to x = -28.4 um, the 0.35 um heads, 0.25 um
   wide and under the 0.33 um overlap at which the script places a via,
   left vcmc and g3p open, and g3p's drop ran into lsp's at x = -30 um. A
   try at x = -27.75 um broke the 0.84 um spacing of the resistor marker to
   R_1. Each head now gets a second-metal pad 0.6 um wide, lsp's drop moved
   to x = -31 um, and the pair sits at x = -28.4 um (``signoff run
   signoff/saddle_ota.toml`` after each step).

The narrow gate branch's resistors did not route in the network's row
   Four more strips in the middle of the row widened it, moved the trunks
   left and left no column for xtgp1's drop to vgp. They follow the row's
   right dummy now, and the precision strips stay centred where they were.

The narrow switch's fault no longer applied
   ``narrow_switch_on_hold.patch`` carried the old 0.25 um line of xsgp1,
   so its context failed. It was rewritten for the 0.15 um switch before
   CI, and every fault is caught (``make ci``: 5 of 5).

The narrow loop at ff, 1.62 V, 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output clamps of the power-down spend capacitance on the outputs, at
about 0.45 deg per 100 fF there (``make loop-sensitivity`` on this
revision: 51.41 deg at ff_hot, 50.96 deg with 100 fF more at each output
and 50.74 deg with 100 fF more at each summing node), so the narrow
differential margin at
ff_hot_1v62 must reach 46 deg first. It read 45.00 deg as drawn, and 44.17
deg with the 100 kOhm class-AB gate resistors. Each attempt is from
``signoff sim crossings/saddle_sense.toml loop --corner
tt,ss_cold,ff_hot,ff_hot_1v62`` in both modes, every block extracted; the
lead branch was tried first as ideal elements across the extracted
network's summing nodes.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change
     - Narrow PM, ff_hot_1v62
     - Narrow PM, ff_hot
     - Least gain margin above crossover
   * - 100 kOhm class-AB gate resistors (starting point)
     - 44.17 deg
     - 46.82 deg
     - 11.93 dB (narrow, tt)
   * - OTA output capacitors 1 pF to 0.77 pF
     - 48.75 deg
     - 51.19 deg
     - 7.74 dB (wide, ss_cold), under its row
   * - narrow C_F's summing switch 0.15 um long, not 0.25 um
     - 45.09 deg
     - 47.45 deg
     - 11.70 dB (narrow, tt)
   * - as the last, 64 um wide, not 96 um
     - 45.04 deg
     - 47.70 deg
     - 11.53 dB (narrow, tt)
   * - 2 kOhm a side behind 0.5 pF across the summing nodes, ideal
     - 47.59 deg
     - not run
     - 12.11 dB (narrow, tt)
   * - 4 kOhm a side behind 0.5 pF, ideal
     - 48.61 deg
     - 51.07 deg
     - 11.90 dB (narrow, tt)
   * - 2 kOhm a side behind 1 pF, ideal
     - 51.38 deg
     - 54.07 deg
     - 12.09 dB (narrow, tt)
   * - 4 kOhm a side behind 0.5 pF in the narrow gate branch, drawn, 0.15 um
       switch (as built)
     - 48.97 deg
     - 51.51 deg
     - 11.60 dB (narrow, tt)

A plain capacitance across the summing nodes lowers the feedback factor but
loads the outputs through C_F, and costs margin. Behind a resistor the same
branch turns resistive above about 40 MHz, so the feedback factor leads by
a few degrees at crossover and the outputs see a damped load, and both
margins grow. The narrow gate branch is now that branch: the 3 um plate is
a 0.5 pF plate (15.8 um) behind two 2 kOhm segments a side, drawn at the
right end of the resistor row, after its dummy, because it needs no
matching to R_F. Its switches are small against 4 kOhm, so the branch's R C
barely moves with the corner. The smaller output capacitors were refused,
because the gain margin above crossover fell under its row.
