# saddle-sense datasheet

saddle-sense is a current-input, second-order Rauch low-pass filter for the inductor-current telemetry channel of a multiphase buck controller. You drive it with the differential current of a sense-FET mirror, and it gives you a differential voltage for a 50 MS/s ADC. A full scale of ±50 uA in gives 1 Vpp differential out through a transimpedance of 10 kOhm. It is built on SKY130 for a 1.8 V supply (1.62 to 1.98 V) over -40 to 125 C, and it has no trim. A static input, `bw`, selects the bandwidth. With `bw` low (the wide mode, which is the specification's) the -3 dB frequency is 9.62 MHz at the typical corner, and with `bw` high (the narrow mode, for averaged-current telemetry) it is 2.40 MHz with the same transimpedance (`make ci` on this revision, every block extracted).

## How it works

Each half of the channel is a multiple-feedback section around a fully differential OTA. The input current enters a node that carries C_IN to ground, R_1 joins that node to the OTA input, C_F joins the OTA input to the opposite output, and R_F returns that output to the input node. With vod = v(outp) - v(outn) and iid = i(inp) - i(inn), both currents flowing into the pins, the channel gives

    Z(s) = vod / iid = R_F / (1 + s C_F (R_1 + R_F) + s^2 R_F R_1 C_F C_IN)

with R_F = 10 kOhm. A current into inp raises outp. The mirror's own 2 pF on each input is part of C_IN, so the -3 dB frequency holds for a source close to 200 kOhm in parallel with 2 pF on each side.

The narrow mode switches capacitance only. It adds 4.6 pF of C_F a side, 4.8 pF across the inputs and 0.5 pF behind 4 kOhm a side across the OTA inputs through transmission gates of lvt devices at the summing nodes and the inputs, so C_F and the whole input capacitance both grow by about 3.8 and the corner falls by the same factor while R_F, and with it the transimpedance, stays. While a capacitor is out, its plates are held at the inputs' common mode through 1 MOhm taps.

The OTA has three stages and active-feedback compensation. A high-Gm local-feedback stage senses the outputs and feeds the stage-1 outputs through an RC, and a class-AB stage drives the outputs. The loop is conditionally stable. In `make ci` on this revision (every block extracted) its phase dips below -180 degrees near 5 MHz in the wide mode with at least 26.7 dB of loop gain at the three CI corners, and it recovers to a phase margin of 50.3 degrees or more, with a crossover of 77 to 108 MHz at tt. A common-mode feedback amplifier holds the output common mode at vocm, and a beta-multiplier bias starts with the supply.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | current input | mirror current, ±50 uA differential full scale |
| outp, outn | output | 1 Vpp differential full scale about vocm, into 2 pF each side |
| vocm | input | output common-mode reference, gate load only |
| bw | input (1.8 V CMOS) | bandwidth: low for the wide mode, high for the narrow mode; gate load only |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The IP has no enable. `bw` drives two inverters inside the network and no other logic. Tie it to vdd or vss where the mode never changes. It may also change while the channel runs, and the outputs then settle to 10 mV as the table below gives. The `mode` bench changes `bw` through an inverter with 1 ns edges, both ways with no input and at full-scale DC input, and once each way inside the five-times overload, where settling counts from the release of the overload.

| Change of `bw` at tt | Settling | Ring (peak to peak, last 1 us) |
|---|---|---|
| Into the narrow mode, with no input or at full-scale input | 0.002 us | 0.082 mV |
| Into the wide mode, with no input or at full-scale input | 0.002 us | 0.001 mV |
| Into the wide mode inside an overload, from its release | 0.16 us | 0.016 mV |
| Into the narrow mode inside an overload, from its release | 0.51 us | 0.001 mV or less |

The figures at tt are from `make ci` on this revision (every block extracted). A change inside an overload settles as the recovery of the mode that it enters does. Over the three CI corners the longest settling is 0.66 us at ss_cold and the largest ring 0.082 mV at tt.

## Layout and views

The channel is drawn as one cell, `saddle_sense`, 489.4 um by 288.1 um (140,984 um2), from four drawn blocks joined by straight wires. Every view is built from source by `make`, which draws the blocks and the top and writes the LEF and the extracted netlist.

| View | File | Made by |
|---|---|---|
| Layout | `build/layout/saddle_sense.gds` | `layout/saddle_sense.py` over the four blocks' scripts |
| Abstract | `build/layout/saddle_sense.lef` | `layout/lef.py` |
| Extracted netlist | `build/extracted/saddle_sense.spice` | `signoff extract signoff/saddle_top.toml` (Magic, capacitance only) |
| Schematic | `spice/saddle_sense.spice` with the four blocks' files | by hand |

| Block | Size | Area |
|---|---|---|
| Network (`saddle_rauch`) | 160.6 by 277.5 um | 44,576 um2 |
| OTA (`saddle_ota`) | 231.4 by 162.2 um | 37,536 um2 |
| CMFB (`saddle_cmfb`) | 73.8 by 74.1 um | 5,468 um2 |
| Bias (`saddle_bias`) | 147.9 by 26.3 um | 3,890 um2 |

The pins lie on the cell's left and bottom edges. Positions are the pin's centre from the cell's lower-left corner, as in the LEF.

| Pin | Edge | Layer | Position | Gate area (ANTENNAGATEAREA) |
|---|---|---|---|---|
| vdd | left | met4, 2 um wide | y = 2.5 um | |
| vss | left | met4, 2 um wide | y = 6.0 um | |
| bw | left | met4 | y = 34.575 um | 1.8 um2 |
| inp | left | met4 | y = 50.175 um | |
| inn | left | met4 | y = 51.475 um | |
| outp | bottom | met3 | x = 166.63 um | |
| outn | bottom | met3 | x = 413.05 um | |
| vocm | bottom | met3 | x = 489.05 um | 16 um2 |

The LEF declares the cell CLASS BLOCK with SYMMETRY X Y and obstructs every shape of li1 and met1 to met4, so you can route over the cell on met5 only. The gate areas are those of the inverters that `bw` drives and of the CMFB pair's gate on `vocm`, for your antenna check, which the sign-off here does not run. The supply pins are the left ends of two buses that run under the whole cell.

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vdd) | 1.62 to 1.98 V, 1.8 V nominal |
| Temperature | -40 to 125 C |
| vocm | 0.85 to 0.95 V, 0.9 V nominal |
| Differential input current | ±50 uA full scale |
| Common-mode input current | within ±5 uA |
| Overload | 250 uA differential (five times full scale), with recovery after release |
| Source | sense-FET mirror, 200 kOhm in parallel with 2 pF on each input |
| Load | the ADC's 2 pF sampling capacitor on each output, switched at 50 MS/s |

