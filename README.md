# saddle-sense

saddle-sense is a current-input, second-order Rauch low-pass filter for the inductor-current telemetry channel of a multiphase buck controller. It turns a differential sense-FET mirror current of up to ±50 uA into a 1 Vpp differential output for a 50 MS/s ADC, with a 10 kOhm transimpedance and a -3 dB corner near 9.6 MHz. It is built on SKY130 for a 1.8 V supply (1.62 to 1.98 V) over -40 to 125 C, with no trim. A static input, `bw`, selects a narrow mode with a corner near 2.4 MHz for averaged-current telemetry, made by switching capacitance only, so the transimpedance is the same in both modes.

```
            saddle_sense
            +------------------+  vgp,vgn   +---------------------------+
 inp  ----->|  saddle_rauch    |----------->|  saddle_ota               |---+--> outp
 inn  ----->|  R_F R_1 C_F C_IN|<-----------|  stage 1 -> stage 2 ->    |---+--> outn
 bw   ----->|  narrow switches | outp,outn  |  stage 3 (class AB)       |   |
            +------------------+            |                           |   |
                                            |  LFB stage senses outputs |   |
                                            +---------------------------+   |
                                              ^ vcmc          ^ ibota        |
                                    +---------+------+   +----+--------+     |
                         vocm ----->|  saddle_cmfb   |   | saddle_bias |     |
                                    | R sense + amp  |<--| beta-mult.  |     |
                                    +----------------+   +-------------+     |
                                              ^---------- outp, outn --------+
```

The OTA is a fully differential three-stage amplifier with active-feedback compensation. A high-Gm local-feedback (LFB) stage senses the outputs through a 500 MHz coupling network and feeds the stage-1 outputs through an RC, stage 2 carries a pole-zero doublet and an in-band lag network, and a class-AB stage drives the outputs. The loop is conditionally stable: its phase dips below -180 degrees near 5 MHz with more than 30 dB of loop gain, and recovers to 61 to 71 degrees of phase margin at tt (53 degrees at worst over the corners) at a 79 to 113 MHz crossover, on the extracted OTA. The design is described in `doc/design_notes.rst`.

In the narrow mode the network switches in 4.8 pF of C_F a side, 4.6 pF across the inputs and 0.2 pF across the OTA inputs, through lvt NMOS switches driven by two inverters from `bw`. Each narrow C_F is switched at the summing node alone, with its other plate on the output, because a transmission gate at the output distorted the narrow mode at ss, 1.62 V, -40 C. While a capacitor is out, its plates are held at the inputs' common mode, the midpoint of two 1 MOhm taps.

The OTA is drawn by a klayout.db script (`layout/saddle_ota.py`, `make layout`) over the kit's Magic device generator. It is 231.4 um by 162.2 um (37,536 um2), with its input pair in common centroid (ABBA with dummies) and both halves mirrored about one axis. It passes DRC in the kit's KLayout deck and in Magic's full rules and LVS in netgen, and `signoff/saddle_ota.toml` ends in SIGNOFF PASS.

![saddle_ota layout](doc/layout.png)

## Results

Three runs give the figures below. The schematic column is from `make ci` at commit fd6e771, before the narrow mode, with every block on its schematic and estimated wire loads. The extracted column is from `make ci` on this revision, where every bench runs the OTA's extracted netlist (`signoff/saddle_sense.toml` gives `saddle_ota` its layout) and the network, the CMFB and the bias stay schematics with estimated wire loads, with the narrow mode's switches in place and `bw` low. The narrow column is from the same run with `bw` high, on the rows of the narrow mode. The two model columns are from `make budget` on this revision, where the Python model under `model/` rebuilds the channel in each mode from the extracted OTA's fitted two-port, its offset and noise, and the network measured as a six-port in the channel and fitted at each corner. A blank cell in a model column is a figure that the model does not give, and one in the narrow column a row that the narrow mode does not have. Each cell gives the figure at tt, then the worst of tt, ss_cold and ff_hot. Where a bench prints a figure for the 2 pF ADC load and for no ADC load, the worse one is given.

