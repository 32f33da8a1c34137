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

The OTA is a fully differential three-stage amplifier with active-feedback compensation. A high-Gm local-feedback (LFB) stage senses the outputs through a 500 MHz coupling network and feeds the stage-1 outputs through an RC, stage 2 carries a pole-zero doublet and an in-band lag network, and a class-AB stage drives the outputs. The loop is conditionally stable: its phase dips below -180 degrees near 5 MHz with more than 26 dB of loop gain, and recovers to 59 to 69 degrees of phase margin at tt (50 degrees at worst over the corners) at a 77 to 108 MHz crossover, with every block extracted. The design is described in `doc/design_notes.rst`.

The CMFB senses the output common mode through two 50 kOhm res_high_po resistors and compares it with vocm in an lvt pair whose loads are 15 uA current sources beside 5 uA diodes, so its gain rests on no cancellation of currents. Its output vcmc drives the output stage's direct common-mode devices, and the class-AB gates through 100 kOhm, so above about 1.3 MHz the common-mode loop sees one path only. The LFB stage's gate bias vbl is held by 0.5 pF, which keeps the LFB stage out of the common-mode loop. The common-mode loop crosses over at 9 to 51 MHz, with a phase margin of at least 75.6 degrees at the CI corners and 70.2 degrees on the worst of CI's 20 mismatch samples (`make ci` on this revision), and 59.1 degrees at the worst crossing (`make crossings` on this revision), in both modes and with every block extracted.

In the narrow mode the network switches in 4.6 pF of C_F a side, 4.8 pF across the inputs and 0.5 pF behind 4 kOhm a side across the OTA inputs, through transmission gates of lvt devices driven by two inverters from `bw`. The PMOS of each gate carries the switch where the common mode sits high at ss, 1.62 V, -40 C and an lvt NMOS is below threshold. Each narrow C_F is switched at the summing node alone, with its other plate on the output, because a transmission gate at the output distorted the narrow mode at ss, 1.62 V, -40 C. While a capacitor is out, its plates are held at the inputs' common mode, the midpoint of two 1 MOhm taps. The branch across the OTA inputs turns resistive above about 40 MHz, so it leads the feedback factor at the narrow loop's crossover instead of loading the outputs.

Every block is drawn by a klayout.db script of its own (`layout/saddle_rauch.py`, `layout/saddle_ota.py`, `layout/saddle_cmfb.py` and `layout/saddle_bias.py`) over the kit's Magic device generator, with their shapes, via stacks, device calls, pins and schematic reader in `layout/primitives.py`. Each script but the OTA's takes every device, size and net from the block's schematic. `layout/saddle_sense.py` places the four blocks and joins them with straight wires into the top cell `saddle_sense`, 489.4 um by 288.1 um (140,984 um2), with the network at the left, the OTA to its right with its inputs facing it, the CMFB beyond the OTA and the bias under the OTA.

| Block | Size | Matching |
|---|---|---|
| Network | 160.6 by 277.5 um (44,576 um2) | R_F and R_1 of both sides interdigitated in one row between dummies, the narrow gate branch's resistors after it, the C_F plates of both sides, fixed and narrow, on a common-centroid array with their top plates on the summing side and no metal under them |
| OTA | 231.4 by 162.2 um (37,536 um2) | input pair in common centroid (ABBA with dummies), both halves mirrored about one axis, vgp, vgn, vcmc and ibias on its bottom edge, outputs, sense inputs and rails on both sides |
| CMFB | 73.8 by 74.1 um (5,468 um2) | sense resistors interdigitated in six strips each between dummies, the pair as BAAB with dummies, the load sources outside the diodes with their reference between |
| Bias | 147.9 by 26.3 um (3,890 um2) | the 1:4 pair as one common-centroid row with its resistor beside it, the PMOS mirrors in one row with dummies |

Each block passes DRC in the kit's KLayout deck and in Magic's full rules and LVS in netgen in a configuration of its own, and so does the whole top in `signoff/saddle_top.toml`, which also checks its LEF. The channel's configuration and the four blocks' end in SIGNOFF PASS, and the top's in SIGNOFF OPEN, on two rows of its own that are listed in `signoff/pending`. `make` builds the top's GDS, its LEF (`build/layout/saddle_sense.lef`, with the gate areas of `bw` and `vocm`) and its extracted netlist (`build/extracted/saddle_sense.spice`). The datasheet gives the pins and the views.

![saddle_sense layout](doc/layout_top.png)

![saddle_ota layout](doc/layout.png)

![saddle_rauch layout](doc/layout_rauch.png)

## Results