You must drive vocm, because nothing inside the channel sets it. The loop is checked both with the 2 pF ADC load and with none, because the ADC disconnects its capacitor in its hold phase. At full scale each output swings 0.25 V peak about vocm.

## Performance

The figures below are from `make ci` on this revision. In that run every bench of the channel uses the extracted netlists of the four blocks, taken from their drawn layouts, and the benches that break a loop inside the channel (`loop`, `local`, `cmloop`) add the routes of the assembled top as wire loads. The rows marked "extracted top" run the whole assembled top, extracted flat, at its ports. The Source column marks such a figure "extracted" and a figure from a run with every block on its schematic "schematic". Each mode gives the figure at tt (tt, 1.8 V, 27 C) and the worst of the three CI corners, where ss_cold is ss, 1.62 V, -40 C with res and cap high, and ff_hot is ff, 1.98 V, 125 C with res and cap low. Where a bench prints a figure for the 2 pF ADC load and for no ADC load, the worse one is given.

The wide mode is held to the specification's limits. The narrow mode is held to rows of the project's own, in `signoff/saddle_sense.toml`, which run the same benches with `bw` high. They take the wide mode's limits, except the -3 dB window and the recovery time, which are four times the wide mode's as the corner is. A stretch row is printed and gates nothing, and a blank narrow cell is a row that the narrow mode does not have.