| Row | Limit | Schematic | Extracted OTA | Narrow mode, extracted OTA | Model | Narrow mode, model |
|---|---|---|---|---|---|---|
| -3 dB frequency | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.57 MHz; 7.63 (ss_cold) to 12.11 MHz (ff_hot) | 9.61 MHz; 7.65 (ss_cold) to 12.18 MHz (ff_hot) | 2.41 MHz; 1.93 (ss_cold) to 3.01 MHz (ff_hot) | 9.60 MHz; 7.64 (ss_cold) to 12.17 MHz (ff_hot) | 2.41 MHz; 1.93 (ss_cold) to 3.01 MHz (ff_hot) |
| Peaking | at most 1 dB | 0 dB; 0 dB | 0 dB; 0 dB | 0 dB; 0 dB | | |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | 9.998 kOhm | 9.995 kOhm | 9.998 kOhm | 9.996 kOhm |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm; 9.09 (ff_hot) to 10.99 kOhm (ss_cold) | 9.998 kOhm; 9.09 (ff_hot) to 10.99 kOhm (ss_cold) | 9.995 kOhm; 9.09 (ff_hot) to 10.98 kOhm (ss_cold) | 9.998 kOhm; 9.09 (ff_hot) to 10.99 kOhm (ss_cold) | 9.996 kOhm; 9.09 (ff_hot) to 10.98 kOhm (ss_cold) |
| Loop gain at 10 MHz | at least 12 dB (stretch 16 dB) | 28.6 dB; 25.3 dB (ss_cold) | 27.3 dB; 24.1 dB (ss_cold) | | | |
| Phase margin | at least 45 deg | 64.1 deg; 55.7 deg (ff_hot) | 61.3 deg; 52.9 deg (ff_hot) | 55.4 deg; 47.1 deg (ff_hot) | | |
| Gain at the phase dip | at least 10 dB | 33.8 dB; 33.8 dB (tt) | 31.1 dB; 30.4 dB (ff_hot) | 22.2 dB; 19.2 dB (ff_hot) | | |
| Gain margin above crossover | at least 10 dB | 11.5 dB; 10.8 dB (ss_cold) | 12.7 dB; 12.2 dB (ss_cold) | 13.3 dB; 12.5 dB (ss_cold) | | |
| Local-loop phase margin | at least 45 deg | 180 deg (never reaches unity); 145 deg (ss_cold) | 180 deg (never reaches unity); 160 deg (ss_cold) | 180 deg; 180 deg (never reaches unity) | | |
| Common-mode phase margin | at least 45 deg | 89.9 deg; 61.5 deg (ss_cold) | 92.6 deg; 56.6 deg (ss_cold) | 66.1 deg; 49.8 deg (ss_cold) | | |
| Recovery settling | at most 500 ns (narrow 2 us) | 194 ns; 344 ns (ss_cold) | 209 ns; 365 ns (ss_cold) | 509 ns; 663 ns (ss_cold) | | |
| Recovery ring | at most 2 mV | 0 mV; 0 mV | 0 mV; 0 mV | 0 mV; 0 mV | | |
| Start-up settling, both ramps (narrow with `bw` tied high) | at most 10 us | 0 us; 0 us | 0 us; 0 us | 0 us; 0 us | | |
| Offset sigma, 50 samples at tt | at most 1.5 mV (stretch 0.8 mV) | 0.92 mV | 1.27 mV | | 1.23 mV (24 OTA samples and 100 R_F at the network's ports) | 1.24 mV |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -107.3 dBc; -102.8 dBc (ss_cold) | -106.6 dBc; -101.9 dBc (ss_cold) | -98.3 dBc; -76.3 dBc (ss_cold) | | |
| Output noise, 1 kHz to 20 MHz, at tt | at most 150 uVrms | 124 uVrms | 128 uVrms | 80 uVrms | 128 uVrms | 80 uVrms |
| Supply current at tt | at most 3.0 mA | 1.87 mA | 1.86 mA | 1.86 mA | | |
| Sampling ring, the project's own row | at most 2 mV | 0 mV; 0.002 mV (ss_cold) | 0.001 mV; 0.003 mV (ss_cold) | 0.015 mV; 0.022 mV (ss_cold) | | |
| Change of `bw`, settling and ring, the project's own rows | at most 2 us and 2 mV | | 0.51 us and 0.001 mV; 0.66 us (ss_cold) and 0.024 mV (ff_hot) | | | |
| OTA phase margin, `signoff/saddle_ota.toml` | at least 45 deg | | 61.3 deg; 52.9 deg (ff_hot) | | | |
| Model -3 dB error (narrow, the project's own row) | at most 5 % | | | | 0.09 %; 0.10 % (ss_cold) | 0.000 %; 0.003 % (ss_cold) |

The narrow mode switches capacitance only, so its transimpedance is the wide mode's, and its corner is four times lower. Its rows are the project's own, in `signoff/saddle_sense.toml`, and run the same benches with `bw` high (`at = {bw = 1}`). The offset and the loop gain at 10 MHz have no narrow row, because the DC path is the same in both modes and the narrow band ends near 2.4 MHz. The change-of-`bw` rows come from the `mode` bench, which changes `bw` both ways with no input and at full-scale DC input, and once each way inside the five-times overload, where settling counts from the release. The narrow model's rows are the project's own too, and the model bench prints both modes in one run.

The sampling-ring row is the project's own: the `sampling` bench switches the 2 pF ADC load at 50 MS/s and checks that the response repeats from period to period. At the end of each 10 ns track phase the output is still 12.7 to 25.1 mV from its unswitched value at full scale on the extracted OTA in the wide mode. No limit covers it, and the ADC error budget in the datasheet carries it. The offset stretch limit of 0.8 mV is missed: 1.27 mV over the 50 samples of CI on the extracted OTA, and 1.16 mV over 500 samples (`make offset500`) on the network before the narrow mode, against 0.92 and 1.08 mV on the schematic. `make offset-terms` splits the offset into the terms of each device, and the design notes record the first attempt at the stretch limit. At the crossings outside CI (`make crossings` on this revision, extracted OTA, both modes) every row held except the -3 dB frequency at passive extremes: 13.54 MHz at ss, 1.62 V, -40 C and 13.14 MHz at ff, 1.98 V, -40 C with res and cap low, and 6.86 MHz at ff, 1.98 V, 125 C with res and cap high, in the wide mode, and 3.277 and 3.275 MHz at the first two in the narrow mode. The kit's passive spread is wider than either window, so no centring of the network holds both ends, as the design notes show. The thinnest margins at the crossings were a phase margin of 51.1 degrees in the wide mode and 45.4 degrees in the narrow mode (both at ff, 1.62 V, 125 C), a wide recovery of 428 ns (fs, 1.62 V, 125 C) and a narrow THD of -61.7 dBc (ss_cold with +5 uA of common-mode input current). `make narrow-review` runs the narrow mode's loop and THD where its switches are weakest and its load heaviest, and its figures are in the design review. Every unmet row and every part not built yet is listed in `signoff/pending`.

The datasheet, `doc/datasheet.md`, gives every figure of both modes with its source (model, schematic or extracted) and its run, the model's figures, the crossings and the error budget of a 50 MS/s converter at 10 and 12 bits in each mode.

The channel has no logic beyond the two inverters that drive the narrow mode's switches from `bw`, so there is no logic bench and no digital flow.

## Running it

You need the machine's `ngspice` (45), Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv` (Debian's python3-venv), GNU make, and `signoff`, the project's sign-off command. `make tools` checks for each of them and names what is missing, and every target below runs it first. `signoff` is a tool that this project needs but does not contain. Only a run that ends in SIGNOFF PASS is signed off. The channel ends in SIGNOFF OPEN today, because everything that fails is on the pending list, and the drawn OTA ends in SIGNOFF PASS.

On a fresh machine, run the channel's `ac` bench at the typical corner, which prints its figures:

```
make ac
```

and run the tests, which is the command that CI calls:

```
make ci
```

`make ci` builds a Python environment in `.venv` from `requirements.txt`, runs the measurement tests with pytest, draws the OTA with `make layout`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Any other bench runs at tt with `make BENCH` (for example `make loop`, `make mode` or `make model`), in both modes where the bench has narrow rows, and draws the OTA first if its GDS is missing. `make plots` redraws the plots in `doc/`. `make budget` runs the `model` and `sampling` benches at the three CI corners and rewrites the model and budget tables of the datasheet and `doc/adc_budget.png`.

`make crossings` runs the `ac`, `loop`, `recovery`, `startup` and `thd` benches once at each crossing outside CI (the corners of `crossings/saddle_sense.toml`) in both modes, three runs at a time with the two modes of each run side by side, and rewrites `doc/crossings.rst` with every figure and signoff's verdict for each row. It takes about 15 minutes and 83 CPU minutes on the extracted OTA, and it fails if any run fails or prints a figure short in either mode. A missed row does not make it fail, because the -3 dB frequency is known to miss at passive extremes in both modes. `make narrow-review` runs the narrow mode's `loop` at three crossings and its `thd` at two, and fails on a missed row.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | current input | mirror current, up to ±50 uA differential full scale |
| outp, outn | output | 1 Vpp differential full scale at vocm, into 2 pF each side |
| vocm | input | output common-mode reference, 0.85 to 0.95 V, gate load only |
| bw | input (1.8 V CMOS) | bandwidth: low for the wide mode, high for the narrow mode, gate load only |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The IP has no enable. `bw` is static and may change while the channel runs, which then settles within 0.66 us at every CI corner. Tie it to vdd or to vss where the mode never changes. The bias starts with the supply.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (`saddle_rauch`, `saddle_ota`, `saddle_cmfb`, `saddle_bias`) and the top `saddle_sense` |
| `bench/` | one ngspice deck a bench, the mirror model, and the measurement code the post scripts use |
| `model/` | the Python model of the channel (`channel.py`), the network's six-port and its fit (`network.py`), the OTA's rational fit (`fit.py`), the ADC error budget (`budget.py`) and the `model` bench (`bench.py`) with its block-bench decks |
| `layout/` | `saddle_ota.py`, the klayout.db script that draws the OTA into `build/layout/` |
| `signoff/` | the configurations of the channel and of the drawn OTA, the limits copied from the lock, and `pending` |
| `crossings/` | the configuration of the crossings outside CI, which `make crossings` runs |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for the planted faults |
| `doc/` | the datasheet, design notes, the design review table, the ADC error budget script, the crossing table and the passive-spread calculation with their scripts, and the plots and layout picture with the scripts that draw them |
