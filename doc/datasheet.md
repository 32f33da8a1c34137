# saddle-sense datasheet

saddle-sense is a current-input, second-order Rauch low-pass filter for the inductor-current telemetry channel of a multiphase buck controller. You drive it with the differential current of a sense-FET mirror, and it gives you a differential voltage for a 50 MS/s ADC. A full scale of ±50 uA in gives 1 Vpp differential out through a transimpedance of 10 kOhm, and the -3 dB frequency is 9.61 MHz at the typical corner (`make ci` on this revision, extracted OTA). It is built on SKY130 for a 1.8 V supply (1.62 to 1.98 V) over -40 to 125 C, and it has no trim. A static input, `bw`, selects a narrow mode with a corner near 2.4 MHz and the same transimpedance. This datasheet gives the wide mode (`bw` low), which is the specification's, and the README gives the narrow mode's figures.

## How it works

Each half of the channel is a multiple-feedback section around a fully differential OTA. The input current enters a node that carries C_IN to ground, R_1 joins that node to the OTA input, C_F joins the OTA input to the opposite output, and R_F returns that output to the input node. With vod = v(outp) - v(outn) and iid = i(inp) - i(inn), both currents flowing into the pins, the channel gives

    Z(s) = vod / iid = R_F / (1 + s C_F (R_1 + R_F) + s^2 R_F R_1 C_F C_IN)

with R_F = 10 kOhm. A current into inp raises outp. The mirror's own 2 pF on each input is part of C_IN, so the -3 dB frequency holds for a source close to 200 kOhm in parallel with 2 pF on each side.

The OTA has three stages and active-feedback compensation. A high-Gm local-feedback stage senses the outputs and feeds the stage-1 outputs through an RC, and a class-AB stage drives the outputs. The loop is conditionally stable. In `make ci` on this revision (extracted OTA) its phase dips below -180 degrees near 5 MHz with at least 30.4 dB of loop gain at the three CI corners, and it recovers to a phase margin of 52.9 degrees or more, with a crossover of 79 to 113 MHz at tt. A common-mode feedback amplifier holds the output common mode at vocm, and a beta-multiplier bias starts with the supply.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | current input | mirror current, ±50 uA differential full scale |
| outp, outn | output | 1 Vpp differential full scale about vocm, into 2 pF each side |
| vocm | input | output common-mode reference, gate load only |
| bw | input (1.8 V CMOS) | bandwidth: low for the wide mode, high for the narrow mode; gate load only |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The IP has no enable. `bw` drives two inverters inside the network and no other logic. It may change while the channel runs, and the channel settles within 0.66 us of a change at every CI corner (`mode` bench, `make ci` on this revision).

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

The figures below are from `make ci` on this revision. In that run every bench uses the OTA's extracted netlist, taken from its drawn layout, while the feedback network, the CMFB and the bias stay schematics with estimated wire loads. The Source column marks such a figure "extracted" and a figure from a run with every block on its schematic "schematic". Each row gives the figure at tt (tt, 1.8 V, 27 C) and the worst of the three CI corners, where ss_cold is ss, 1.62 V, -40 C with res and cap high, and ff_hot is ff, 1.98 V, 125 C with res and cap low. Where a bench prints a figure for the 2 pF ADC load and for no ADC load, the worse one is given. Every limit is the specification's, apart from the sampling ring row, which is the project's own. A stretch row is printed and gates nothing.