| Row | Limit | Wide, tt | Wide, worst corner | Narrow, tt | Narrow, worst corner | Status | Source |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.56 MHz | 7.68 MHz (ss_cold), 11.99 MHz (ff_hot) | 2.40 MHz | 1.91 MHz (ss_cold), 2.99 MHz (ff_hot) | met | extracted |
| -3 dB frequency, whole top extracted | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.50 MHz | 7.64 MHz (ss_cold), 11.91 MHz (ff_hot) | 2.40 MHz | 1.91 MHz (ss_cold), 2.98 MHz (ff_hot) | met | extracted top |
| Peaking | at most 1 dB | 0 dB | 0 dB | 0 dB | 0 dB | met | extracted |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | held at tt alone | 9.995 kOhm | held at tt alone | met | extracted |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm | 9.09 kOhm (ff_hot), 10.99 kOhm (ss_cold) | 9.995 kOhm | 9.09 kOhm (ff_hot), 10.98 kOhm (ss_cold) | met | extracted |
| Loop gain at 10 MHz | at least 12 dB | 27.7 dB | 24.4 dB (ss_cold) | | | met | extracted |
| Loop gain at 10 MHz, stretch | at least 16 dB | 27.7 dB | 24.4 dB (ss_cold) | | | met | extracted |
| Phase margin | at least 45 deg | 59.3 deg | 50.3 deg (ff_hot) | 59.7 deg | 51.4 deg (ff_hot) | met | extracted |
| Gain at the phase dip | at least 10 dB | 28.1 dB | 26.7 dB (ff_hot) | 25.1 dB | 22.2 dB (ff_hot) | met | extracted |
| Gain margin above crossover | at least 10 dB | 12.9 dB | 12.3 dB (ss_cold) | 11.7 dB | 11.7 dB (tt) | met | extracted |
| Local-loop phase margin | at least 45 deg | 138 deg | 125 deg (ss_cold) | 180 deg | 180 deg | met | extracted |
| Common-mode phase margin | at least 45 deg | 77.8 deg | 75.9 deg (ff_hot) | 89.3 deg | 75.6 deg (ss_cold) | met | extracted |
| Common-mode phase margin, worst of 20 mismatch samples, the project's own row | at least 45 deg | 74.7 deg | 74.7 deg (tt) | 85.0 deg | 70.2 deg (ss_cold) | met | extracted |
| Release from both outputs at either rail, settling, the project's own row | at most 2 us | 232 ns | 361 ns (ss_cold) | 242 ns | 365 ns (ss_cold) | met | extracted |
| Release from both outputs at either rail, ring, the project's own row | at most 2 mV | 0 mV | 0 mV | 0 mV | 0.001 mV (ss_cold) | met | extracted |
| Recovery settling | at most 500 ns (narrow 2 us) | 156 ns | 196 ns (ss_cold) | 513 ns | 670 ns (ss_cold) | met | extracted |
| Recovery ring | at most 2 mV | 0.008 mV | 0.010 mV (ff_hot) | 0 mV | 0 mV | met | extracted |
| Recovery, output common mode's jump and settling to 20 mV after the release | no limit | 0.70 V, 130 ns | 0.74 V (ff_hot), 189 ns (ss_cold) | 0.24 V, 373 ns | 0.39 V (ss_cold), 576 ns (ss_cold) | | extracted |
| Full-scale step, settling to 10 mV, the project's own row | at most 500 ns (narrow 2 us) | 53 ns | 69 ns (ss_cold) | 333 ns | 382 ns (ss_cold) | met | extracted top |
| Full-scale step, ring, the project's own row | at most 2 mV | 0.004 mV | 0.004 mV | 0 mV | 0 mV | met | extracted top |
| Step of vocm, common-mode settling to 2 %, the project's own row | at most 500 ns (narrow 2 us) | 113 ns | 133 ns (ss_cold) | 120 ns | 139 ns (ss_cold) | met | extracted top |
| Step of vocm, common-mode overshoot, the project's own row | at most 23.3 % | 9.7 % | 12.9 % (ss_cold) | 12.7 % | 15.0 % (ss_cold) | met | extracted top |
| Step of vocm, swings out of the 2 % band, the project's own row | at most 2 | 3 | 4 (ff_hot) | 2 | 3 (ff_hot) | missed | extracted top |
| Step of vocm, common-mode ring, the project's own row | at most 0.2 mV | 0 mV | 0 mV | 0 mV | 0 mV | met | extracted top |
| Start-up settling, both ramps, 10 us and 10 ms (narrow with `bw` tied high) | at most 10 us | 0 us | 0 us | 0 us | 0 us | met | extracted |
| Offset sigma, 50 samples | at most 1.5 mV | 1.06 mV | held at tt alone | | | met | extracted |
| Offset sigma, 50 samples, stretch | at most 0.8 mV | 1.06 mV | held at tt alone | | | missed | extracted |
| Offset terms, root sum of squares, before the narrow mode | no limit | 1.09 mV | held at tt alone | | | | schematic |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -110.3 dBc | -106.1 dBc (ss_cold) | -99.5 dBc | -91.0 dBc (ss_cold) | met | extracted |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 128 uVrms | held at tt alone | 82 uVrms | held at tt alone | met | extracted |
| Supply current | at most 3.0 mA | 1.87 mA | held at tt alone | 1.87 mA | held at tt alone | met | extracted |
| Model -3 dB error | at most 5 % | 0.077 % | 0.080 % (ss_cold) | 0.010 % | 0.017 % (ss_cold) | met | model against extracted |
| Model -3 dB frequency, the project's own row | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.55 MHz | 7.68 MHz (ss_cold) | 2.41 MHz | 1.91 MHz (ss_cold) | met | model |
| Model output noise, the project's own row | at most 150 uVrms | 128.2 uVrms | held at tt alone | 82.5 uVrms | held at tt alone | met | model |
| Sampling ring, the project's own row | at most 2 mV | 0.006 mV | 0.007 mV (ss_cold) | 0.017 mV | 0.020 mV (ss_cold) | met | extracted |
| Change of `bw`, settling, the project's own row | at most 2 us | 0.51 us | 0.67 us (ss_cold) | | | met | extracted |
| Change of `bw`, ring, the project's own row | at most 2 mV | 0.079 mV | 0.079 mV (tt) | | | met | extracted |
| OTA phase margin, the drawn OTA's row | at least 45 deg | 61.0 deg | 52.2 deg (ff_hot) | | | met | extracted OTA |
| Network -3 dB frequency, the drawn network's row | 7 to 13 MHz | 9.50 MHz | 7.64 MHz (ss_cold), 11.90 MHz (ff_hot) | | | met | extracted network |
| Common-mode phase margin, the drawn CMFB's row | at least 45 deg | 76.8 deg | 74.7 deg (ff_hot) | | | met | extracted CMFB |
| Start-up settling, the drawn bias's row | at most 10 us | 0 us | 0 us | | | met | extracted bias |