Four runs give the figures below. The schematic column is from `make ci` at commit fd6e771, before the narrow mode, with every block on its schematic and estimated wire loads. The extracted column is from `make ci` on this revision, where every bench of the channel runs the extracted netlists of all four blocks (`signoff/saddle_sense.toml` gives each its layout), and the benches that break a loop inside the channel add the routes of the assembled top as wire loads, with `bw` low. The narrow column is from the same run with `bw` high, on the rows of the narrow mode. The top column is from the same run of `signoff/saddle_top.toml`, which simulates the whole assembled top, extracted flat, at its ports. The two model columns are from the `model` bench of the same `make ci` run, where the Python model under `model/` rebuilds the channel in each mode from the extracted OTA's fitted two-port, its offset and noise, and the extracted network measured as a six-port in the channel and fitted at each corner. A blank cell in a model or top column is a figure that it does not give, and one in the narrow column a row that the narrow mode does not have. Each cell gives the figure at tt, then the worst of tt, ss_cold and ff_hot. Where a bench prints a figure for the 2 pF ADC load and for no ADC load, the worse one is given.

| Row | Limit | Schematic | All blocks extracted | Narrow mode, extracted | Whole top extracted (wide; narrow) | Model | Narrow mode, model |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | 7 to 13 MHz (narrow 1.75 to 3.25 MHz) | 9.57 MHz; 7.63 (ss_cold) to 12.11 MHz (ff_hot) | 9.56 MHz; 7.68 (ss_cold) to 11.99 MHz (ff_hot) | 2.40 MHz; 1.91 (ss_cold) to 2.99 MHz (ff_hot) | 9.50 MHz; 7.64 (ss_cold) to 11.91 MHz (ff_hot); 2.40 MHz; 1.91 (ss_cold) to 2.98 MHz (ff_hot) | 9.55 MHz; 7.68 (ss_cold) to 11.98 MHz (ff_hot) | 2.41 MHz; 1.91 (ss_cold) to 2.99 MHz (ff_hot) |
| Peaking | at most 1 dB | 0 dB; 0 dB | 0 dB; 0 dB | 0 dB; 0 dB | narrow 0 dB; 0 dB | | |
| Transimpedance at tt | 9.7 to 10.3 kOhm | 9.998 kOhm | 9.998 kOhm | 9.995 kOhm | | 9.999 kOhm | 9.996 kOhm |
| Transimpedance, untrimmed | 8.0 to 12.5 kOhm | 9.998 kOhm; 9.09 (ff_hot) to 10.99 kOhm (ss_cold) | 9.998 kOhm; 9.09 (ff_hot) to 10.99 kOhm (ss_cold) | 9.995 kOhm; 9.09 (ff_hot) to 10.98 kOhm (ss_cold) | | | |
| Loop gain at 10 MHz | at least 12 dB (stretch 16 dB) | 28.6 dB; 25.3 dB (ss_cold) | 27.7 dB; 24.4 dB (ss_cold) | | | | |
| Phase margin | at least 45 deg | 64.1 deg; 55.7 deg (ff_hot) | 59.3 deg; 50.3 deg (ff_hot) | 59.7 deg; 51.4 deg (ff_hot) | | | |
| Gain at the phase dip | at least 10 dB | 33.8 dB; 33.8 dB (tt) | 28.1 dB; 26.7 dB (ff_hot) | 25.1 dB; 22.2 dB (ff_hot) | | | |
| Gain margin above crossover | at least 10 dB | 11.5 dB; 10.8 dB (ss_cold), Tian's formula | 12.9 dB; 12.3 dB (ss_cold) | 11.7 dB; 11.7 dB (tt) | | | |
| Local-loop phase margin | at least 45 deg | 180 deg (never reaches unity); 145 deg (ss_cold) | 138 deg; 125 deg (ss_cold) | 180 deg; 180 deg (never reaches unity) | | | |
| Common-mode phase margin | at least 45 deg | 89.9 deg; 61.5 deg (ss_cold) | 77.8 deg; 75.9 deg (ff_hot) | 89.3 deg; 75.6 deg (ss_cold) | | | |
| Common-mode phase margin, worst of 20 mismatch samples at tt and ss_cold, the project's own rows | at least 45 deg | | 74.7 deg; 74.7 deg (tt) | 85.0 deg; 70.2 deg (ss_cold) | | | |
| Recovery settling | at most 500 ns (narrow 2 us) | 194 ns; 344 ns (ss_cold) | 156 ns; 196 ns (ss_cold) | 513 ns; 670 ns (ss_cold) | | | |
| Recovery ring | at most 2 mV | 0 mV; 0 mV | 0.008 mV; 0.010 mV (ff_hot) | 0 mV; 0 mV | | | |
| Release from both outputs at either rail, settling and ring, the project's own rows | at most 2 us and 2 mV | | 232 ns; 361 ns (ss_cold); ring 0 mV | 242 ns; 365 ns (ss_cold); ring 0.001 mV | | | |
| Full-scale step settling and ring, the project's own rows | at most 500 ns (narrow 2 us) and 2 mV | | | | 53 ns; 69 ns (ss_cold); 333 ns; 382 ns (ss_cold); ring 0.004 mV at most | | |
| Step of vocm: settling, overshoot, swings and ring of the output common mode, the project's own rows | at most 500 ns (narrow 2 us), 23.3 %, 2 swings and 0.2 mV | | | | 113 ns, 9.7 %, 3 swings; 133 ns (ss_cold), 12.9 % (ss_cold), 4 swings (ff_hot, missed); narrow 120 ns, 12.7 %, 2 swings; 139 ns (ss_cold), 15.0 % (ss_cold), 3 swings (ff_hot, missed); ring 0 mV | | |
| Start-up settling, both ramps, 10 us and 10 ms (narrow with `bw` tied high) | at most 10 us | 0 us; 0 us | 0 us; 0 us | 0 us; 0 us | | | |
| Offset sigma, 50 samples at tt | at most 1.5 mV (stretch 0.8 mV) | 0.92 mV | 1.06 mV | | | 1.19 mV (24 OTA samples and 100 R_F at the network's ports) | 1.20 mV |
| THD at 1 Vpp, 1 MHz | at most -60 dBc | -107.3 dBc; -102.8 dBc (ss_cold) | -110.3 dBc; -106.1 dBc (ss_cold) | -99.5 dBc; -91.0 dBc (ss_cold) | | | |
| Output noise, 1 kHz to 20 MHz, at tt | at most 150 uVrms | 124 uVrms | 128 uVrms | 82 uVrms | | 128 uVrms | 83 uVrms |
| Supply current at tt | at most 3.0 mA | 1.87 mA | 1.87 mA | 1.87 mA | | | |
| Sampling ring, the project's own row | at most 2 mV | 0 mV; 0.002 mV (ss_cold) | 0.006 mV; 0.007 mV (ss_cold) | 0.017 mV; 0.020 mV (ss_cold) | | | |
| Change of `bw`, settling and ring, the project's own rows | at most 2 us and 2 mV | | 0.51 us and 0.079 mV; 0.67 us (ss_cold) and 0.079 mV (tt) | | | | |
| OTA phase margin, `signoff/saddle_ota.toml` | at least 45 deg | | 61.0 deg; 52.2 deg (ff_hot), OTA alone extracted | | | | |
| Network -3 dB frequency, `signoff/saddle_rauch.toml` | 7 to 13 MHz | | 9.50 MHz; 7.64 (ss_cold) to 11.90 MHz (ff_hot), network alone extracted | | | | |
| CMFB common-mode phase margin, `signoff/saddle_cmfb.toml` | at least 45 deg | | 76.8 deg; 74.7 deg (ff_hot), CMFB alone extracted | | | | |
| Bias start-up, `signoff/saddle_bias.toml` | at most 10 us | | 0 us; 0 us, bias alone extracted | | | | |

The narrow mode switches capacitance only, so its transimpedance is the wide mode's, and its corner is four times lower. Its rows are the project's own, in `signoff/saddle_sense.toml`, and run the same benches with `bw` high (`at = {bw = 1}`). The offset and the loop gain at 10 MHz have no narrow row, because the DC path is the same in both modes and the narrow band ends near 2.4 MHz. The change-of-`bw` rows come from the `mode` bench, which changes `bw` both ways with no input and at full-scale DC input, and once each way inside the five-times overload, where settling counts from the release. The narrow model's rows are the project's own too, and the model bench prints both modes in one run.

The sampling-ring row is the project's own: the `sampling` bench switches the 2 pF ADC load at 50 MS/s and checks that the response repeats from period to period. At the end of each 10 ns track phase the output is still 12.3 to 24.9 mV from its unswitched value at full scale in the wide mode, with every block extracted. This holds for the bench's own front end: ideal 50 Ohm switches, each 2 pF capacitor reset to a fixed 0.9 V in hold, a 10 ns track phase, and vod read at the output pins as the track switch opens. The error depends on the converter's own switches and timing, so a converter's budget must take this term again with its real front end. No limit covers it, and the ADC error budget in the datasheet carries it. The offset stretch limit of 0.8 mV is missed: 1.06 mV over the 50 samples of CI with every block extracted, and 1.16 mV over 500 samples (`make offset500`) on the network before the narrow mode, against 0.92 and 1.08 mV on the schematic. `make offset-terms` splits the offset into the terms of each device, and the design notes record the first attempt at the stretch limit. At the crossings outside CI (`make crossings` on this revision, every block extracted, both modes) every row held except the wide -3 dB frequency, which misses at two passive extremes: 13.28 MHz at ss, 1.62 V, -40 C with res and cap low, and 6.92 MHz at ff, 1.98 V, 125 C with res and cap high. The kit's passive spread is wider than either window, so no centring of the network holds both ends, as the design notes show. The narrow corner stayed inside its window at every crossing, from 1.772 to 3.244 MHz. The common-mode phase margin held at least 65.6 degrees in the wide mode and 59.1 degrees in the narrow mode at every crossing, and `make cm-mismatch` holds it at 54.5 degrees or more on each of 20 mismatch samples at the two crossings where it once missed. The thinnest margins that held were a differential phase margin of 48.5 degrees in the wide mode (ff, 1.62 V, 125 C) and 48.6 degrees in the narrow mode (ss, 1.62 V, -40 C, res and cap low), a narrow gain margin above crossover of 11.0 dB (sf, 1.62 V, -40 C), a narrow recovery of 764 ns (ss, 1.62 V, 125 C) and a narrow THD of -76.8 dBc (ss_cold with +5 uA of common-mode input current). `make narrow-review` runs the narrow mode where its switches are weakest and its load heaviest, with both common-mode limits together first, and its figures are in the design review. Every unmet row is listed in `signoff/pending`.

The datasheet, `doc/datasheet.md`, gives every figure of both modes with its source (model, schematic or extracted) and its run, the model's figures, the crossings and the error budget of a 50 MS/s converter at 10 and 12 bits in each mode.

The channel has no logic beyond the two inverters that drive the narrow mode's switches from `bw`, so there is no logic bench and no digital flow.

## Running it

You need the machine's `ngspice` (45), Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv` (Debian's python3-venv), GNU make, and `signoff`, the project's sign-off command. `make tools` checks for each of them and names what is missing, and every target below runs it first. `signoff` is a tool that this project needs but does not contain. Only a run that ends in SIGNOFF PASS is signed off. The channel and the four drawn blocks each end in SIGNOFF PASS today. The assembled top ends in SIGNOFF OPEN, because its two rows on the swings of the output common mode after a step of vocm are missed and listed in `signoff/pending`.

