Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan, and a second time later from the same
documents. Each line below is a failing case that the reviewers showed, with
what was changed and the test or run that now covers it. No limit was eased
for any of them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input-pair offset was budgeted per device. At 40 um2 a device the
       pair alone gives 1.22 mV, and a 50-sample sigma reads above 1.5 mV
       about one time in six.
     - serious
     - Each input device is 125 um2 (two separate 62.5 um2 instances a side),
       for about 0.7 mV from the pair.
     - ``offset_sigma`` row (50 samples); ``make offset500`` record in the
       design notes
   * - 2
     - With AC coupling below the band, the LFB pair sees the whole 0.5 V
       peak output and is steered off for most of each cycle, leaving an
       uncompensated three-stage loop.
     - serious
     - The LFB input corner sits near 500 MHz, so the pair sees a few
       millivolts in band, and the pair is degenerated as well.
     - ``thd`` and ``recovery`` print ``lfb_steer_pct``; ``thd`` row at every
       corner
   * - 3
     - At three times full scale the outputs never clip, so the recovery
       bench measures a linear step.
     - serious
     - The overload is 250 uA (five times full scale), which clips both
       outputs at every corner.
     - ``recovery_settle`` and ``recovery_ring`` rows at every corner
   * - 4
     - The -3 dB frequency leaves 7 to 13 MHz at the passive crossings, and
       no centring holds both ends.
     - serious
     - f3db is centred at 9.5 MHz, R_F is drawn in four segments and each
       capacitor in few large plates. The crossings are run outside CI and
       each miss is listed.
     - ``make crossings`` at the passive extremes. Its misses (6.90 MHz at
       ff_hot_rc_high, 13.54 and 13.16 MHz at ss_cold_rc_low and ff_cold)
       are listed in the pending file, and the design notes show why no
       centring holds both ends
   * - 5
     - R_F reaches 12.1 kOhm at high resistance and 125 C, above a 12.0 kOhm
       transimpedance limit.
     - serious
     - The untrimmed transimpedance row runs 8.0 to 12.5 kOhm, set from the
       kit's spread before it was locked.
     - ``transimpedance`` row at every corner
   * - 6
     - The stage-1 tail keeps only 0.13 V at ss_cold with -5 uA of
       common-mode input current and vocm at 0.85 V.
     - minor
     - Tail sized for under 0.12 V of saturation voltage; the mirror model
       carries a common-mode current parameter.
     - ``make crossings`` at ss_cold with +-5 uA, with vocm at 0.85 and
       0.95 V, and with -5 uA and 0.85 V together, with every row met
   * - 7
     - R_1's noise reaches the output with a gain of 2.6 at 10 MHz and was
       under-budgeted.
     - minor
     - Budget corrected. R_1 was then raised to 4 kOhm with a smaller C_IN,
       which lowers its noise gain near the band edge.
     - ``noise`` row at typical
   * - 8
     - Reading the gain margin at the phase minimum can be 16 dB optimistic
       where the phase comes back through -180 degrees.
     - minor
     - ``gm_dip_db`` is read at the lowest -180 degree crossing below
       crossover, and at the phase minimum only where none exists.
     - ``gain_margin_dip`` row; ``tests/test_margins.py`` with a known
       conditionally stable loop
   * - 9
     - No bench showed the OTA's local loops stable, so the main loop's Bode
       margins could rest on a loop gain with a right-half-plane pole.
     - minor
     - The ``local`` bench breaks the LFB loop. The stage-1 and stage-2
       common-mode loops are resistive and have no amplifier.
     - ``local_phase_margin`` row at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both outputs can latch at the same rail after an overload. vod is then
       zero, so a settling time read from vod alone passes a dead channel.
     - serious
     - Recovery settles only when vod is within 10 mV and the output common
       mode within 20 mV of vocm. ``ring_mv`` is the larger of the
       peak-to-peak of vod and of the common mode.
     - ``recovery_settle``, ``recovery_ring``; ``tests/test_waveform.py``
   * - 2
     - The ADC's sampling capacitor leaves the outputs in every hold phase.
       Without it the LFB loop peaked near 1 GHz in the first circuit, and
       ``gm_hi_db`` read 3.9 dB.
     - serious
     - Each output carries 1 pF of its own. ``loop``, ``local`` and
       ``cmloop`` run with 2 pF and with no ADC load and print both sets.
       The ``sampling`` bench switches the 2 pF at 50 MS/s, resetting it in
       each hold phase, and the response must repeat from period to period.
     - loop rows with both loads; ``sampling_ring`` row of the project's own
       configuration
   * - 3
     - Read naturally, the local bench keeps the main loop closed, so an LFB
       loop unstable on its own could read a good margin.
     - serious
     - ``local`` opens the main loop for AC at the OTA inputs through large
       inductors, keeping the DC point and the Rauch network's loading.
     - ``local_phase_margin``
   * - 4
     - A fast release crosses the partly clipped region in about a
       nanosecond, where a conditionally stable loop could start to
       oscillate.
     - serious
     - ``recovery`` adds a step that clips one output only (vocm at 0.95 V)
       and a release ramp of 5 us, each printing its own figures.
     - ``recovery_settle`` and ``recovery_ring`` over all three cases
   * - 5
     - A 10 us supply ramp draws enough displacement current to start the
       bias without a working start-up device.
     - serious
     - ``startup`` also ramps the supply over 10 ms and prints the settling
       time of each ramp.
     - ``startup`` row, both ramps; planted fault ``startup_gate_on_nbias``