Note the following about some of the rows.

* The local loop never reaches unity gain in the narrow mode, and the `local` bench prints 180 degrees for such a loop.
* The `startup` bench ramps vdd from 0 V in 10 us and in 10 ms. A start-up of 0 us means that the outputs have settled by the time either ramp ends, that is by the end of a ramp of 10 us or longer. After a faster ramp they settle after it ends, and the row does not cover such a ramp. With `bw` tied high, the narrow switches conduct only late in the ramp, after the bias and both loops run, so that row is a change of mode inside the ramp.
* The narrow mode's phase dip is shallow (its phase stays above -180 degrees below crossover), so its gain at the dip is read at the phase minimum.
* The noise and offset rows were run again by `make plots` on this revision (every block extracted, tt), which gave 128.2 uVrms (82.5 uVrms narrow) and a sigma of 1.06 mV over the same 50 samples. Over 500 samples (`make offset500`, extracted OTA) the sigma was 1.16 mV on the network before the narrow mode, and that run has not been repeated since.
* The offset terms are from `make offset-terms` on the network before the narrow mode, which runs at tt on the schematic because the extracted OTA has no device names to probe. The stage-1 loads gave 0.77 mV, the input pair 0.73 mV, R_F 0.21 mV and all other devices 0.15 mV. The DC path is the same in both modes, so the narrow mode has no offset row of its own.
* The narrow mode's phase margin is 51.4 degrees at ff_hot and 49.0 degrees at ff, 1.62 V, 125 C (`make narrow-review` on this revision, every block extracted), because its gate branch across the OTA inputs sits behind 4 kOhm a side and leads the feedback factor at crossover. Its THD holds -78.9 dBc at ss_cold with +5 uA of common-mode input current and vocm at 0.95 V together, where the switches are weakest, with a corner of 1.843 MHz and a change of mode settled in 0.67 us, because every switch at an input or a summing node is a transmission gate.
* The sampling ring row switches the 2 pF ADC load at 50 MS/s and checks that the output repeats from period to period. At the end of each 10 ns track phase the output is still 12.3 to 24.9 mV from its unswitched value at full scale in the wide mode and 1.0 to 16.7 mV in the narrow mode (`make budget` on this revision, every block extracted). These figures hold for the bench's own front end: ideal 50 Ohm switches, each 2 pF capacitor reset to a fixed 0.9 V in hold, a 10 ns track phase, and vod read at the output pins as the track switch opens. The error depends on the converter's own switches and timing, so a converter's budget must take this term again with its real front end. No limit covers it, and the ADC error budget below carries it.
* The model rows come from the `model` bench in the same run. The model's rows of its own hold its -3 dB frequency and its output noise to the channel's limits in each mode.
* The common-mode rows over mismatch run 20 fixed-seed samples at tt and ss_cold, and every sample must hold. The release rows come from the `cmrail` bench, which holds both outputs at vdd, and then at vss, for 2 us through 50 Ohm and lets them go, so the common-mode loop's polarity is shown from either rail. The common mode's jump after the overload is printed by the `recovery` bench and gates nothing.
* The vocm step rows run the `vocmstep` bench on the whole top: vocm steps by 10 mV through 1 kOhm, up and back, and the output common mode is read after each edge. Its swings out of the 2 % band are missed and listed in `signoff/pending` (see Open items).
* The last four rows belong to the configurations of the drawn blocks, each run by `make ci` with that block extracted and the rest of the channel on its schematics: the OTA's phase margin (`signoff/saddle_ota.toml`), the network's -3 dB frequency (`signoff/saddle_rauch.toml`), the CMFB's common-mode phase margin (`signoff/saddle_cmfb.toml`) and the bias's start-up (`signoff/saddle_bias.toml`). The rows marked "extracted top" belong to `signoff/saddle_top.toml`, which runs the `ac`, `step` and `vocmstep` benches on the whole top extracted flat. Each configuration also requires zero DRC errors and an LVS match. Each ends in SIGNOFF PASS but the top's, which ends in SIGNOFF OPEN on its two listed swing rows. The OTA's phase margin fell from 53.1 to 52.2 degrees at ff_hot with the 100 kOhm class-AB gate resistors.