On a fresh machine, run the channel's `ac` bench at the typical corner, which prints its figures:

```
make ac
```

and run the tests, which is the command that CI calls:

```
make ci
```

`make ci` builds a Python environment in `.venv` from `requirements.txt`, runs the measurement tests with pytest, draws the four blocks, the top and its LEF where they are missing or older than their sources, runs `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending`. Any other bench runs at tt with `make BENCH` (for example `make loop`, `make mode` or `make model`), in both modes where the bench has narrow rows, and draws the blocks first where a GDS is missing or older than its sources. `make wire-loads` extracts the top and the blocks again and rewrites `bench/wire_loads.spice`, the routes' capacitance that the `loop`, `local` and `cmloop` benches add, which you must run and commit after a change to any drawing. `make plots` redraws the plots in `doc/`. `make budget` runs the `model` and `sampling` benches at the three CI corners and rewrites the model and budget tables of the datasheet and `doc/adc_budget.png`.

`make crossings` runs the `ac`, `loop`, `cmloop`, `cmrail`, `recovery`, `startup` and `thd` benches once at each crossing outside CI (the corners of `crossings/saddle_sense.toml`) in both modes, three runs at a time with the two modes of each run side by side, and rewrites `doc/crossings.rst` with every figure and signoff's verdict for each row. It took 14.5 minutes on 8 cores on this revision, with every block extracted, and it fails if any run fails or prints a figure short in either mode. A missed row does not make it fail, because the -3 dB frequency is known to miss at passive extremes. `make narrow-review` runs the narrow mode's `thd`, `ac` and `mode` with +5 uA of common-mode input current and vocm at 0.95 V together at ss_cold, then its `loop` at three crossings and its `thd` at two, and fails on a missed row of the narrow mode. `make loop-sensitivity` reruns the narrow loop at ff_hot with 100 fF added at each output or each summing node, for the drawn-capacitance budget in the design notes. `make cm-mismatch` runs the common-mode loop over CI's 20 mismatch samples at ss, 1.62 V, -40 C with res and cap low and at fs, 1.62 V, 125 C, in both modes.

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
| `layout/` | the klayout.db scripts that draw each block and the top into `build/layout/`, `primitives.py` with the shapes, vias, device calls, pins and schematic reader that they share, `lef.py`, which writes the top's LEF, and `wire_loads.py`, which writes the routes' wire loads |
| `signoff/` | the configurations of the channel, each drawn block and the assembled top, the limits copied from the lock, and `pending` |
| `crossings/` | the configurations outside CI: the crossings, which `make crossings` runs, the loop-sensitivity corners and the common-mode mismatch set at two crossings (`make cm-mismatch`) |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for the planted faults |
| `doc/` | the datasheet, design notes, the design review table, the ADC error budget script, the crossing table and the passive-spread calculation with their scripts, and the plots and layout picture with the scripts that draw them |