| Row | Limit | At tt | Worst corner | Status | Source |
|---|---|---|---|---|---|
| -3 dB frequency | 7 to 13 MHz | 9.61 MHz | 7.65 MHz (ss_cold), 12.18 MHz (ff_hot) | met | extracted |
| Peaking | at most 1 dB | 0 dB | 0 dB | met | extracted |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | held at tt alone | met | extracted |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm | 9.09 kOhm (ff_hot), 10.99 kOhm (ss_cold) | met | extracted |
| Loop gain at 10 MHz | at least 12 dB | 27.3 dB | 24.1 dB (ss_cold) | met | extracted |
| Loop gain at 10 MHz, stretch | at least 16 dB | 27.3 dB | 24.1 dB (ss_cold) | met | extracted |
| Phase margin | at least 45 deg | 61.3 deg | 52.9 deg (ff_hot) | met | extracted |
| Gain at the phase dip | at least 10 dB | 31.1 dB | 30.4 dB (ff_hot) | met | extracted |
| Gain margin above crossover | at least 10 dB | 12.7 dB | 12.2 dB (ss_cold) | met | extracted |
| Local-loop phase margin | at least 45 deg | 180 deg | 160 deg (ss_cold) | met | extracted |
| Common-mode phase margin | at least 45 deg | 92.6 deg | 56.6 deg (ss_cold) | met | extracted |
| Recovery settling | at most 500 ns | 209 ns | 365 ns (ss_cold) | met | extracted |
| Recovery ring | at most 2 mV | 0 mV | 0 mV | met | extracted |
| Start-up settling | at most 10 us | 0 us | 0 us | met | extracted |
| Offset sigma, 50 samples | at most 1.5 mV | 1.27 mV | held at tt alone | met | extracted |
| Offset sigma, 50 samples, stretch | at most 0.8 mV | 1.27 mV | held at tt alone | missed | extracted |
| Offset terms, root sum of squares, before the narrow mode | no limit | 1.09 mV | held at tt alone | | schematic |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -106.6 dBc | -101.9 dBc (ss_cold) | met | extracted |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 128 uVrms | held at tt alone | met | extracted |
| Supply current | at most 3.0 mA | 1.86 mA | held at tt alone | met | extracted |
| Model -3 dB error | at most 5 % | 0.10 % | 0.11 % (ff_hot) | met | model against extracted |
| Model -3 dB frequency, the project's own row | 7 to 13 MHz | 9.60 MHz | 7.64 MHz (ss_cold) | met | model |
| Model output noise, the project's own row | at most 150 uVrms | 128.2 uVrms | held at tt alone | met | model |
| Sampling ring, the project's own row | at most 2 mV | 0.001 mV | 0.003 mV (ss_cold) | met | extracted |
| Change of bw, settling, the project's own row | at most 2 us | 0.51 us | 0.66 us (ss_cold) | met | extracted |
| Change of bw, ring, the project's own row | at most 2 mV | 0.001 mV | 0.024 mV (ff_hot) | met | extracted |
| OTA phase margin, the drawn OTA's row | at least 45 deg | 61.3 deg | 52.9 deg (ff_hot) | met | extracted |

Note the following about some of the rows.

* The local loop never reaches unity gain at tt, and the `local` bench prints 180 degrees for such a loop.
* A start-up of 0 us means that the outputs have settled by the time the supply ramp ends.
* The noise and offset rows were run again by `make plots` on this revision (extracted OTA, tt), which gave 128.1 uVrms and a sigma of 1.27 mV over the same 50 samples. Over 500 samples (`make offset500`, extracted OTA) the sigma was 1.16 mV on the network before the narrow mode, and that run has not been repeated since.
* The offset terms are from `make offset-terms` on the network before the narrow mode, which runs at tt on the schematic because the extracted OTA has no device names to probe. The stage-1 loads gave 0.77 mV, the input pair 0.73 mV, R_F 0.21 mV and all other devices 0.15 mV.
* The change-of-bw rows come from the `mode` bench, which changes `bw` both ways with no input and at full-scale DC input, and once each way inside the five-times overload, where settling counts from the release. The longest settling is after an overload.
* The sampling ring row switches the 2 pF ADC load at 50 MS/s and checks that the output repeats from period to period. At the end of each 10 ns track phase the output is still 12.7 to 25.1 mV from its unswitched value at full scale (`make ci` on this revision, extracted OTA). No limit covers it, and the ADC error budget below carries it.
* The three model rows come from the `model` bench in the same run. The model's two rows of its own hold its -3 dB frequency and its output noise to the specification's limits for the channel.
* The OTA phase margin row belongs to the drawn OTA's own configuration (`signoff run signoff/saddle_ota.toml` in `make ci`), which also requires zero DRC errors and an LVS match and ends in SIGNOFF PASS.

## Model of errors and noise

The Python model under `model/` rebuilds the channel at each corner from parts measured at that corner, and it gives you the offset, noise and error budget that the transistor benches do not. The `model` bench (`model/bench.py`) runs its block benches through the corner's device models and the netlists that every other bench uses, so the OTA is its extracted netlist here too.

* The OTA's differential two-port is measured in the channel, at the channel's own operating point and loads. Currents are injected at the gates and at the outputs in turn, ammeters at the OTA's pins give Y11, Y21 and Y22, and one vector fit finds their common poles and each one's residues. Y12 is left out, because it stays under 0.1 % of the admittance of C_F up to 20 MHz.
* Every device of the feedback network is simulated alone, for R_F, R_1 and their capacitance to the substrate, C_F and C_IN, and for the loads that the narrow mode's parts put on the network's pins in the wide mode: the off switches, the 1 MOhm input taps, and the narrow C_F in series with its plate node on each output. 200 copies of R_F with the kit's mismatch give its sigma.
* The OTA alone, with its CMFB and bias, has its gates at the channel's input common mode and a noiseless servo that nulls its output. Driven from four noiseless source impedances in turn (none, 2 kOhm, 8 kOhm, and 8 kOhm with 2 pF across it, in each gate line), it gives the OTA's input noise voltage, its input noise current and their correlation. Over 24 mismatch samples with fixed seeds (sample k uses seed k), it gives the OTA's input offset.
* The whole channel's AC gives the transistors' -3 dB frequency, which the model must match within 5 %.

