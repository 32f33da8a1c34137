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
   loop has a negative phase margin, reads 368 mV of ring, so the row does
   catch an oscillation.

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

Offset over 500 samples
-----------------------

``make offset500`` runs the ``op`` bench over 500 fixed-seed mismatch samples
at tt. On the current schematic it gives a sigma of 1.08 mV (limit 1.5 mV),
against 0.92 mV over the 50 samples of CI. The stretch limit of 0.8 mV is
missed. About 0.72 mV comes from the input pair, and most of the rest from the
stage-1 loads and the R_F mismatch with the mirror's DC current.

Layout of the OTA
-----------------

The OTA is drawn by ``layout/saddle_ota.py``, a klayout.db script that you
run with ``make layout``. It writes ``build/layout/saddle_ota.gds`` in about
2 s. The script calls the kit's Magic device generator once for every size in
the tables at its top (``MOS``, ``RES`` and ``CAP``), reads the devices back,
and adds its own gate, drain and source bars, taps, wires and port labels.
Before it writes the GDS it stops with the net names if a wire misses one of
its pins, or if two nets touch or stand closer than the metal spacing.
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
   PMOS row runs down a gap between the resistors, and the script checks the
   spacing of each net to itself as well as to the others.
