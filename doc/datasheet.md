# saddle-sense datasheet

saddle-sense is a current-input, second-order Rauch low-pass filter for the inductor-current telemetry channel of a multiphase buck controller. You drive it with the differential current of a sense-FET mirror, and it gives you a differential voltage for a 50 MS/s ADC. A full scale of ±50 uA in gives 1 Vpp differential out through a transimpedance of 10 kOhm. It is built on SKY130 for a 1.8 V supply (1.62 to 1.98 V) over -40 to 125 C, and it has no trim. A static input, `bw`, selects the bandwidth. With `bw` low (the wide mode, which is the specification's) the -3 dB frequency is 9.62 MHz at the typical corner, and with `bw` high (the narrow mode, for averaged-current telemetry) it is 2.40 MHz with the same transimpedance (`make ci` on this revision, every block extracted).

## How it works

Each half of the channel is a multiple-feedback section around a fully differential OTA. The input current enters a node that carries C_IN to ground, R_1 joins that node to the OTA input, C_F joins the OTA input to the opposite output, and R_F returns that output to the input node. With vod = v(outp) - v(outn) and iid = i(inp) - i(inn), both currents flowing into the pins, the channel gives

    Z(s) = vod / iid = R_F / (1 + s C_F (R_1 + R_F) + s^2 R_F R_1 C_F C_IN)

with R_F = 10 kOhm. A current into inp raises outp. The mirror's own 2 pF on each input is part of C_IN, so the -3 dB frequency holds for a source close to 200 kOhm in parallel with 2 pF on each side.

The narrow mode switches capacitance only. It adds 4.6 pF of C_F a side, 4.8 pF across the inputs and about 0.06 pF across the OTA inputs through transmission gates of lvt devices at the summing nodes and the inputs, so C_F and the whole input capacitance both grow by about 3.8 and the corner falls by the same factor while R_F, and with it the transimpedance, stays. While a capacitor is out, its plates are held at the inputs' common mode through 1 MOhm taps.

The OTA has three stages and active-feedback compensation. A high-Gm local-feedback stage senses the outputs and feeds the stage-1 outputs through an RC, and a class-AB stage drives the outputs. The loop is conditionally stable. In `make ci` on this revision (every block extracted) its phase dips below -180 degrees near 5 MHz in the wide mode with at least 29.3 dB of loop gain at the three CI corners, and it recovers to a phase margin of 51.3 degrees or more, with a crossover of 75 to 106 MHz at tt. A common-mode feedback amplifier holds the output common mode at vocm, and a beta-multiplier bias starts with the supply.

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

The channel is drawn as one cell, `saddle_sense`, 475.9 um by 285.5 um (135,863 um2), from four drawn blocks joined by straight wires. Every view is built from source by `make`, which draws the blocks and the top and writes the LEF and the extracted netlist.

| View | File | Made by |
|---|---|---|
| Layout | `build/layout/saddle_sense.gds` | `layout/saddle_sense.py` over the four blocks' scripts |
| Abstract | `build/layout/saddle_sense.lef` | `layout/lef.py` |
| Extracted netlist | `build/extracted/saddle_sense.spice` | `signoff extract signoff/saddle_top.toml` (Magic, capacitance only) |
| Schematic | `spice/saddle_sense.spice` with the four blocks' files | by hand |

| Block | Size | Area |
|---|---|---|
| Network (`saddle_rauch`) | 159.9 by 274.9 um | 43,957 um2 |
| OTA (`saddle_ota`) | 231.4 by 162.2 um | 37,536 um2 |
| CMFB (`saddle_cmfb`) | 61.1 by 72.8 um | 4,444 um2 |
| Bias (`saddle_bias`) | 147.9 by 26.3 um | 3,890 um2 |

The pins lie on the cell's left and bottom edges. Positions are the pin's centre from the cell's lower-left corner, as in the LEF.

| Pin | Edge | Layer | Position | Gate area (ANTENNAGATEAREA) |
|---|---|---|---|---|
| vdd | left | met4, 2 um wide | y = 2.5 um | |
| vss | left | met4, 2 um wide | y = 6.0 um | |
| bw | left | met4 | y = 34.575 um | 1.8 um2 |
| inp | left | met4 | y = 47.575 um | |
| inn | left | met4 | y = 48.875 um | |
| outp | bottom | met3 | x = 165.9 um | |
| outn | bottom | met3 | x = 412.3 um | |
| vocm | bottom | met3 | x = 475.6 um | 16 um2 |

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
| -3 dB frequency | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.62 MHz | 7.73 MHz (ss_cold), 12.08 MHz (ff_hot) | 2.40 MHz | 1.92 MHz (ss_cold), 2.99 MHz (ff_hot) | met | extracted |
| -3 dB frequency, whole top extracted | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.56 MHz | 7.68 MHz (ss_cold), 11.99 MHz (ff_hot) | 2.40 MHz | 1.92 MHz (ss_cold), 2.98 MHz (ff_hot) | met | extracted top |
| Peaking | at most 1 dB | 0 dB | 0 dB | 0 dB | 0 dB | met | extracted |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | held at tt alone | 9.995 kOhm | held at tt alone | met | extracted |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm | 9.09 kOhm (ff_hot), 10.99 kOhm (ss_cold) | 9.995 kOhm | 9.09 kOhm (ff_hot), 10.98 kOhm (ss_cold) | met | extracted |
| Loop gain at 10 MHz | at least 12 dB | 27.1 dB | 23.8 dB (ss_cold) | | | met | extracted |
| Loop gain at 10 MHz, stretch | at least 16 dB | 27.1 dB | 23.8 dB (ss_cold) | | | met | extracted |
| Phase margin | at least 45 deg | 60.0 deg | 51.3 deg (ff_hot) | 55.7 deg | 47.5 deg (ff_hot) | met | extracted |
| Gain at the phase dip | at least 10 dB | 30.1 dB | 29.3 dB (ff_hot) | 22.4 dB | 19.4 dB (ff_hot) | met | extracted |
| Gain margin above crossover | at least 10 dB | 13.0 dB | 12.5 dB (ss_cold) | 12.2 dB | 12.2 dB (tt) | met | extracted |
| Local-loop phase margin | at least 45 deg | 180 deg | 180 deg | 180 deg | 180 deg | met | extracted |
| Common-mode phase margin | at least 45 deg | 77.5 deg | 77.5 deg (tt) | 84.9 deg | 61.7 deg (ss_cold) | met | extracted |
| Recovery settling | at most 500 ns (narrow 2 us) | 202 ns | 361 ns (ss_cold) | 509 ns | 662 ns (ss_cold) | met | extracted |
| Recovery ring | at most 2 mV | 0.007 mV | 0.009 mV (ff_hot) | 0 mV | 0 mV | met | extracted |
| Full-scale step, settling to 10 mV, the project's own row | at most 500 ns (narrow 2 us) | 53 ns | 69 ns (ss_cold) | 333 ns | 392 ns (ss_cold) | met | extracted top |
| Full-scale step, ring, the project's own row | at most 2 mV | 0.004 mV | 0.004 mV | 0 mV | 0 mV | met | extracted top |
| Start-up settling, both ramps (narrow with `bw` tied high) | at most 10 us | 0 us | 0 us | 0 us | 0 us | met | extracted |
| Offset sigma, 50 samples | at most 1.5 mV | 1.14 mV | held at tt alone | | | met | extracted |
| Offset sigma, 50 samples, stretch | at most 0.8 mV | 1.14 mV | held at tt alone | | | missed | extracted |
| Offset terms, root sum of squares, before the narrow mode | no limit | 1.09 mV | held at tt alone | | | | schematic |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -106.6 dBc | -101.9 dBc (ss_cold) | -97.8 dBc | -93.7 dBc (ss_cold) | met | extracted |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 129 uVrms | held at tt alone | 79 uVrms | held at tt alone | met | extracted |
| Supply current | at most 3.0 mA | 1.86 mA | held at tt alone | 1.86 mA | held at tt alone | met | extracted |
| Model -3 dB error | at most 5 % | 0.09 % | 0.10 % (ff_hot) | 0.008 % | 0.020 % (ss_cold) | met | model against extracted |
| Model -3 dB frequency, the project's own row | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.61 MHz | 7.72 MHz (ss_cold) | 2.40 MHz | 1.92 MHz (ss_cold) | met | model |
| Model output noise, the project's own row | at most 150 uVrms | 128.8 uVrms | held at tt alone | 78.7 uVrms | held at tt alone | met | model |
| Sampling ring, the project's own row | at most 2 mV | 0 mV | 0.003 mV (ss_cold) | 0.016 mV | 0.019 mV (ss_cold) | met | extracted |
| Change of `bw`, settling, the project's own row | at most 2 us | 0.51 us | 0.66 us (ss_cold) | | | met | extracted |
| Change of `bw`, ring, the project's own row | at most 2 mV | 0.082 mV | 0.082 mV (tt) | | | met | extracted |
| OTA phase margin, the drawn OTA's row | at least 45 deg | 61.6 deg | 53.1 deg (ff_hot) | | | met | extracted OTA |
| Network -3 dB frequency, the drawn network's row | 7 to 13 MHz | 9.56 MHz | 7.68 MHz (ss_cold), 11.98 MHz (ff_hot) | | | met | extracted network |
| Common-mode phase margin, the drawn CMFB's row | at least 45 deg | 75.8 deg | 75.8 deg (tt) | | | met | extracted CMFB |
| Start-up settling, the drawn bias's row | at most 10 us | 0 us | 0 us | | | met | extracted bias |

Note the following about some of the rows.

* The local loop never reaches unity gain at tt, and the `local` bench prints 180 degrees for such a loop.
* A start-up of 0 us means that the outputs have settled by the time the supply ramp ends. With `bw` tied high, the narrow switches conduct only late in the ramp, after the bias and both loops run, so that row is a change of mode inside the ramp.
* The narrow mode's phase dip is shallow (its phase stays above -180 degrees below crossover), so its gain at the dip is read at the phase minimum.
* The noise and offset rows were run again by `make plots` on this revision (every block extracted, tt), which gave 129.4 uVrms (78.7 uVrms narrow) and a sigma of 1.14 mV over the same 50 samples. Over 500 samples (`make offset500`, extracted OTA) the sigma was 1.16 mV on the network before the narrow mode, and that run has not been repeated since.
* The offset terms are from `make offset-terms` on the network before the narrow mode, which runs at tt on the schematic because the extracted OTA has no device names to probe. The stage-1 loads gave 0.77 mV, the input pair 0.73 mV, R_F 0.21 mV and all other devices 0.15 mV. The DC path is the same in both modes, so the narrow mode has no offset row of its own.
* The narrow mode's thinnest row is its phase margin, 47.5 degrees at ff_hot and 45.0 degrees at ff, 1.62 V, 125 C (`make narrow-review` on this revision, every block extracted). Its THD holds -83.5 dBc at ss_cold with +5 uA of common-mode input current and vocm at 0.95 V together, where the switches are weakest, with a corner of 1.853 MHz and a change of mode settled in 0.66 us, because every switch at an input or a summing node is a transmission gate.
* The sampling ring row switches the 2 pF ADC load at 50 MS/s and checks that the output repeats from period to period. At the end of each 10 ns track phase the output is still 14.0 to 25.5 mV from its unswitched value at full scale in the wide mode and 4.6 to 17.4 mV in the narrow mode (`make budget` on this revision, every block extracted). No limit covers it, and the ADC error budget below carries it.
* The model rows come from the `model` bench in the same run. The model's rows of its own hold its -3 dB frequency and its output noise to the channel's limits in each mode.
* The last four rows belong to the configurations of the drawn blocks, each run by `make ci` with that block extracted and the rest of the channel on its schematics: the OTA's phase margin (`signoff/saddle_ota.toml`), the network's -3 dB frequency (`signoff/saddle_rauch.toml`), the CMFB's common-mode phase margin (`signoff/saddle_cmfb.toml`) and the bias's start-up (`signoff/saddle_bias.toml`). The rows marked "extracted top" belong to `signoff/saddle_top.toml`, which runs the `ac` and `step` benches on the whole top extracted flat. Each configuration also requires zero DRC errors and an LVS match, and each ends in SIGNOFF PASS. The OTA's phase margin fell from 53.6 to 53.1 degrees at ff_hot when its outputs gained their side pins.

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
| R_1 (kOhm) | 3.997 | 4.395 | 3.631 | 3.997 | 4.395 | 3.631 |
| C_F (pF) | 1.704 | 1.905 | 1.516 | 6.523 | 7.290 | 5.796 |
| C_F switch (Ohm) | 0 | 0 | 0 | 40 | 252 | 30 |
| C_IN across the inputs (pF) | 0.563 | 0.629 | 0.501 | 5.674 | 6.339 | 5.045 |
| C_G across the OTA inputs (pF) | 0.017 | 0.017 | 0.017 | 0.053 | 0.055 | 0.050 |
| Wiring at each input (pF) | 0.155 | 0.162 | 0.148 | 0.796 | 0.619 | 0.823 |
| Wiring at each OTA input (pF) | 0.096 | 0.100 | 0.093 | 0.460 | 0.417 | 0.462 |
| Wiring at each output (pF) | 0.196 | 0.201 | 0.190 | 0.100 | 0.161 | 0.096 |

The model in the wide mode:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, transistors (MHz) | 9.621 | 7.728 | 12.075 |
| -3 dB frequency, model (MHz) | 9.613 | 7.721 | 12.064 |
| Model -3 dB error (%) | 0.088 | 0.092 | 0.097 |
| Output noise, 1 kHz to 20 MHz, model (uVrms) | 128.8 | 116.4 | 145.9 |
| OTA input offset sigma, 24 samples (mV) | 1.14 | 1.27 | 1.03 |
| OTA DC gain (dB) | 75.3 | 75.5 | 71.8 |
| Droop at 5 MHz (%) | 7.48 | 12.90 | 3.73 |
| Gain at 45 MHz (dB) | -22.2 | -25.8 | -18.5 |
| Sampled noise, 1 kHz to 500 MHz, model (uVrms) | 341 | 283 | 420 |
| Sampled noise, 1 kHz to 500 MHz, transistors (uVrms) | 336 | 279 | 414 |
| Output offset sigma (mV) | 1.22 | 1.37 | 1.10 |
| Error at the end of the track phase, full scale (mV) | 20.2 | 25.5 | 14.0 |

| Error at a full-scale code (LSB) | 10 bit, tt | 10 bit, ss_cold | 10 bit, ff_hot | 12 bit, tt | 12 bit, ss_cold | 12 bit, ff_hot |
|---|---|---|---|---|---|---|
| Droop at the band edge | 38.2 | 66.0 | 19.1 | 153.1 | 264.1 | 76.5 |
| Full-scale tone at the alias of the band edge | 39.6 | 26.3 | 60.6 | 158.3 | 105.2 | 242.6 |
| End of the track phase | 20.7 | 26.1 | 14.4 | 82.7 | 104.4 | 57.5 |
| Offset, 3 sigma | 3.8 | 4.2 | 3.4 | 15.0 | 16.9 | 13.6 |
| Noise, rms | 0.3 | 0.3 | 0.4 | 1.4 | 1.2 | 1.7 |
| Sum | 102.6 | 122.8 | 97.9 | 410.5 | 491.7 | 391.8 |

The model in the narrow mode:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, transistors (MHz) | 2.404 | 1.918 | 2.988 |
| -3 dB frequency, model (MHz) | 2.404 | 1.917 | 2.989 |
| Model -3 dB error (%) | 0.008 | 0.020 | 0.003 |
| Output noise, 1 kHz to 20 MHz, model (uVrms) | 78.7 | 70.1 | 92.2 |
| OTA input offset sigma, 24 samples (mV) | 1.14 | 1.27 | 1.03 |
| OTA DC gain (dB) | 75.3 | 75.5 | 71.8 |
| Droop at 1.25 MHz (%) | 5.91 | 11.21 | 3.09 |
| Gain at 48.75 MHz (dB) | -45.2 | -47.3 | -41.8 |
| Sampled noise, 1 kHz to 500 MHz, model (uVrms) | 278 | 243 | 336 |
| Sampled noise, 1 kHz to 500 MHz, transistors (uVrms) | 273 | 238 | 330 |
| Output offset sigma (mV) | 1.24 | 1.39 | 1.12 |
| Error at the end of the track phase, full scale (mV) | 6.8 | 17.4 | 4.6 |

| Error at a full-scale code (LSB) | 10 bit, tt | 10 bit, ss_cold | 10 bit, ff_hot | 12 bit, tt | 12 bit, ss_cold | 12 bit, ff_hot |
|---|---|---|---|---|---|---|
| Droop at the band edge | 30.2 | 57.4 | 15.8 | 121.0 | 229.6 | 63.2 |
| Full-scale tone at the alias of the band edge | 2.8 | 2.2 | 4.1 | 11.2 | 8.8 | 16.6 |
| End of the track phase | 6.9 | 17.8 | 4.7 | 27.7 | 71.4 | 19.0 |
| Offset, 3 sigma | 3.8 | 4.3 | 3.4 | 15.2 | 17.1 | 13.7 |
| Noise, rms | 0.3 | 0.2 | 0.3 | 1.1 | 1.0 | 1.4 |
| Sum | 44.0 | 81.9 | 28.4 | 176.3 | 327.9 | 113.8 |

The OTA's poles at tt lie at 1.32 MHz, 2.65 MHz, 6.43 MHz, 6.5 MHz, 11 MHz (a pair, Q 2.26), 11.6 MHz, 327 MHz (a pair, Q 0.51), 598 MHz (a pair, Q 0.50), 1265 MHz, 2287 MHz, 10875 MHz.

<!-- end of the generated budget tables -->

The OTA's input noise current is small (0.16 pA/sqrt(Hz) at 10 MHz at tt, `make budget`), but it is almost fully correlated with the noise voltage, in quadrature with it. Driven into the network's impedance at the gates, it raises the OTA's share of the output noise above 3 MHz. With it, the model's output noise at tt is 128.2 uVrms against 128.1 uVrms from the `noise` bench in the wide mode, and 80.0 against 80.0 uVrms in the narrow mode (`make budget` and `make plots` on this revision).

## ADC error budget

The budget is for a 50 MS/s converter of 10 or 12 bits over 1 Vpp differential (one LSB is 0.98 mV or 0.24 mV). In the wide mode the band is taken as DC to 5 MHz, a tenth of the sampling rate, and in the narrow mode as DC to 1.25 MHz, four times lower as the corner is. Each error is given in LSB at a full-scale code, and the plot gives it against the code.

* Droop is the gain lost at the band edge. It grows with the distance of the code from mid-scale.
* Aliasing is the gain at the sampling rate less the band edge (45 MHz wide, 48.75 MHz narrow), where a tone folds onto the band edge. The table gives the alias of a full-scale tone there.
* The error at the end of the track phase is the `sampling` bench's figure at full scale in that mode, and it is taken to shrink in proportion towards mid-scale, where the sampling capacitor is reset to the output's own common mode.
* Offset is three sigma of the model's output offset, the same at every code.
* Noise is the rms of the whole output noise, 1 kHz to 500 MHz, because the converter folds every frequency into its first Nyquist zone. The budget takes the model's figure, which lies within 2 % above the channel's own `.noise` in the same run.

The sum adds the five terms as they stand. Droop and the track-phase error are gain errors that a system calibration of the gain removes, while offset is removed by a calibration of the zero. The narrow mode buys about 23 dB more rejection at the alias frequency, so its aliasing term falls from 39 to 3 LSB at 10 bits at tt.

![ADC error budget](adc_budget.png)

## Crossings

Outside CI, `make crossings` runs the `ac`, `loop`, `cmloop`, `recovery`, `startup` and `thd` benches in both modes once at each of 15 crossings of the specification's ranges. These are the passive extremes against the transistor corners, sf and fs at 1.62 V at both ends of the temperature range, and ss_cold with ±5 uA of common-mode input current and vocm at 0.85 and 0.95 V, alone and together. The figures in this section are from `make crossings` on this revision (every block extracted), as recorded on the page "Crossing runs". Every row holds at every crossing in both modes, except the wide -3 dB frequency at two passive extremes and the narrow common-mode phase margin at two crossings.

| Crossing | Process, supply, temperature | res and cap | Wide -3 dB frequency | Narrow -3 dB frequency |
|---|---|---|---|---|
| ss_cold_rc_low | ss, 1.62 V, -40 C | low | 13.38 MHz (missed) | 3.200 MHz |
| ff_cold | ff, 1.98 V, -40 C | low | 12.998 MHz | 3.244 MHz |
| ff_hot_rc_high | ff, 1.98 V, 125 C | high | 6.95 MHz (missed) | 1.772 MHz |

The kit's passive spread puts the two ends of the wide network 1.93 apart and of the narrow network 1.88 apart with the plates alone, against the 1.857 of both windows, and the body resistance and the MIM area alone already spread 1.857, so no centring of the network holds both ends without peaking. The design notes give the calculation in "Passive spread and the -3 dB window", and `doc/passive_spread.py` prints it for both modes. Over the crossings, you should therefore expect a -3 dB frequency from 6.95 to 13.38 MHz in the wide mode and from 1.772 to 3.244 MHz in the narrow mode, whose ends sit just inside its window. The untrimmed transimpedance stays from 8.25 to 12.10 kOhm at the crossings in both modes, inside its row.

| Common-mode phase margin, 2 pF ADC load | Wide | Narrow |
|---|---|---|
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 47.7 deg | 39.7 deg (missed) |
| fs_hot (fs, 1.62 V, 125 C) | 52.6 deg | 44.5 deg (missed) |

The common-mode loop's gain falls at 40 dB a decade into a phase dip near 10 MHz and then levels out near unity from about 14 to 50 MHz, so its margin depends on a few dB of gain there. Where the gain stays above unity across the dip the loop crosses over near 30 MHz with 80 degrees or more. The design notes record the three resizes of the CMFB's load in "The common-mode loop".

The thinnest margins that hold at the crossings are the following.

| Figure | Mode | Crossing | Value | Limit |
|---|---|---|---|---|
| Phase margin, 2 pF ADC load | wide | ff_hot_1v62 (ff, 1.62 V, 125 C, res and cap low) | 49.5 deg | at least 45 deg |
| Phase margin, 2 pF ADC load | narrow | ff_hot_1v62 | 45.0 deg | at least 45 deg |
| Gain at the phase dip | narrow | ff_hot_1v62 | 18.0 dB | at least 10 dB |
| Gain margin above crossover, no ADC load | wide | ss_cold_icm_plus5u_vocm_0v95 (ss_cold with +5 uA and vocm at 0.95 V) | 12.14 dB | at least 10 dB |
| Gain margin above crossover, no ADC load | narrow | ff_cold | 11.53 dB | at least 10 dB |
| Common-mode phase margin, 2 pF ADC load | wide | ss_cold_rc_low | 47.7 deg | at least 45 deg |
| Recovery settling | wide | ss_cold_icm_plus5u (ss_cold with +5 uA of common-mode input current) | 411 ns | at most 500 ns |
| Recovery settling | narrow | ss_hot (ss, 1.62 V, 125 C, res and cap high) | 753 ns | at most 2 us |
| THD | wide | fs_hot (fs, 1.62 V, 125 C) | -88.7 dBc | at most -60 dBc |
| THD | narrow | ss_cold_icm_plus5u | -80.0 dBc | at most -60 dBc |

The narrow mode's phase margin at ff_hot_1v62 leaves no room: it sits on its limit. It read 45.36 degrees before the CMFB, the bias and the top's routes were drawn, and the design notes record how the routes' lanes were ordered and narrowed to keep it there.

## Open items

The channel's sign-off (`signoff run signoff/saddle_sense.toml`) ends in SIGNOFF PASS, and so do the four drawn blocks' and the assembled top's. The project's own open items, in `signoff/pending`, are these.

* The wide -3 dB misses at the two passive extremes above are listed, not mended.
* The narrow common-mode phase margin misses at ss_cold_rc_low and fs_hot are listed, not mended, after three resizes of the CMFB's load.
* The offset stretch row is missed. A resize of the input pair and the stage-1 loads reached 0.64 mV over 50 samples on the schematic, but it made recovery take 527 ns at ss_cold and cut the phase margin to 47.7 degrees at ff_hot, so the current sizes stand. The design notes record the attempt in "Offset over 500 samples".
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

The assembled top, 475.9 um by 285.5 um, with the network at the left, the OTA above the lanes at the middle, the CMFB at the right and the bias under the OTA, as pictured by `make layout-picture` from the layout that `make layout` writes.

![saddle_ota layout](layout.png)

The drawn OTA, 231.4 um by 162.2 um, as pictured by `make layout-picture` from the layout that `make layout` writes.