The model then solves the six nodal equations of the channel, with the mirror's 200 kOhm and 2 pF on each input and the 2 pF load on each output. The output offset adds the OTA's offset at the DC noise gain and the mismatch of the two R_F, which carry the feedback current. The output noise adds the OTA's correlated input noise voltage and current, each at its own gain to the output, and the thermal noise of R_F, R_1, the input taps and the mirror's resistors.

The tables below are written by `doc/adc_budget.py` from `make budget` on this revision (extracted OTA), which runs the `model` and `sampling` benches at the three CI corners.

<!-- budget tables: generated by doc/adc_budget.py from `make budget` -->

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB frequency, transistors (MHz) | 9.610 | 7.647 | 12.184 |
| -3 dB frequency, model (MHz) | 9.601 | 7.641 | 12.171 |
| Model -3 dB error (%) | 0.097 | 0.094 | 0.113 |
| Output noise, 1 kHz to 20 MHz, model (uVrms) | 128.2 | 115.3 | 145.9 |
| OTA input offset sigma, 24 samples (mV) | 1.14 | 1.27 | 1.03 |
| OTA DC gain (dB) | 75.3 | 75.5 | 71.8 |

The OTA's poles at tt lie at 1.32 MHz, 2.65 MHz, 6.52 MHz, 14 MHz, 44.9 MHz, 248 MHz, 428 MHz, 517 MHz, 657 MHz, 1234 MHz, 1699 MHz, 4975 MHz, 10529 MHz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Droop at 5 MHz (%) | 7.52 | 13.27 | 3.60 |
| Gain at 45 MHz (dB) | -22.3 | -25.9 | -18.6 |
| Sampled noise, 1 kHz to 500 MHz (uVrms) | 342 | 284 | 421 |
| Output offset sigma (mV) | 1.22 | 1.37 | 1.10 |
| Error at the end of the track phase, full scale (mV) | 19.3 | 25.1 | 12.7 |

| Error at a full-scale code (LSB) | 10 bit, tt | 10 bit, ss_cold | 10 bit, ff_hot | 12 bit, tt | 12 bit, ss_cold | 12 bit, ff_hot |
|---|---|---|---|---|---|---|
| Droop at 5 MHz | 38.5 | 67.9 | 18.4 | 154.0 | 271.6 | 73.7 |
| Full-scale tone at 45 MHz, aliased | 39.3 | 26.0 | 60.4 | 157.2 | 104.3 | 241.7 |
| End of the track phase | 19.7 | 25.6 | 13.0 | 79.0 | 102.6 | 52.1 |
| Offset, 3 sigma | 3.8 | 4.2 | 3.4 | 15.0 | 16.9 | 13.5 |
| Noise, rms | 0.4 | 0.3 | 0.4 | 1.4 | 1.2 | 1.7 |
| Sum | 101.6 | 124.0 | 95.6 | 406.6 | 496.5 | 382.8 |

<!-- end of the generated budget tables -->

The OTA's input noise current is small (0.16 pA/sqrt(Hz) at 10 MHz at tt, `make budget`), but it is almost fully correlated with the noise voltage, in quadrature with it. Driven into the network's impedance at the gates, it raises the OTA's share of the output noise above 3 MHz. With it, the model's output noise at tt is 128.2 uVrms against 128.1 uVrms from the `noise` bench (`make ci` on this revision).

## ADC error budget

The budget is for a 50 MS/s converter of 10 or 12 bits over 1 Vpp differential (one LSB is 0.98 mV or 0.24 mV). The band is taken as DC to 5 MHz, a tenth of the sampling rate. Each error is given in LSB at a full-scale code, and the plot gives it against the code.

* Droop is the gain lost at 5 MHz. It grows with the distance of the code from mid-scale.
* Aliasing is the gain at 45 MHz, where a tone folds onto the 5 MHz band edge. The table gives the alias of a full-scale tone there.
* The error at the end of the track phase is the `sampling` bench's figure at full scale, and it is taken to shrink in proportion towards mid-scale, where the sampling capacitor is reset to the output's own common mode.
* Offset is three sigma of the model's output offset, the same at every code.
* Noise is the rms of the whole output noise, 1 kHz to 500 MHz, because the converter folds every frequency into its first Nyquist zone.

The sum adds the five terms as they stand. Droop and the track-phase error are gain errors that a system calibration of the gain removes, while offset is removed by a calibration of the zero.

![ADC error budget](adc_budget.png)