## Model of errors and noise

The Python model under `model/` rebuilds the channel at each corner and in each mode from parts measured at that corner, and it gives you the offset, noise and error budget that the transistor benches do not. The `model` bench (`model/bench.py`) runs its block benches through the corner's device models and the netlists that every other bench uses, so the OTA is its extracted netlist here too. It reads no device of the network by name, so it runs unchanged on the drawn network, whose extracted netlist it uses too.

* The OTA's differential two-port is measured in the channel, at the channel's own operating point and loads. Currents are injected at the gates and at the outputs in turn, ammeters at the OTA's pins give Y11, Y21 and Y22, and one vector fit finds their common poles and each one's residues. Y12 is left out, because it stays under 0.1 % of the admittance of C_F up to 20 MHz. The OTA's bias is the same in both modes, so one measurement serves both.
* The network is measured as a six-port in the channel, in each mode. Ammeters sit at its six pins (inp, inn, vgp, vgn, outp, outn), and each pair is driven in antiphase and then in phase from the channel's side, six AC runs from 1 kHz to 2 GHz. They give the network's differential and common-mode half circuits (input, OTA input, opposite output), and each of their six branches (R_F, R_1, C_F and what each node sees to ground) is fitted from 1 kHz to 500 MHz as a conductance with a capacitance, plus a series capacitance and resistance where that halves the error. The narrow C_F's series resistance is its switch. Capacitance across a pair counts twice in the differential half and not at all in the common-mode one, which separates C_IN and C_G from the wiring.
* Fifty copies of the network with the kit's mismatch, each with both inputs at 1 V and both outputs at ground, give 100 feedback resistors at the ports and their sigma.
* The OTA alone, with its CMFB and bias, has its gates at the channel's input common mode and a noiseless servo that nulls its output. Driven from four noiseless source impedances in turn (none, 2 kOhm, 8 kOhm, and 8 kOhm with 2 pF across it, in each gate line), it gives the OTA's input noise voltage, its input noise current and their correlation. Over 24 mismatch samples with fixed seeds (sample k uses seed k), it gives the OTA's input offset.
* The whole channel's AC in each mode gives the transistors' -3 dB frequency, which the model must match within 5 %, and its `.noise` from 1 kHz to 500 MHz gives the transistors' sampled noise beside the model's.

The model then solves the six nodal equations of the channel, with the fitted half circuits, the mirror's 200 kOhm and 2 pF on each input and the 2 pF load on each output. The output offset adds the OTA's offset at the DC noise gain and the mismatch of the two R_F, which carry the feedback current. The output noise adds the OTA's correlated input noise voltage and current, each at its own gain to the output, the mirror's resistors, and the thermal noise of every branch of the network, 4 k T Re(Y), which covers R_F, R_1, the input taps and the switches.

The tables below are written by `doc/adc_budget.py` from `make budget` on this revision (every block extracted), which runs the `model` and `sampling` benches at the three CI corners. The wiring figures are each node's capacitance to ground at low frequency. In the narrow mode they include the plates' bottom-plate capacitance and the switches' junctions, and in the wide mode the output's includes the narrow C_F, which rides on the output above about 30 kHz.

<!-- budget tables: generated by doc/adc_budget.py from `make budget` -->

The network's fitted elements, in both modes:

| Element | wide, tt | wide, ss_cold | wide, ff_hot | narrow, tt | narrow, ss_cold | narrow, ff_hot |
|---|---|---|---|---|---|---|
| R_F (kOhm) | 10.001 | 10.993 | 9.092 | 10.001 | 10.993 | 9.092 |
| R_1 (kOhm) | 3.997 | 4.395 | 3.631 | 3.996 | 4.395 | 3.630 |
| C_F (pF) | 1.707 | 1.907 | 1.518 | 6.523 | 7.290 | 5.796 |
| C_F switch (Ohm) | 0 | 0 | 0 | 27 | 336 | 19 |
| C_IN across the inputs (pF) | 0.562 | 0.628 | 0.501 | 5.678 | 6.343 | 5.049 |
| C_G across the OTA inputs (pF) | 0.017 | 0.017 | 0.017 | 0.568 | 0.617 | 0.508 |
| Wiring at each input (pF) | 0.158 | 0.165 | 0.151 | 0.798 | 0.622 | 0.825 |
| Wiring at each OTA input (pF) | 0.099 | 0.102 | 0.095 | 0.396 | 0.360 | 0.394 |
| Wiring at each output (pF) | 0.203 | 0.209 | 0.197 | 0.099 | 0.170 | 0.096 |

