Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. Each finding below was fixed in the plan before any circuit was drawn. The last column names the bench or test in this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold at 1.08 V: a column switch between the row and the detector sits about 0.1 V below threshold, so R_on is kOhms and R_j nears 10 kOhm.
     - high
     - The switch sits in the detector's source leg with V_GS = VDD and no body effect.
     - ``row`` (``signoff/core.toml``) prints each pixel's switch V_DS and R_j at every corner on the extracted core; ``gain`` prints R_j; rows ``rj_low``, ``rj_high``, ``settling``, ``scan_corners``.
   * - 2
     - Reset held with a plain switch of 0.5 to 20 kOhm: the reset path with Cf and Cin + Cp forms a lag-lead pair at the crossover, 31 to 49 degrees of margin.
     - high
     - Reset path of a poly resistor near 0.4 MOhm in series with a switch (0.3 to 1 MOhm), a nulling resistor in the OTA, and one pixel always selected.
     - ``stability`` measures both loops and reports the lower as ``phase_margin_deg``.
   * - 3
     - Reset open at tt: inm has no DC path, the output rails and .ac, .noise and the loop probe linearise around a wrong point.
     - high
     - A DC element across Cf. Benches never force inm.
     - ``gain``, ``noise`` and ``stability`` stop with an error unless out is within 50 mV of vcm at the operating point.
   * - 4
     - Noise at ss_hot: a 10 uA mirror with 0.55 V of headroom gives 4.5 to 5 nV/rtHz, and with a 200 uA OTA the sum reaches 8.4 nV/rtHz.
     - medium
     - The mirror device gets all the headroom that the cascode leaves, and the OTA first stage runs at 400 uA.
     - ``noise`` at every corner, with each device's share.
   * - 5
     - ss_cold: trimming the shared reference for R_j = 5.2 kOhm also starves the OTA and the injector, so settling reads 255 ns.
     - medium
     - The settling bench lowers only the selected detector's current with a DC sink at the row, found by a search.
     - ``settling`` prints ``rj_kohm`` and the sink current, and stops with an error unless the search ends at 5.2 kOhm.
   * - 6
     - Any corner: the 1 % band is 52 uV, below the default tolerance, so settle_ns follows the solver.
     - medium
     - reltol = 1e-6 and vntol = 1e-9 with a short maximum step.
     - ``settling`` reruns its edge ten times tighter and stops with an error if settle_ns moves by more than 2 ns. ``mismatch`` and ``array_mismatch`` run at reltol 1e-5 with a 5 ns step, which moved the amplitudes by under 2 uV against 1e-6 and 2 ns on the same samples (README, section 4 by 8 array).
   * - 7
     - vcm reaches the output with a gain of 14, so it must be filtered to 1.0 nV/rtHz, a filter with a time constant of tens of us.
     - low
     - vcm filtered to 1.0 nV/rtHz, its filter resistor shown in the noise shares, and a check that vcm has settled.
     - ``noise`` shares; ``mismatch`` and ``scan`` stop with an error if vcm moves while they measure.
   * - 8
     - Slips in the budget arithmetic (settling sum, feedback factor).
     - low
     - Corrected in the plan.
     - none needed
   * - 9
     - ss_cold: 10 uA of row current leaves R_j at 5.15 kOhm against the 5.2 kOhm limit.
     - medium
     - Row current near 14.5 uA (mirror 1.45 to 1).
     - rows ``rj_low`` and ``rj_high``; the operating point printed by ``gain``.
   * - 10
     - A practical mirror device gives 1.2 to 1.6 pA/rtHz, 6.5 to 7.1 nV/rtHz at the row.
     - high
     - Low-saturation cascode, mirror budgeted at 5.2 nV/rtHz, OTA at 4.0, switch at 1.3.
     - ``noise_in`` at all five corners with each device's share.
   * - 11
     - A plain PMOS pseudo-resistor across Cf leaves out 0.6 to 1 V from vcm because the OTA's gate leakage flows through it, and with no DC element the output rails within 5 ms at ff_hot.
     - high
     - A DC element of 0.1 to 1 GOhm across Cf that carries about 30 pA with under 50 mV of offset.
     - The operating-point check of finding 3 at ff_hot, and the 1 ms imaging dwell in ``gain``.
   * - 12
     - Removing the detector's noise by instance name fails on the extracted core, whose devices are renumbered.
     - medium
     - The noise bench finds the detector by its connections and size.
     - ``scripts/noise_shares.py`` and ``tests/test_noise_shares.py`` (a renumbered, finger-split row).
   * - 13
     - The detector alone makes 16 to 18 nV/rtHz at 1 MHz, above the 12 nV/rtHz stretch limit.
     - low
     - None possible with the specified detector. The stretch row is printed as unmet.
     - ``noise_total``, printed by ``noise``.