Review of the first circuit
---------------------------

The first circuit on transistors was reviewed against the same documents
before the OTA was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The -3 dB frequency is lowest with res and cap high at 125 C and
       highest with res and cap low at -40 C, and neither CI corner reaches
       those extremes.
     - serious
     - The crossings run outside CI. The passive-spread calculation in the
       design notes shows that no centring of the network holds both ends,
       so the three misses are listed with their figures.
     - ``make crossings`` and ``doc/crossings.rst``; pending rows
       ``crossings_f3db_*``
   * - 2
     - At ff_hot the phase dip stopped at -179.9 degrees and the phase margin
       was 55.7 degrees, the thinnest of the three corners, and layout
       capacitance at the stage-1 and stage-2 outputs moves both.
     - serious
     - The OTA is drawn with both halves mirrored about one axis, and every
       bench of the channel runs its extracted netlist. The design notes put
       the extracted and schematic loop figures side by side.
     - loop rows at every corner with both loads on the extracted OTA
       (``make ci``); ``phase_margin`` row of ``signoff/saddle_ota.toml``
   * - 3
     - The ADC track-phase error (7 to 22 mV at the end of each 10 ns track
       phase) has no limit.
     - minor
     - No limit is set. The ``sampling`` bench prints it as
       ``track_err_mv``, and the ADC error budget of the datasheet carries
       it as a term in LSB that grows from mid-scale to full scale.
     - ``make budget`` and the datasheet's budget tables
   * - 4
     - ``local`` split the OTA into its core and LFB subcircuits, so once the
       OTA was drawn it would still simulate their schematics.
     - serious
     - ``saddle_ota`` is one cell whose LFB sense inputs (``sensep``,
       ``sensen``) are ports, tied to the outputs in ``saddle_sense``.
       ``local`` opens the LFB loop there, around the extracted OTA.
     - ``local_phase_margin`` row at every corner on the extracted OTA
   * - 5
     - The README's two commands could stop on a fresh machine with an
       unclear message where a tool or package is missing.
     - minor
     - The Makefile's ``tools`` step checks for ngspice, signoff, Magic,
       Netgen, KLayout and its Python module, the kit under ``PDK_ROOT`` and
       Python's venv module, and names what is missing. The README lists the
       same needs.
     - ``make tools``, called by ``make ac`` and ``make ci``

Review of the narrow mode
-------------------------