The model in the wide mode:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, transistors (MHz) | 9.562 | 7.681 | 11.991 |
| -3 dB frequency, model (MHz) | 9.554 | 7.676 | 11.983 |
| Model -3 dB error (%) | 0.077 | 0.080 | 0.073 |
| Output noise, 1 kHz to 20 MHz, model (uVrms) | 128.2 | 115.9 | 145.3 |
| OTA input offset sigma, 24 samples (mV) | 1.10 | 1.17 | 1.05 |
| OTA DC gain (dB) | 75.3 | 75.5 | 71.8 |
| Droop at 5 MHz (%) | 7.61 | 13.08 | 3.84 |
| Gain at 45 MHz (dB) | -22.1 | -25.7 | -18.5 |
| Sampled noise, 1 kHz to 500 MHz, model (uVrms) | 345 | 287 | 425 |
| Sampled noise, 1 kHz to 500 MHz, transistors (uVrms) | 340 | 282 | 419 |
| Output offset sigma (mV) | 1.19 | 1.27 | 1.13 |
| Error at the end of the track phase, full scale, the bench's ideal front end (mV) | 19.2 | 24.9 | 12.3 |

| Error at a full-scale code (LSB) | 10 bit, tt | 10 bit, ss_cold | 10 bit, ff_hot | 12 bit, tt | 12 bit, ss_cold | 12 bit, ff_hot |
|---|---|---|---|---|---|---|
| Droop at the band edge | 38.9 | 66.9 | 19.6 | 155.9 | 267.8 | 78.6 |
| Full-scale tone at the alias of the band edge | 40.0 | 26.6 | 61.1 | 160.1 | 106.6 | 244.6 |
| End of the track phase | 19.7 | 25.5 | 12.6 | 78.7 | 102.0 | 50.5 |
| Offset, 3 sigma | 3.7 | 3.9 | 3.5 | 14.6 | 15.7 | 13.9 |
| Noise, rms | 0.4 | 0.3 | 0.4 | 1.4 | 1.2 | 1.7 |
| Sum | 102.6 | 123.2 | 97.3 | 410.7 | 493.2 | 389.3 |

The model in the narrow mode:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, transistors (MHz) | 2.405 | 1.911 | 2.989 |
| -3 dB frequency, model (MHz) | 2.405 | 1.910 | 2.989 |
| Model -3 dB error (%) | 0.010 | 0.017 | 0.008 |
| Output noise, 1 kHz to 20 MHz, model (uVrms) | 82.5 | 74.3 | 96.1 |
| OTA input offset sigma, 24 samples (mV) | 1.10 | 1.17 | 1.05 |
| OTA DC gain (dB) | 75.3 | 75.5 | 71.8 |
| Droop at 1.25 MHz (%) | 5.89 | 11.38 | 3.07 |
| Gain at 48.75 MHz (dB) | -45.4 | -47.5 | -41.8 |
| Sampled noise, 1 kHz to 500 MHz, model (uVrms) | 277 | 247 | 332 |
| Sampled noise, 1 kHz to 500 MHz, transistors (uVrms) | 271 | 242 | 326 |
| Output offset sigma (mV) | 1.20 | 1.29 | 1.14 |
| Error at the end of the track phase, full scale, the bench's ideal front end (mV) | 8.4 | 16.7 | 1.0 |

| Error at a full-scale code (LSB) | 10 bit, tt | 10 bit, ss_cold | 10 bit, ff_hot | 12 bit, tt | 12 bit, ss_cold | 12 bit, ff_hot |
|---|---|---|---|---|---|---|
| Droop at the band edge | 30.1 | 58.2 | 15.7 | 120.5 | 233.0 | 62.9 |
| Full-scale tone at the alias of the band edge | 2.8 | 2.2 | 4.2 | 11.0 | 8.6 | 16.7 |
| End of the track phase | 8.6 | 17.1 | 1.0 | 34.5 | 68.5 | 4.0 |
| Offset, 3 sigma | 3.7 | 4.0 | 3.5 | 14.8 | 15.9 | 14.0 |
| Noise, rms | 0.3 | 0.3 | 0.3 | 1.1 | 1.0 | 1.4 |
| Sum | 45.5 | 81.7 | 24.7 | 182.0 | 327.0 | 99.0 |

The OTA's poles at tt lie at 1.11 MHz, 1.32 MHz, 2.45 MHz, 3.71 MHz, 8.53 MHz (a pair, Q 3.52), 120 MHz (a pair, Q 0.54), 332 MHz, 496 MHz (a pair, Q 0.50), 650 MHz, 1282 MHz, 5968 MHz.

<!-- end of the generated budget tables -->

The OTA's input noise current is small (0.16 pA/sqrt(Hz) at 10 MHz at tt, `make budget`), but it is almost fully correlated with the noise voltage, in quadrature with it. Driven into the network's impedance at the gates, it raises the OTA's share of the output noise above 3 MHz. With it, the model's output noise at tt is 128.2 uVrms against 128.1 uVrms from the `noise` bench in the wide mode, and 80.0 against 80.0 uVrms in the narrow mode (`make budget` and `make plots` on this revision).