Review of the slice before the core was drawn
---------------------------------------------

The landed slice was reviewed against the plan for the drawn core, by reading the circuits, benches and scripts and by single bench runs at one corner. Each finding below was mended before the core was drawn in.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Extracted core at tt: Magic writes each detector finger as its own transistor, some source first, so only one finger of three was removed and ``input_nv`` read 14.68 nV/rtHz against 6.06 on the schematic.
     - high
     - The detector is taken as the devices whose gate and either channel terminal are on the row, grouped by the other terminal. The run fails unless the removed widths add up to 3 um.
     - ``noise`` on the extracted core at every corner; ``tests/test_noise_shares.py`` with a case in Magic's terminal order.
   * - 15
     - Extracted core: ``gain`` probed the detector's drain current by instance name, so the run was void at every corner and the planted reset fault counted as caught only because the run was void.
     - high
     - ``gain`` measures through nets (row voltage, R_j from the row impedance). The switch's V_DS is printed by the core's own ``row`` bench, where the core is the top instance.
     - ``gain`` on the extracted netlists at every corner. The ``reset_gate_swap`` fault was caught by the ``gain_db`` figure until the feedback network was drawn, when it was replaced (design notes).
   * - 16
     - Power-up from a supply ramp at tt: vcm is still 156 mV low at 150 us, and a test slot released at 152 us reads -3.15 mV against the 1.4 to 4.1 mV window.
     - medium
     - The true power-up time is stated in the README. A fast-start switch would need a start signal on the slice's ports, which the plan does not have.
     - ``powerup`` at every corner (``make powerup``).
   * - 17
     - ss_hot: the loop gain left at 1 MHz takes 0.4 to 0.6 dB from Cin/Cf = 10, and the gain read 19.38 dB against the 19 dB limit.
     - medium
     - Cf is 5.6 % below the Cin unit, so Cin/Cf is 10.6 and the gain is centred on 20 dB.
     - ``gain`` at every corner and at the crossings (``make crossings``).
   * - 18
     - Test or imaging read after a reset release: the output relaxes at about 0.1 mV/us, which a demodulation over whole periods reads as lost amplitude (-6 % on a small imaging signal).
     - medium
     - ``scripts/amplitude.py`` fits the 1 MHz terms together with an offset and a slope by least squares.
     - ``tests/test_amplitude.py``: a known sine on a ramp of 0.1 mV/us within 0.5 %.
   * - 19
     - ``benches/stability.sp`` repeats the slice's wiring, so a later change to the slice would leave the stability row judging another circuit.
     - low
     - A test compares the deck's instance lines and wire loads with the slice's.
     - ``tests/test_stability_deck.py``.
   * - 20
     - The plan put the mirror's rppd in the PMOS nwell, where its body terminal would be vdd, not vss as in the schematic.
     - low
     - The rppd is drawn on the substrate beside the nwell.
     - LVS of the core (``signoff run signoff/core.toml``).

Review of the model, the controller's testbench and the flow
------------------------------------------------------------