The narrow mode and the drawing of the whole channel were reviewed from the
whole plan, the netlists and the measured figures before either was built.
Findings 1, 2, 3 and 5 are covered here, and finding 4 once the whole
channel is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Holding the feedback factor with three times the gate capacitance
       would load each output with 2.2 pF of the network in the narrow mode,
       and cost 6 to 10 degrees of phase margin at ff_hot with the 2 pF ADC
       load.
     - serious
     - 0.2 pF across the OTA inputs (0.4 pF a side) is switched in, trimmed
       on the loop bench. The narrow C_F has no switch at the output, so the
       output carries no switch capacitance in either mode.
     - ``narrow_phase_margin`` and ``narrow_gain_margin_high`` rows at every
       corner, both loads: 47.8 deg at ff_hot and 12.0 dB at tt, the least
       of each, with the network drawn and C_G retrimmed on it (``make
       ci``); ``make narrow-review`` at ff_hot_1v62: 45.4 deg and 14.6 dB
   * - 2
     - At ss, 1.62 V, -40 C an lvt NMOS at 0.80 to 0.95 V has about 0.1 V of
       overdrive and a PMOS at the summing node is nearly off, so switches
       sized to the junction budgets give hundreds of ohms.
     - serious
     - lvt NMOS switches at the summing nodes and inputs, 0.25 um long,
       nearly as good at ss_cold as 0.5 um and better at tt. The feedback
       and gate
       branches have the same R C, so the feedback factor slides between its
       narrow and wide values. The transmission gate planned at the outputs
       distorted the narrow mode at ss_cold, so the narrow C_F is switched
       at the summing node only (design notes, The narrow mode). The
       switches at the inputs and summing nodes later became transmission
       gates (next review, finding 3).
     - narrow loop and ``narrow_thd`` rows at ss_cold: 58.5 deg, 12.4 dB
       above crossover and -99.7 dBc (``make ci``); ``make narrow-review``
       at ss_cold_vocm_0v95 and ss_cold_icm_plus5u, where the switches are
       weakest: 56.6 and 56.4 deg, -82.0 and -81.6 dBc
   * - 3
     - The model bench picks the network's devices by name, and its element
       deck grounds every pin but the driven one, so it cannot read a switch
       in the narrow mode or a drawn network.
     - serious
     - The model bench measures the network as a six-port in the channel,
       in each mode, by injection at its pins, and fits the branches of its
       differential and common-mode half circuits. It reads no device by
       name, and R_F's mismatch comes from copies of the whole network
       measured at their ports.
     - ``model_f3db`` and ``narrow_model_f3db`` at every corner on the drawn
       network, at most 0.08 % and 0.019 % (``make budget``);
       ``test_network.py`` fits a
       six-port of known elements back; the ``feedback_plate_doubled``
       fault reads 4.70 MHz in the model at ss_cold through the six-port of the drawn network
   * - 4
     - The drawn top is never checked or extracted, so a short or a swapped
       summing node between blocks would not be seen.
     - serious
     - The assembled top has its own configuration,
       ``signoff/saddle_top.toml``: DRC, LVS and extraction of the whole
       channel, and its rows on the extracted top.
     - SIGNOFF PASS of ``saddle_top`` (``make ci``); the fault
       ``ota_inputs_crossed`` (the summing nodes crossed between the network
       and the OTA) caught by LVS
   * - 5
     - With bw tied high the switches conduct only late in the supply ramp,
       after the bias and both loops run, so about 20 pF joins with its
       power-up charge.
     - serious
     - ``startup`` drives bw from the supply through 1 kOhm, so bw ramps with
       it, and the narrow rows run both ramps.
     - ``narrow_startup`` row at every corner, both ramps: settled by the
       end of each ramp (``make ci``), and at all 14 crossings (``make
       crossings``)
   * - 6
     - ``make ac``, the README's first command, stopped in a fresh clone
       because the bench targets did not draw the OTA whose extracted netlist
       the configuration names.
     - minor
     - Every bench target draws the OTA where its GDS is missing or older
       than its script, and ``.ci/run`` runs ``make ac`` in its clean clone
       before the tests.
     - ``.ci/run``
   * - 7
     - In a fresh clone, ``doc/crossings.py`` run before any crossing run
       replaced the committed crossing page with 70 runs that were not run,
       and exited 1.
     - minor
     - ``doc/crossings.py``, ``doc/adc_budget.py`` and ``doc/plots.py`` read
       every run first and stop with their error, writing nothing, where one
       is missing.
     - ``test_crossings.py`` and ``test_generators.py``

Review of the drawing of the network, the CMFB, the bias and the top
--------------------------------------------------------------------