## ADC error budget

The budget is for a 50 MS/s converter of 10 or 12 bits over 1 Vpp differential (one LSB is 0.98 mV or 0.24 mV). In the wide mode the band is taken as DC to 5 MHz, a tenth of the sampling rate, and in the narrow mode as DC to 1.25 MHz, four times lower as the corner is. Each error is given in LSB at a full-scale code, and the plot gives it against the code.

* Droop is the gain lost at the band edge. It grows with the distance of the code from mid-scale.
* Aliasing is the gain at the sampling rate less the band edge (45 MHz wide, 48.75 MHz narrow), where a tone folds onto the band edge. The table gives the alias of a full-scale tone there.
* The error at the end of the track phase is the `sampling` bench's figure at full scale in that mode, and it is taken to shrink in proportion towards mid-scale, where the sampling capacitor is reset to the output's own common mode. It assumes the bench's front end: ideal 50 Ohm switches, each 2 pF capacitor reset to 0.9 V in hold, a 10 ns track phase, and vod read at the output pins as the track switch opens. The figure depends on the converter's own switches and timing, so this term must be taken again with the real front end.
* Offset is three sigma of the model's output offset, the same at every code.
* Noise is the rms of the whole output noise, 1 kHz to 500 MHz, because the converter folds every frequency into its first Nyquist zone. The budget takes the model's figure, which lies within 2 % above the channel's own `.noise` in the same run.

The sum adds the five terms as they stand. Droop and the track-phase error are gain errors that a system calibration of the gain removes, while offset is removed by a calibration of the zero. The narrow mode buys about 23 dB more rejection at the alias frequency, so its aliasing term falls from 39 to 3 LSB at 10 bits at tt.

![ADC error budget](adc_budget.png)

## Crossings

Outside CI, `make crossings` runs the `ac`, `loop`, `cmloop`, `cmrail`, `recovery`, `startup` and `thd` benches in both modes once at each of 15 crossings of the specification's ranges. These are the passive extremes against the transistor corners, sf and fs at 1.62 V at both ends of the temperature range, and ss_cold with ±5 uA of common-mode input current and vocm at 0.85 and 0.95 V, alone and together. The figures in this section are from `make crossings` on this revision (every block extracted), as recorded on the page "Crossing runs". Every row holds at every crossing in both modes, except the wide -3 dB frequency at two passive extremes.

| Crossing | Process, supply, temperature | res and cap | Wide -3 dB frequency | Narrow -3 dB frequency |
|---|---|---|---|---|
| ss_cold_rc_low | ss, 1.62 V, -40 C | low | 13.28 MHz (missed) | 3.200 MHz |
| ff_cold | ff, 1.98 V, -40 C | low | 12.99 MHz | 3.244 MHz |
| ff_hot_rc_high | ff, 1.98 V, 125 C | high | 6.92 MHz (missed) | 1.772 MHz |

The kit's passive spread puts the two ends of the wide network 1.93 apart and of the narrow network 1.88 apart with the plates alone, against the 1.857 of both windows, and the body resistance and the MIM area alone already spread 1.857, so no centring of the network holds both ends without peaking. The design notes give the calculation in "Passive spread and the -3 dB window", and `doc/passive_spread.py` prints it for both modes. Over the crossings, you should therefore expect a -3 dB frequency from 6.92 to 13.28 MHz in the wide mode and from 1.772 to 3.244 MHz in the narrow mode, whose ends sit just inside its window. The untrimmed transimpedance stays from 8.25 to 12.10 kOhm at the crossings in both modes, inside its row.

| Common-mode phase margin, 2 pF ADC load | Wide | Narrow |
|---|---|---|
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 65.6 deg | 59.1 deg |
| fs_hot (fs, 1.62 V, 125 C) | 81.9 deg | 69.0 deg |
| worst of 20 mismatch samples at ss_cold_rc_low (`make cm-mismatch`) | 59.6 deg | 54.5 deg |
| worst of 20 mismatch samples at fs_hot (`make cm-mismatch`) | 74.9 deg | 65.2 deg |

The common-mode loop crosses over at 10 to 51 MHz over the crossings, with its phase above -125 degrees below crossover. The design notes record its cause and cure in "Every loop at every crossing". Let go from either rail (`cmrail`), both outputs return to vocm in at most 376 ns at every crossing in both modes.

The thinnest margins that hold at the crossings are the following.