The model, model_check, the controller's testbench and reset test, and the flow bench were reviewed by reading them and by running each once at tt (``make model-check``, ``make scan-sim``, ``make logic``, ``make flow``). The controller and the analog blocks did not change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Imaging record on the model: the model's noise was the amplifier's input noise alone, with the detector removed, so its output noise at tt was 6.05 nV/rtHz at the input against 17.5 on the transistors, and any SNR or NEP read from it was three times too good.
     - medium
     - The model adds the selected detector's share from the same ``.noise`` run (16.4 nV/rtHz at tt), white at its 1 MHz value, while a pixel is selected.
     - ``tests/rtl/readout_model_tb.sv`` (the detector's share alone gives the expected rms); model_check prints ``detector_nv`` at every corner.
   * - 22
     - model_check at tt with the detector's noise in the model: over 40 periods the model's 1 MHz output read 2.766 to 2.789 mV for seeds 1 to 3, 0.07 dB apart, so the row would judge the seed as well as the model.
     - medium
     - The model runs 300 periods: 2.737 to 2.749 mV for the same seeds, 0.04 dB apart, in 24 s of Icarus.
     - ``model_check`` at every corner.
   * - 23
     - A reset inside a measure window in the controller's testbench: the lock-in reader sees less than two periods and reports an error, which counted as a failure of a correct controller.
     - low
     - The reader's window is gated by a flag that only the whole-scan checks set. The reset sweep is judged on the controller's outputs.
     - ``logic`` (0 failures on the clean controller; the ``injector_phase_bit`` fault is caught by the amplitude and output checks).
   * - 24
     - Flow timing: the flow's own report times both Liberty corners in one session and gave 0.08 ns of fast-corner hold slack, not the slack of either corner alone.
     - medium
     - The flow bench times each corner in its own OpenROAD session on the routed design with its parasitics and the 5 % derate.
     - ``flow`` (``setup_slack_slow_ns`` to ``hold_slack_fast_ns``).
   * - 25
     - The reset test runs on the RTL, so an X that only the synthesised netlist would show (a register that synthesis leaves without its reset) is not seen.
     - low
     - None. Every register of ``rtl/scan_ctrl.sv`` is in the asynchronous reset branch, and the RTL test fails on a register left out of it (tried by removing ``measure`` from the branch).
     - ``logic`` (``reset_unknowns``).
   * - 26
     - model_check at tt: the model's and the transistors' 1 MHz gains were ratios of in-phase amplitudes, so the row pole's and the amplifier's phase entered the figure (the model read 19.949 dB where its own parameters give 20.03 dB), and the 0.06 to 0.09 dB between model and transistors was phase, not gain.
     - medium
     - The extractor and the lock-in reader give the quadrature part too, and the gain is the magnitude of out over row from the 1 MHz phasors. The phase is printed beside it.
     - ``model_check`` (``tran_gain_db`` equals ``ac_gain_db`` within 0.01 dB at tt); ``tests/test_model_check.py`` (a lagging output keeps its gain), ``tests/test_amplitude.py`` and ``tests/rtl/lockin_tb.sv`` (a sine 60 degrees late).

Review of the landed model, datasheet and core
----------------------------------------------

The model, model_check, the datasheet and the drawn core were reviewed after they landed, by reading them and by runs of the core's DRC, LVS and extraction, the noise and model_check benches at tt, the model with planted parameter errors and a DC sweep of the detector. Findings 29, 34 and 35 concern the 4 by 8 array and are taken up with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - model_check compared only out over row, so R_j, the row capacitance and the injector cancelled: a model with R_j 6 % high still read 0.025 dB while its output was about 0.5 dB off the transistors.
     - high
     - model_check also compares the model's 1 MHz output phasor, driven by the injector current that the transistors sink, with the transistor transient's (``out_error_db``, ``out_phase_error_deg``, and the output per nA of both), and runs the model once more with the terahertz bench model on the selected pixel against its own injector run (``thz_error_db``, ``thz_phase_error_deg``).
     - ``model_check`` at every corner; ``tests/test_model_check.py`` (R_j 6 % high reads 0.4 to 0.51 dB, in both orders; the terahertz run against the injector run, and n 10 % off reads 0.83 dB).
   * - 28
     - The datasheet's responsivity and NEP took n = 1.3 in eta Pin / (2 n VT), where the detector's own curvature at its bias is about 5.7 A/W at tt against the 14.9 A/W that n = 1.3 gives, so both were about 2.6 times optimistic.
     - high
     - The noise bench and model_check sweep the sink at the row by 1 uA either side of the bias and take the detector's curvature I''/(2 I') and the n that it implies at every corner. The datasheet's current responsivity, responsivity and NEP and the model's bench-model n use them.
     - ``noise`` prints ``curvature_apw`` and ``n_ideality`` at every corner; ``model_check`` passes n to the model; ``tests/test_datasheet.py`` (a run with a curvature of 5.664 A/W, and one without it, which prints the imaging figures as missing).
   * - 30
     - The model's out followed vcm with a gain of 1 after reset release, where the chip's follows it through the noise gain, so a scan read while vcm still settles passed on the model and failed on the chip.
     - medium
     - vcm reaches the model's out through the noise gain (``noise_gain``, 12.57 at tt from model_check's ``.ac`` of vcm to out), high-passed by the DC element's time constant. The power-up bench releases reset for 10 us at 100 us and prints ``vcm_to_out``, out's movement over vcm's with the row's drift taken off (10.09 at tt, lower because the OTA's own bias still settles then).
     - ``tests/rtl/readout_model_tb.sv`` (reset released while vcm moves: out moves by the noise gain within 2 %, and by no less than the power-up bench's 10.09); ``powerup`` at every corner.
   * - 31
     - A single Via1 at each end of the mirror's rppd, at the nwell tie and on the vbp and vbc gate bars, so one void opens the row; each pixel's MIM reached its detector only through the row and vss buses, a loop of about 0.1 nH.
     - medium
     - Two cuts at each of those places. Each MIM sits beside its switch, its top plate strapped on TopMetal1 to a via stack on the detector's row drop and its bottom plate stacked down onto the switch's source strap, about 20 pH by hand (design notes).
     - ``signoff/core.toml`` (DRC, LVS, ``row`` at every corner).
   * - 
     - ``scripts/datasheet.py`` and ``scripts/plots.py`` imported each other, so either one loaded the other half-built.
     - low
     - The run reading (values, figures, status, run folders, the sign-off check of a GDS) is in ``scripts/plots.py``, which no longer imports the datasheet generator.
     - ``tests/test_datasheet.py``, which reads runs through ``plots`` and writes datasheets through ``datasheet``.

Review of the plan for the amplifier path and the array
-------------------------------------------------------

The plan for the drawn amplifier path, the 4 by 8 array and the CPU budget of CI was reviewed with scratch decks on the kit's models, before any of it was drawn. Findings 34 and 35 concern the array and are taken up with it; finding 33's supply drop belongs there too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Magic writes every finger as its own transistor and a run's cost follows the number of MOS instances, so the extracted amplifier path would have doubled CI and the array would not fit.
     - high
     - ``scripts/merge_fingers.py`` merges parallel fingers into one device with the summed width, finger count and junction areas and keeps every capacitor; each drawn block is signed off on that netlist through its ``extracted`` key. On the core, noise, gain and settling at tt agree with the split netlist within 0.001 nV/rtHz, 0.001 dB and 0.05 ns, and one mismatch sample costs 2.1 CPU-minutes against 4.5.
     - ``tests/test_merge_fingers.py`` (either terminal order, another length or net, summed widths and areas, missing or garbled netlists); every configuration's LVS of the merged netlist; the CPU table of the README.
   * - 33
     - Each row of the array has its own injector, and the 1u/10u sink gave about 3 % sigma at ss_cold, which alone takes a 32-pixel spread close to the 5 % limit.
     - medium
     - Sink 4u/40u and diode 40u/40u, W/L unchanged: 0.87 % over 30 samples at ss_cold on the schematic and 0.83 % on the drawn injector (3.13 % before); the steering glitch and the settling were checked again at every corner and moved by under 0.01 fC and 1 ns on the schematic.
     - ``make injector-mc`` (30 samples, outside CI); ``settling`` at every corner in ``signoff/readout.toml`` and ``signoff/injector.toml``.

Findings taken up with the array
--------------------------------

Findings 29, 34 and 35, and the supply drop of finding 33, were left for the 4 by 8 array. Each is taken up below with what the array's runs showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A test read of three periods carries the readout's and the detector's noise, about 0.1 mV rms against 2.7 mV, so one scan of a good chip spreads by several percent, near the 5 % that the tester judges.
     - medium
     - The controller's ``long_read`` measures 64 periods a pixel. With its noise on, the model's scan spreads by 2.30 to 4.50 % with the short read and 0.55 to 1.33 % with the long one over seeds 1 to 8. The transistor benches keep the short read, because their devices are silent.
     - ``make repeatability`` (model, outside CI); the long read in ``tests/rtl/scan_ctrl_tb.sv`` and ``tests/rtl/scan_ctrl_reset_tb.sv`` (``logic`` bench).
   * - 33
     - A 3 mV drop on a row mirror's vdd against the shared vbp moved that row's R_j by 0.8 %.
     - medium
     - A TopMetal2 trunk 25 um wide and a TopMetal1 branch to each mirror: 0.66 mV to the far mirror at 70 C by hand, 0.56 mV simulated at ss_cold, and the spread over three samples moved by under 0.03 %.
     - ``make array-rail``; the hand figure in the README.
   * - 34
     - At a bench's operating point every row is open, so selecting pixel 0 kicks vbp, by 187 mV in the array, and the scan then waits 130 us at ss_cold.
     - low
     - Fast-start switches across the vbp, vbc and vcm_local filters and the OTA's tail-bias filter, closed while the controller's ``start`` is high (rst_n low and 128 clocks after). The scan is requested right after start falls, and from a supply ramp the lines settle within 26 to 51 us of rst_n's release. In the array the bench's own check still finds the shared vcm moving 114 to 189 uV over the scan at tt and the ss corners, so the array's scan rows stay open.
     - ``scan`` (slice) and ``powerup`` at every corner; ``powerup_scan``; ``make faststart``; ``make array`` (open, ``signoff/pending``).
   * - 35
     - Each OTA couples its 1 MHz signal into the shared vcm through its inp gate capacitance, and the other rows amplify it: -44 dB from an injected row, each row of a parallel scan 1.9 % low.
     - medium
     - Each channel takes vcm through its own 6 MOhm rhigh onto 10.1 pF, with a start switch across the resistor. The resistor adds 0.84 to 1.33 nV/rtHz at the row. The ``.ac`` crosstalk reads -83.8 to -86.7 dB at the five corners against the -60 dB target (clean-clone CI run of fea6d02), against -46.9 dB without the isolation.
     - ``array_gain`` prints ``crosstalk_db`` at every corner in CI; ``make crosstalk``; ``noise_in`` and ``array_noise_in``.

Findings on the drawn amplifier path and the plan for every block drawn
-----------------------------------------------------------------------

Findings 36 to 45 came from the review of the drawn amplifier path and of the plan for drawing the bias block and the legs and assembling the channel. Finding 46, on the mismatch figures of merged netlists, came after every block was drawn. Rows 39, 41 and 42 were taken up with the drawn channel.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The merged netlist wrote the fingers of a device as one device with ng fingers, and the kit's model divides its outer fringe by ng, so the OTA's input read 428 fF at tt against 598 fF on Magic's own netlist, and noise_in came out about 3 % low at ss_hot.
     - medium
     - ``scripts/merge_fingers.py`` writes fingers of equal width as m copies of one finger with the mean junction areas, and keeps the summed form only where widths differ. The OTA's input then reads 598 fF, as on Magic's netlist.
     - ``tests/test_merge_fingers.py`` (m copies, unequal widths, multi-finger pieces, copies of copies); ``make merge-check`` (outside CI, README).
   * - 37
     - make deleted every layout as an intermediate file, so the single-bench commands that the README quotes stopped on a missing layout.
     - medium
     - The layouts are ``.SECONDARY``, and ``.ci/run`` fails if a drawn block's layout or merged netlist is gone after ``make test``.
     - ``.ci/run``.
   * - 38
     - The feedback network failed the kit's antenna rules on rst (Ant.b, cumulative ratio 367 against 200), and signoff runs no antenna check.
     - medium
     - A p+ antenna diode of the kit (``dpantenna``) to vdd at every input that reaches only gates, in the schematic and the layout: rst, inj, sel0 to sel7 and both start inputs. The n+ diode is not used, because its model stalls ngspice's transient (design notes). The kit's antenna deck runs on every drawn block.
     - ``make antenna`` (``scripts/antenna.py``, with its tests) in ``make layout`` and ``make test``, so in CI.
   * - 39
     - The wires between the drawn blocks are in no netlist.
     - low
     - ``scripts/wiring_loads.py`` gives what the drawn channel adds on each net, and those loads sit on the channel's ports in ``circuits/readout.spice`` and ``circuits/array.spice``. inm and vcm_local carry none, because a load inside the channel's schematic would fail its LVS.
     - The slice's and the array's rows in ``signoff/readout.toml``; ``tests/test_wiring_loads.py``.
   * - 40
     - One contact at each end of the reset rhigh, so one void opens the reset path.
     - low
     - Open. The kit's PCell never draws two head contacts (rhigh, rppd and rsil draw one bar at any width from 0.48 um). A 1.42 um reset rhigh, whose bar is as long as four contacts, added 74 fF to the reset node and raised noise_in by about 0.5 nV/rtHz at tt, so the 0.5 um resistor with one bar at each end stays. Two resistors in parallel, or a second row of contacts beyond each head as the legs have, would give the redundancy.
     - DRC, LVS and the gain row of ``signoff/feedback.toml``.
   * - 41
     - Listing the drawn channel in the slice's configuration would hide the leaves that sixteen locked rows name.
     - high
     - ``signoff/readout.toml`` keeps the six leaf blocks, all drawn now. The channel is signed off alone in ``signoff/channel.toml``.
     - The slice's rows in ``signoff/readout.toml``; ``signoff/channel.toml``.
   * - 42
     - inj runs beside vbp, vcm and inm in the channel, and no row would see 1 fF of coupling.
     - high
     - inj runs in a vss tube in the drawn channel, and ``scripts/coupling_check.py`` finds no capacitor from inj or any select line to vbp, vbc, vcm or inm in the channel's extraction.
     - ``make coupling`` in ``make layout`` and ``make test``, so in CI; ``tests/test_coupling_check.py``.
   * - 43
     - CI would run past its CPU budget with the array's benches.
     - medium
     - Both mismatch benches read a sample in one transient at reltol 1e-5 and a 5 ns step, so the array's ten samples run in CI (176.6 CPU-minutes for CI of 737f8c2). With every block drawn CI took 284.6 CPU-minutes (840dbe6), over the 200: the drawn bias block's and legs' extractions make the array's transients about 40 % dearer. Open.
     - The README's table of bench times from the last clean-clone CI.
   * - 44
     - The circuit faults that patched the bias block's schematic would void once it is drawn.
     - medium
     - ``vcm_filter_caps`` patches the channel's isolation capacitors, which stay schematic. ``ota_leg_resistor`` patches ``layout/legs.py`` and ``circuits/legs.spice`` together and rebuilds the legs' merged netlist (``build`` key). The bias block has a layout fault of its own, ``bias_field_net`` (a resistor end on the wrong line), caught by LVS.
     - ``faults`` in ``signoff/readout.toml`` and ``signoff/bias.toml``.
   * - 45
     - The rows first chosen for the new blocks did not depend on them.
     - medium
     - The bias block's row is the test scan requested right after start falls, the legs' row is noise_in, and the channel's is gain. The scan found the bias block's first layout wrong: its start line beside iref moved vcm by up to 118 uV over the scan (design notes).
     - ``signoff/bias.toml``, ``signoff/legs.toml`` and ``signoff/channel.toml``.
   * - 46
     - Merged fingers share one mismatch draw, so mismatch figures from merged netlists leave out the mismatch between fingers.
     - low
     - None in the circuit; the README and datasheet say they read low.
     - None: the mismatch rows run merged netlists only.