The drawing of the network, the CMFB, the bias and the top was reviewed once
more after the narrow mode was built, from the whole plan, the netlists, the
configurations, the OTA's drawing script and the measured figures. Findings
2 to 5 were covered with the drawn network, and finding 1, finding 4 for the
CMFB and the bias, and the LEF of the minor points with the assembled top.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding
     - Severity
     - Change
     - Test or run
   * - 1
     - The top's row cannot see the top, because the loop benches place the
       leaves themselves and the routes between blocks exist only in the
       top.
     - serious
     - ``signoff/saddle_top.toml`` signs off the assembled top with DRC,
       LVS, extraction, the locked ``ac`` row and the project's own port
       rows (narrow -3 dB frequency and peaking, and a full-scale step that
       settles without ring in both modes, from the new ``step`` bench). The
       loop benches take the routes' capacitance on vgp, vgn, outp, outn and
       vcmc from ``bench/wire_loads.spice``, which ``make wire-loads``
       generates from the top's extraction. ``thd`` and ``recovery`` run
       only where the OTA is its own subcircuit, and write the LFB probes to
       a file of their own, whose absence fails the post script.
     - SIGNOFF PASS of ``saddle_top`` (``make ci``): 9.56 MHz at tt, 7.68
       to 11.99 MHz, narrow 1.92 to 2.98 MHz, steps settled in 69 ns and
       392 ns at worst; ``test_wire_loads.py`` (include within 10 % of a
       fresh extraction, and fails without it); ``test_waveform.py`` (a
       missing LFB probe fails ``post_thd.py`` and ``post_recovery.py``);
       the fault ``ota_inputs_crossed`` caught by LVS
   * - 2
     - The narrow phase margin has no room for the drawn network: 2.1 deg at
       ff_hot, and about 0.5 deg lost per 100 fF on a node.
     - serious
     - Every C_F plate has its top plate on the summing side and no metal
       under it. The budget gives each output 150 fF and each summing node
       100 fF to ground, from the loop bench's own slopes (``make
       loop-sensitivity``). The plates and C_G are retrimmed on the extracted
       network, and the summing NMOS narrowed from 120 to 96 um (design
       notes, The network drawn).
     - extracted 84 to 90 fF at the outputs and 17 fF at the summing nodes;
       ``narrow_phase_margin`` 47.8 deg at ff_hot (``make ci``); ``make
       narrow-review`` at ff_hot_1v62: 45.4 deg. With every block drawn and
       the top's routes (up to 42.6 fF an output, 21.6 fF a summing node):
       47.5 deg at ff_hot (``make ci``) and 45.0 deg at ff_hot_1v62 (``make
       crossings``)
   * - 3
     - The switches lose their overdrive where both common-mode limits meet.
     - serious
     - The combined case was run before drawing and read -48.5 dBc and
       1.720 MHz. Every switch at an input or a summing node is now a
       transmission gate with an lvt PMOS, and the input gates are sized to
       the wide mode's 100 fF a node.
     - ``make narrow-review``, combined case on the drawn network: -84.3 dBc,
       1.855 MHz, a change of mode settled in 0.66 us; with every block
       drawn: -83.5 dBc, 1.853 MHz, 0.66 us
   * - 4
     - Faults on the schematics of drawn blocks stop reaching the benches.
     - serious
     - The network's script takes every size and net from its schematic,
       and both of its faults carry ``build = "make layout"``. A slip in the
       drawing script itself (``feedback_segments_crossed``) is caught by
       LVS.
     - ``feedback_plate_doubled`` (model corner 4.70 MHz at ss_cold) and
       ``narrow_switch_on_hold`` (narrow corner 3.38 to 5.16 MHz) caught on
       the extracted network (``make ci``); ``feedback_segments_crossed`` by
       LVS in ``signoff/saddle_rauch.toml``. The CMFB's and the bias's
       scripts also take every size and net from their schematics, and
       ``cmfb_swapped_sense`` (35.5 kOhm at tt), ``cmfb_swapped_sense_startup``
       and ``startup_gate_on_nbias`` (20 us) are caught on the extracted
       blocks with ``build = "make layout"``
   * - 5
     - The gain margin above crossover reads 0.5 dB high.
     - serious
     - Tian's formula scales Y21 + Y12 of the two-port seen from the probe
       and counts the coupling across the break as loop gain. The loop
       benches now use Middlebrook's formula, which scales Y21 - Y12 and
       matches the independent deck to 0.01 dB.
     - ``test_margins.py``: a three-pole loop with 5 fF across the break,
       exact margin 12.04 dB, reads 12.04 dB (Tian's formula 12.61), also as
       an ngspice deck; ``gain_margin_high`` and ``narrow_gain_margin_high``
       at every corner (``make ci``)
   * - 6
     - Minor: the OTA's vgp, vgn, vcmc and ibias were labelled on inner
       wires.
     - minor
     - They leave on the bottom edge, vgp and vgn on mirror-image wires.
     - ``signoff/saddle_ota.toml`` (LVS on the edge labels); 8.9 and 8.3 fF
       added to vgp and vgn
   * - 7
     - Minor: LVS here does not compare the bodies of series resistor
       segments.
     - minor
     - A test compares each extracted resistor's width and length with the
       schematic's, chain by chain.
     - ``test_resistor_bodies.py`` on every drawn block
   * - 8
     - Minor: the top's LEF gives the gate areas of ``bw`` and ``vocm`` for
       the integrator's antenna check.
     - minor
     - ``make`` writes ``build/layout/saddle_sense.lef`` with
       ``layout/lef.py``: pins on their labelled metal, obstructions over
       every shape of li1 and the first four metals, and ANTENNAGATEAREA of
       1.8 um2 on ``bw`` (the two inverters' gates) and 16 um2 on ``vocm``
       (the CMFB pair's gate), taken from the schematics.
     - the ``lef`` check of ``signoff/saddle_top.toml`` (size, pins, cover);
       ``test_lef.py``

Review of the loops at the crossings and of power-down
------------------------------------------------------

The sections on the loops at every crossing and on power-down in the plan
were reviewed once, before any design work, from the specification, the
whole plan and the netlists, hunting failures at limits, errors and mode
changes. Findings 1 and 2 and the minor point on the common-mode loop's
reruns are covered here; finding 3 and the other minor points belong to
the power-down, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding
     - Severity
     - Change
     - Test or run
   * - 1
     - The common-mode loop's gain comes from cancelling two small devices,
       and over 20 samples it read 40.7 to 98.0 deg (wide) and 34.4 to 57.3
       deg (narrow) at ss, 1.62 V, -40 C, res and cap low.
     - serious
     - The loop was reshaped: vbl held by 0.5 pF, the class-AB gates fed
       from vcmc through 100 kOhm, and the CMFB's gain taken from 15 uA
       current sources beside 5 uA diodes (design notes, Every loop at
       every crossing).
     - ``cm_phase_margin_mismatch`` and ``narrow_cm_phase_margin_mismatch``
       over 20 fixed-seed samples at tt and ss_cold (``make ci``: 74.7 to 84.9 deg and 77.9 to
       100.8 deg wide, 85.0 to 96.6 deg and 70.2 to 103.5 deg narrow);
       ``make cm-mismatch``: 59.6 to 86.5 deg (wide) and 54.5 to 70.3 deg
       (narrow) at ss_cold_rc_low, 74.9 to 102.1 and 65.2 to 80.7 deg at
       fs_hot
   * - 2
     - The output clamps would spend narrow margin that does not exist at
       ff, 1.62 V, 125 C (45.0 deg).
     - serious
     - The narrow gate branch is 0.5 pF behind 4 kOhm a side, which leads
       the feedback factor at crossover, and the narrow C_F's summing
       switch is 0.15 um long.
     - ``make narrow-review``: 48.97 deg at ff_hot_1v62, from 45.00; ``make
       loop-sensitivity``: 51.41 deg at ff_hot, 0.45 deg lost per 100 fF
       at each output and 0.67 deg at each summing node
   * - 3
     - Minor: a change to the CMFB or the output stage reruns the start-up
       rows and the CMFB's polarity from either rail at every crossing.
     - minor
     - The new ``cmrail`` bench holds both outputs at vdd and then at vss
       for 2 us and lets them go, with project rows in both modes; ``make
       crossings`` runs it with ``startup``.
     - ``cm_rail_settle`` and ``narrow_cm_rail_settle`` (``make ci``:
       132 to 361 ns wide, 159 to 365 ns narrow); ``make crossings``: at most 376 ns at every crossing in both modes, and
       the start-up rows 0 us at every crossing

Review of the datasheet's conditions
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Change
     - Test or run
   * - 1
     - The start-up and track-phase figures hold only for the benches' ramps
       (10 us, 10 ms) and ideal front end, which went unnamed.
     - minor
     - The datasheet and README name them.
     - ``startup`` and ``sampling`` benches
