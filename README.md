# saddle-sense

saddle-sense is a current-input, second-order Rauch low-pass filter for the inductor-current telemetry channel of a multiphase buck controller. It turns a differential sense-FET mirror current of up to ±50 uA into a 1 Vpp differential output for a 50 MS/s ADC, with a 10 kOhm transimpedance and a -3 dB corner near 9.6 MHz. It is built on SKY130 for a 1.8 V supply (1.62 to 1.98 V) over -40 to 125 C, with no trim.

```
            saddle_sense
            +------------------+  vgp,vgn   +---------------------------+
 inp  ----->|  saddle_rauch    |----------->|  saddle_ota               |---+--> outp
 inn  ----->|  R_F R_1 C_F C_IN|<-----------|  stage 1 -> stage 2 ->    |---+--> outn
            +------------------+ outp,outn  |  stage 3 (class AB)       |   |
                                            |  LFB stage senses outputs |   |
                                            +---------------------------+   |
                                              ^ vcmc          ^ ibota        |
                                    +---------+------+   +----+--------+     |
                         vocm ----->|  saddle_cmfb   |   | saddle_bias |     |
                                    | R sense + amp  |<--| beta-mult.  |     |
                                    +----------------+   +-------------+     |
                                              ^---------- outp, outn --------+
```

The OTA is a fully differential three-stage amplifier with active-feedback compensation. A high-Gm local-feedback (LFB) stage senses the outputs through a 500 MHz coupling network and feeds the stage-1 outputs through an RC, stage 2 carries a pole-zero doublet and an in-band lag network, and a class-AB stage drives the outputs. The loop is conditionally stable: its phase dips below -180 degrees near 5 MHz with about 35 dB of loop gain, and recovers to 64 to 75 degrees of phase margin at tt (56 degrees at worst over the corners) at a 90 to 130 MHz crossover. The design is described in `doc/design_notes.rst`.

## Results

Every figure below is from one whole sign-off run, `make ci` (`signoff run signoff/saddle_sense.toml`), on the schematic netlists with estimated wire loads. The OTA is drawn and signed off on its own (`signoff/saddle_ota.toml`, phase margin on its extracted netlist), but the channel's configuration still simulates every block from its schematic, so no figure in this table comes from an extracted layout. The model is not built yet. Where a bench prints a figure for the 2 pF ADC load and for no ADC load, the worse one is given.

| Row | Limit | tt | Worst of tt, ss_cold, ff_hot | Source |
|---|---|---|---|---|
| -3 dB frequency | 7 to 13 MHz | 9.57 MHz | 7.63 MHz (ss_cold), 12.11 MHz (ff_hot) | schematic |
| Peaking | at most 1 dB | 0 dB | 0 dB | schematic |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | | schematic |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm | 9.09 kOhm (ff_hot), 10.99 kOhm (ss_cold) | schematic |
| Loop gain at 10 MHz | at least 12 dB (stretch 16 dB) | 28.6 dB | 25.3 dB (ss_cold) | schematic |
| Phase margin | at least 45 deg | 64.1 deg | 55.7 deg (ff_hot) | schematic |
| Gain at the phase dip | at least 10 dB | 33.8 dB | 33.8 dB (tt) | schematic |
| Gain margin above crossover | at least 10 dB | 11.5 dB | 10.8 dB (ss_cold) | schematic |
| Local-loop phase margin | at least 45 deg | 180 deg (never reaches unity) | 145 deg (ss_cold) | schematic |
| Common-mode phase margin | at least 45 deg | 89.9 deg | 61.5 deg (ss_cold) | schematic |
| Recovery settling | at most 500 ns | 194 ns | 344 ns (ss_cold) | schematic |
| Recovery ring | at most 2 mV | 0 mV | 0 mV | schematic |
| Start-up settling | at most 10 us | 0 us | 0 us | schematic |
| Offset sigma, 50 samples | at most 1.5 mV (stretch 0.8 mV) | 0.92 mV | | schematic |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -107.3 dBc | -102.8 dBc (ss_cold) | schematic |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 124 uVrms | | schematic |
| Supply current | at most 3.0 mA | 1.87 mA | | schematic |
| Sampling ring, the project's own row | at most 2 mV | 0 mV | 0.002 mV (ss_cold) | schematic |
| Model -3 dB error | at most 5 % | not built | | |

The sampling-ring row is the project's own: the `sampling` bench switches the 2 pF ADC load at 50 MS/s and checks that the response repeats from period to period. At the end of each 10 ns track phase the output is still 7 to 22 mV from its unswitched value, which no limit covers yet. The offset stretch limit of 0.8 mV is missed (0.92 mV over 50 samples, 1.08 mV over 500 samples from `make offset500`). `make offset-terms` splits the offset into the terms of each device, and the design notes record the first attempt at the stretch limit. At the crossings outside CI every row holds except the -3 dB frequency at three passive extremes (13.43 MHz at ss, 1.62 V, -40 C and 13.08 MHz at ff, 1.98 V, -40 C with res and cap low, and 6.87 MHz at ff, 1.98 V, 125 C with res and cap high). The kit's passive spread is wider than the 7 to 13 MHz window there, so no centring of the network holds both ends, as the design notes show. Every unmet row and every part not built yet is listed in `signoff/pending`.

## Running it

You need the machine's `ngspice` (45), the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool that this project needs but does not contain. Only a run that ends in SIGNOFF PASS is signed off. The channel ends in SIGNOFF OPEN today, because everything that fails is on the pending list.

On a fresh machine, run the channel's `ac` bench at the typical corner, which prints its figures:

```
make ac
```

and run the tests, which is the command that CI calls:

```
make ci
```

`make ci` builds a Python environment in `.venv` from `requirements.txt`, runs the measurement tests with pytest, draws the OTA with `make layout`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The layout needs Magic and KLayout's Python module (`$PYTHON_EXE`) as well. Any other bench runs at tt with `make BENCH` (for example `make loop`), and `make plots` redraws the plots in `doc/`.

`make crossings` runs the `ac`, `loop`, `recovery`, `startup` and `thd` benches once at each crossing outside CI (the corners of `crossings/saddle_sense.toml`), three runs at a time, and rewrites `doc/crossings.rst` with every figure and signoff's verdict for each row. It takes about 3 minutes and 9 CPU minutes, and it fails if any run fails or prints a figure short. A missed row does not make it fail, because the -3 dB frequency is known to miss at three passive extremes.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | current input | mirror current, up to ±50 uA differential full scale |
| outp, outn | output | 1 Vpp differential full scale at vocm, into 2 pF each side |
| vocm | input | output common-mode reference, 0.85 to 0.95 V, gate load only |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The IP has no enable and no digital input. The bias starts with the supply.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (`saddle_rauch`, `saddle_ota`, `saddle_cmfb`, `saddle_bias`) and the top `saddle_sense` |
| `bench/` | one ngspice deck a bench, the mirror model, and the measurement code the post scripts use |
| `layout/` | `saddle_ota.py`, the klayout.db script that draws the OTA into `build/layout/` |
| `signoff/` | the configurations of the channel and of the drawn OTA, the limits copied from the lock, and `pending` |
| `crossings/` | the configuration of the crossings outside CI, which `make crossings` runs |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for the planted faults |
| `doc/` | design notes, the design review table, the crossing table and the passive-spread calculation with their scripts, and plots with the script that draws them |