## Crossings

Outside CI, `make crossings` runs the `ac`, `loop`, `recovery`, `startup` and `thd` benches once at each of 14 crossings of the specification's ranges. These are the passive extremes against the transistor corners, sf and fs at 1.62 V at both ends of the temperature range, and ss_cold with ±5 uA of common-mode input current and vocm at 0.85 and 0.95 V. The figures in this section are from `make crossings` on the extracted OTA, as recorded on the page "Crossing runs", on the network before the narrow mode, and the crossings have not been run again since. Every row holds at every crossing, except the -3 dB frequency at three passive extremes.

| Crossing | Process, supply, temperature | res and cap | -3 dB frequency |
|---|---|---|---|
| ss_cold_rc_low | ss, 1.62 V, -40 C | low | 13.54 MHz |
| ff_cold | ff, 1.98 V, -40 C | low | 13.16 MHz |
| ff_hot_rc_high | ff, 1.98 V, 125 C | high | 6.90 MHz |

The kit's passive spread puts the two ends of the feedback network 1.92 apart, against the 1.857 of the 7 to 13 MHz window, so no centring of the network holds both ends. The design notes give the calculation in "Passive spread and the -3 dB window". Over the crossings, you should therefore expect a -3 dB frequency from 6.90 to 13.54 MHz. The untrimmed transimpedance stays from 8.26 to 12.10 kOhm at the crossings, inside its row.

The thinnest margins at the crossings are the following.

| Figure | Crossing | Value | Limit |
|---|---|---|---|
| Phase margin | ff_hot_1v62 (ff, 1.62 V, 125 C, res and cap low), 2 pF ADC load | 53.0 deg | at least 45 deg |
| Gain margin above crossover | ss_cold_vocm_0v95 (ss_cold with vocm at 0.95 V), no ADC load | 11.04 dB | at least 10 dB |
| Recovery settling | ss_cold_icm_plus5u (ss_cold with +5 uA of common-mode input current) | 425 ns | at most 500 ns |
| THD | fs_hot (fs, 1.62 V, 125 C) | -88.4 dBc | at most -60 dBc |

## Open items

The channel's sign-off (`signoff run signoff/saddle_sense.toml`) ends in SIGNOFF OPEN, because every row that it misses is on the pending list (`signoff/pending`). The open items are these.

* The three -3 dB misses at the passive extremes above are listed, not mended.
* The offset stretch row is missed. A resize of the input pair and the stage-1 loads reached 0.64 mV over 50 samples on the schematic, but it made recovery take 527 ns at ss_cold and cut the phase margin to 47.7 degrees at ff_hot, so the current sizes stand. The design notes record the attempt in "Offset over 500 samples".
* One planted circuit fault, a swapped CMFB sense, is not caught by the transimpedance row on the extracted OTA. It latches both outputs at 1.69 V, where the differential loop still works and the transimpedance reads 9.86 kOhm at tt. The same fault fails the start-up row, which is kept as a second entry.
* signoff starts ngspice with its model checks off, so a device in a model bin that the kit refuses would pass silently. A test finds the operating point of the channel at each CI corner and each crossing with the checks on in its place.
* The model covers the wide mode alone, the crossings have not run with the narrow mode in place, and this datasheet has no narrow column yet.

## Plots

Each plot names its run at its foot. The first five are drawn by `make plots`, which runs the benches at tt on the extracted OTA and then `doc/plots.py`.

![Channel transimpedance](channel_response.png)

The channel's transimpedance against frequency, from the `ac` bench, with the model's from the `model` bench over it.

![Differential loop gain](loop_gain.png)

The differential loop gain and phase with the 2 pF ADC load and without it, from the `loop` bench. You can see the phase dip below -180 degrees near 5 MHz and its recovery before crossover.

![Output noise density](noise_density.png)

The differential output noise density from 1 kHz to 20 MHz, from the `noise` bench. It falls from 56 nV/sqrt(Hz) at 1 kHz to 23 nV/sqrt(Hz) in band and rises to 31 nV/sqrt(Hz) near 12 MHz, where R_1's noise is shaped up near the band edge. The dashed curve is the model's, from the `model` bench.

![Offset histogram](offset_histogram.png)

The differential output offset of the 50 mismatch samples of the `op` bench (`signoff sim signoff/saddle_sense.toml op --corner tt --samples 50`). The samples lie from -4.29 to 3.30 mV with a mean of 0.13 mV.

![Recovery](recovery.png)

The outputs and their common mode through a 2 us overload of 250 uA and its release, from the `recovery` bench.

![saddle_ota layout](layout.png)

The drawn OTA, 231.4 um by 162.2 um, as pictured by `make layout-picture` from the layout that `make layout` writes.