| Figure | Mode | Crossing | Value | Limit |
|---|---|---|---|---|
| Phase margin | wide | ff_hot_1v62 (ff, 1.62 V, 125 C, res and cap low) | 48.5 deg | at least 45 deg |
| Phase margin | narrow | ss_cold_rc_low | 48.6 deg | at least 45 deg |
| Phase margin | narrow | ff_hot_1v62 | 49.0 deg | at least 45 deg |
| Gain at the phase dip | narrow | ff_hot_1v62 | 21.2 dB | at least 10 dB |
| Gain margin above crossover | wide | ss_cold_icm_plus5u_vocm_0v95 (ss_cold with +5 uA and vocm at 0.95 V) | 11.95 dB | at least 10 dB |
| Gain margin above crossover | narrow | sf_cold (sf, 1.62 V, -40 C) | 10.96 dB | at least 10 dB |
| Common-mode phase margin | narrow | ss_cold_rc_low | 59.1 deg | at least 45 deg |
| Recovery settling | wide | ss_cold_icm_plus5u_vocm_0v95 | 267 ns | at most 500 ns |
| Recovery settling | narrow | ss_hot (ss, 1.62 V, 125 C, res and cap high) | 764 ns | at most 2 us |
| THD | wide | fs_hot (fs, 1.62 V, 125 C) | -90.5 dBc | at most -60 dBc |
| THD | narrow | ss_cold_icm_plus5u (ss_cold with +5 uA of common-mode input current) | -76.8 dBc | at most -60 dBc |

The narrow phase margin at ff_hot_1v62 stood on its limit, at 45.0 degrees, before the narrow gate branch across the OTA inputs was put behind its resistors. It now leaves about 3 degrees for the clamps of a power-down, which cost about 0.45 degrees per 100 fF at each output (`make loop-sensitivity` on this revision).

## Open items

The channel's sign-off (`signoff run signoff/saddle_sense.toml`) ends in SIGNOFF PASS, and so do the four drawn blocks'. The assembled top's ends in SIGNOFF OPEN, because its two swing rows below are missed and listed. The project's own open items, in `signoff/pending`, are these.

* The wide -3 dB misses at the two passive extremes above are listed, not mended.
* After a 10 mV step of vocm the output common mode of the assembled top leaves the 2 % band up to four times, against the project's limit of two, in both modes. It settles in 100 to 139 ns with 8.5 to 15.0 % of overshoot and no ring in its last microsecond, but it keeps a small ring near 12 MHz that the common-mode phase margin does not show. The design notes record the runs in "The common mode at the top's ports".
* The offset stretch row is missed. A resize of the input pair and the stage-1 loads reached 0.64 mV over 50 samples on the schematic, but it made recovery take 527 ns at ss_cold and cut the phase margin to 47.7 degrees at ff_hot, so the current sizes stand. The design notes record the attempt in "Offset over 500 samples".
* The power-down mode (the `en` pin, its rows, its bench and the clamps in the bias, OTA and CMFB) and its planted fault are not built yet.
* signoff starts ngspice with its model checks off, so a device in a model bin that the kit refuses would pass silently. A test finds the operating point of the channel at each CI corner and each crossing with the checks on in its place.

## Plots

Each plot names its run at its foot. The first five are drawn by `make plots`, which runs the benches at tt with every block extracted and then `doc/plots.py`.

![Channel transimpedance](channel_response.png)

The channel's transimpedance against frequency in both modes, from the `ac` bench, with the model's from the `model` bench over each.

![Differential loop gain](loop_gain.png)

The differential loop gain and phase in the wide mode with the 2 pF ADC load and without it, from the `loop` bench. You can see the phase dip below -180 degrees near 5 MHz and its recovery before crossover.

![Output noise density](noise_density.png)

The differential output noise density from 1 kHz to 20 MHz in both modes, from the `noise` bench, with the model's from the `model` bench over each. In the wide mode it falls from 56 nV/sqrt(Hz) at 1 kHz to 23 nV/sqrt(Hz) in band and rises to 31 nV/sqrt(Hz) near 12 MHz, where R_1's noise is shaped up near the band edge. The narrow mode shapes it up near 2 MHz instead and rolls it off above.

![Offset histogram](offset_histogram.png)

The differential output offset of the 50 mismatch samples of the `op` bench (`signoff sim signoff/saddle_sense.toml op --corner tt --samples 50`). The samples lie from -2.42 to 2.13 mV with a mean of -0.18 mV.

![Recovery](recovery.png)

The outputs and their common mode through a 2 us overload of 250 uA and its release in the wide mode, from the `recovery` bench.

![saddle_sense layout](layout_top.png)

The assembled top, 489.4 um by 288.1 um, with the network at the left, the OTA above the lanes at the middle, the CMFB at the right and the bias under the OTA, as pictured by `make layout-picture` from the layout that `make layout` writes.

![saddle_ota layout](layout.png)

The drawn OTA, 231.4 um by 162.2 um, as pictured by `make layout-picture` from the layout that `make layout` writes.
