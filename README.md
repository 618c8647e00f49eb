# ostler-readout

ostler-readout is the baseband readout slice of a handheld terahertz skin-hydration imager, in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). One row bus carries eight passive pixels. Each pixel is a forward-biased, diode-connected sg13_lv_nmos detector (3 um, minimum length) with a 200 fF cap_cmim RF short and an NMOS column switch in its source leg. The row current of 14.5 uA sets the selected detector's dynamic resistance R_j near 4 kOhm, so the detector drives the whole row bus with no in-pixel amplifier. A capacitive-feedback low-noise amplifier with a gain of ten reads the row. A switched 100 nA, 1 MHz current injector lets a production tester check every pixel without a terahertz source, and a SystemVerilog controller scans the pixels in that test mode.

The 4 by 8 array (`circuits/array.spice`) holds four such channels on one bias column. The column selects run across the four rows, so four amplifiers read the same pixel of every row at once, and one test scan covers all 32 pixels in the eight slots of the slice's scan. The slice is the bias column with one channel (`circuits/readout.spice`).

```
 iref 10uA --> bias --vbp, vbc, vcm-------------+   start closes the fast-start
                | legs: ibias_ota, ibias_fb     |   switches of bias, OTA and vcm_local
                v                               v
  inj --> injector --100nA--> row <-- cascoded mirror output leg (core)
                               | <-- 8 x [detector, 200 fF to vss, switch in its source leg] (core)
                               v
                  Cin -- ota -- out     Cf, reset path and DC element across Cf (feedback)
                         ^ inp on vcm_local, 6 MOhm and 10 pF from vcm (channel)
 clk --> scan_ctrl --> sel[7:0], amp_rst, inj[3:0], start   (kit buffers drive the gates)
```

## Results

The datasheet, `doc/datasheet.md`, gathers the figures of the last sign-off runs at every corner with their plots, the imaging-mode responsivity and noise-equivalent power, and the controller's figures. `make datasheet` writes it again from the runs in `build/`, making those that are missing first.

In imaging mode the current responsivity is the selected detector's own curvature I''/(2 I') on the kit's model at its bias, 5.4 to 5.9 A/W over the corners (an n of 3.0 to 3.7 in eta Pin / (2 n VT)), taken by the noise bench. At eta = 1 that gives 152.7 kV/W at tt (147.4 kV/W at ss_hot, the lowest) and an NEP of at most 0.628 pW/rtHz for the readout alone and 1.81 pW/rtHz with the detector's own noise, at ss_hot. The NEPs are estimates from `.noise` (run E of the datasheet).

The core, the OTA, the feedback network and the injector are drawn, and each is signed off on its own configuration (section Drawn blocks). Every slice and array bench simulates their extracted netlists (Magic, capacitance only, with parallel fingers merged), with the bias block and the current legs as transistor schematics with estimated wire loads on their lines. The extracted column comes from the clean-clone CI run of 737f8c2: the benches at the five corners, the 30 mismatch samples at ss_cold and 1.08 V, model_check, the logic bench and the flow. Every figure but the mismatch rows is the same as in the CI run of fea6d02. The last column is the same figure in the CI run of bd895c2, before the bias split, the fast start and the channel's vcm isolation. The datasheet's schematic column (run S, `signoff sim signoff/readout.toml noise gain settling stability power scan --schematic`) was made in the same clone after CI by `make datasheet`.

| Row | Limit | Extracted, worst (at) | Extracted, over the corners | bd895c2, worst |
|---|---|---|---|---|
| noise_in, input noise at 1 MHz, detector removed | at most 8 nV/rtHz | 6.81 nV/rtHz (ff_hot) | 5.52 to 6.81 | 6.75 |
| gain, row to output at 1 MHz | 19 to 21 dB | 19.85 dB (ss_hot) | 19.85 to 20.07 | 19.87 |
| settling to 1 % at R_j = 5.2 kOhm | at most 250 ns | 158.9 ns (ss_hot) | 121.7 to 158.9 | 158.5 |
| phase_margin, lower of the amplifying and reset loops | at least 55 deg | 66.8 deg (ff_cold) | 66.8 to 81.1 | 66.3 |
| pixel_spread, 30 samples | at most 5 % | 0.344 % (ss_cold, 1.08 V) | 0.131 to 0.344 over the samples | 0.377 |
| pixel_worst, 30 samples | at most 20 % | 0.634 % (ss_cold, 1.08 V) | 0.182 to 0.634 over the samples | 0.865 |
| rj_low and rj_high, 30 samples | 2.8 to 5.2 kOhm | 4.012 to 4.107 kOhm (ss_cold, 1.08 V) | | 4.040 to 4.105 |
| power in imaging mode | at most 1.0 mW | 0.880 mW (tt) | | 0.880 |
| scan_typ and scan_corners, pixels read correctly | 8 of 8 | 8 (every corner) | 2.555 to 2.844 mV per pixel | 8 |
| model_gain, model against a transistor transient at 1 MHz | at most 0.5 dB | 0.028 dB (ff_hot) | 0.026 to 0.028 | 0.028 |
| logic_failures, logic_checks, logic_reset (no corners) | 0 failures, 8 checks at least, 0 unknown | 0 of 86,884 checks failed, 0 unknown output bits | | 0 of 18,215 |
| route_violations, setup and hold slack at slow and fast (no corners) | 0, and at least 0 ns | 0 violations, worst slack 0.128 ns (hold, fast) | | 0.136 ns |
| noise_total, detector included (stretch) | at most 12 nV/rtHz | 19.22 nV/rtHz, unmet (ss_hot) | 16.23 to 19.22 | 19.21 |

The split into bias, legs and channel changed no device, and every `.op`, `.ac` and `.noise` figure at tt stayed the same to its printed digit (`signoff sim signoff/readout.toml noise gain settling stability power scan model_check --corner tt` before and after). The transients moved in their last digits with the order in which the devices reach ngspice (design notes): settle_ns 136.936 against 136.915 ns, gain_error_db 0.026111 against 0.026108, and the scan's amplitudes by up to 0.6 uV. The fast start and the channel's vcm isolation then moved the slice by little: the isolation resistor adds 0.84 to 1.33 nV/rtHz in quadrature at the row (noise_in 6.81 against 6.75 nV/rtHz at ff_hot), the gain falls by 0.01 to 0.02 dB, and the phase margin rises by up to 0.5 degrees. The mismatch samples draw other values, because the netlist now holds other devices in another order (spread 0.130 to 0.348 % against 0.082 to 0.377 % in the CI run of fea6d02). The mismatch rows above come from the slice's bench in its one-transient form (section 4 by 8 array). The scan bench now requests its scan right after start falls, and over the scan vdd minus vbp moves 66 to 177 uV, vcm 24 to 26 uV and vcm_local 6 to 56 uV.

The drawn blocks meet at the core's left end: the injector's row pin sits at its right edge, the feedback network's row pin at its right edge and its inm and out pins at its left edge, facing the OTA's pins on its own left edge. The slice is not yet assembled as one layout, so the short wires between the blocks' pins are in no extraction, and the slice keeps only the estimated loads of the bias lines (vbp, vbc and vcm), because the bias block and the legs are still schematics.

## 4 by 8 array

The array is `circuits/array.spice`: one bias block (the reference side of the row mirror, the cascode bias and vcm with their filters and fast-start switches), four current legs (one set of OTA, feedback and injector currents for each channel, gated by the reference node) and four channels (`circuits/channel.spice`: core, injector, feedback network and OTA, with the channel's own vcm isolation), stacked at the 170 um antenna pitch with the bias column at the rows' pin end. The column selects and the reset are buffered once at the column foot (sg13g2_buf_4) and run across the four rows on Metal4, each with 72 fF of estimated load and 0.1 to 0.4 fF to each bias line. vbp, vbc and vcm reach the four channels as voltages, with the estimated loads of the branches and of the trunk to the far channel.

| Port | Direction | Function |
|---|---|---|
| iref | input | 10 uA reference of the shared bias column |
| start | input | fast start, from the controller |
| row0 to row3 | inout | the four row buses |
| sel0 to sel7 | input | column selects, each reaching the same pixel of every row |
| rst | input | amplifier reset of the four channels |
| inj0 to inj3 | input | each row's injector gate |
| out0 to out3 | output | the four amplifier outputs, 1 pF load each |
| vdd, vss | supply | 1.08 to 1.32 V |

| Mode | Controller | Analog |
|---|---|---|
| Parallel imaging | addr selects the same column in every row, reset held for 8 clocks after every change | four channels read four pixels at once |
| Parallel test scan | scan with inj_rows = 1111, short or long read | 32 pixels in eight slots, 56 us |
| Isolation test | scan with one bit of inj_rows set | the three rows without an injector read what leaks across |
| Start | start high while rst_n is low and for 128 clocks after | filter resistors bypassed |

Each bench prints its figure once per channel, and every channel must meet the slice's limit. Figures from the clean-clone CI run of 737f8c2 (`signoff run signoff/readout.toml`), the same as in the CI run of fea6d02 but for the mismatch rows, which were not in CI then, with the core, OTA, feedback network and injector extracted and merged and the bias block and legs as schematics:

| Row | Limit | Over the four channels and five corners | Worst (corner) |
|---|---|---|---|
| array_noise_in, input noise at 1 MHz, detector removed | at most 8 nV/rtHz | 5.52 to 6.81 | 6.81 (ff_hot) |
| array_gain, row to output at 1 MHz | 19 to 21 dB | 19.85 to 20.07 | 19.85 (ss_hot) |
| array_phase_margin, lower of the amplifying and reset loops | at least 55 deg | 66.8 to 81.1 | 66.8 (ff_cold) |
| array_settling, all four injectors switching, R_j 5.2 kOhm | at most 250 ns | 122.0 to 159.3 | 159.3 (ss_hot) |
| array_power, imaging mode | at most 4.0 mW (tt) | 3.437 mW | |
| array_spread and array_worst, 10 samples (the clean-clone CI run of 737f8c2) | at most 5 and 20 % | 0.291 to 1.112 and 0.621 to 1.853 % | 1.112 and 1.853 % (ss_cold, 1.08 V) |
| array_rj_low and array_rj_high, 10 samples (the clean-clone CI run of 737f8c2) | 2.8 to 5.2 kOhm | 4.014 to 4.117 kOhm | (ss_cold, 1.08 V) |

The four channels print the same noise and phase margin, and agree within 0.00001 dB of gain and 0.16 ns of settling at every corner, because only their place on the column lines tells them apart. The settling deck's own check, ten times tighter, moved settle_ns by 0.07 to 0.43 ns.

The parallel test scan (`make array`, `benches/array_scan.toml`) reads all 32 pixels correctly at every corner (2.570 to 2.863 mV), but its own check that the bias lines have settled stops the run at tt, ss_cold and ss_hot (`signoff sim benches/array_scan.toml array_scan`, the amplitudes read from those runs' waveforms by `scripts/scan_check.py`). After start falls, the switches' charge and the leakage drops across the filter resistors build up again, and the shared vcm moves 113.5 uV (tt) to 189.4 uV (ss_cold) over the scan against the bench's 100 uV. The ff corners pass. Both scan rows therefore stand in `signoff/pending` with the three attempts in the design notes, and the bench runs outside CI, where it would cost about 5 CPU-minutes a corner.

The mismatch benches read every pixel of a sample in one transient. The eight columns are selected in turn in slots of 2.8 us. R_j comes from a 100 nA step of the terahertz bench source during each reset, read before, during and after the step so that the row's drift after the select change cancels, and two injector periods are measured. The slice's bench did the same in eight transients of 6.6 us before. Against a 3.8 us slot with one more period the array's amplitudes agree within 0.01 %. Both benches run at reltol 1e-5 with a 5 ns maximum step. Against reltol 1e-6 and 2 ns on the same two samples at ss_cold (`signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 2`, and the same for mismatch, each run once with each setting), every amplitude moved by 0 to 1.8 uV of about 2.55 mV, nearly the same in every pixel, R_j by up to 11.5 Ohm, the spread by up to 0.007 and the largest deviation by up to 0.035 percentage points, at 0.54 (array) and 0.60 (slice) of the CPU time. Without mismatch at ss_cold the slice's bench reads R_j 4.0555 to 4.0710 kOhm, the highest in slot 0, against 4.0608 kOhm from the core's `.ac` row bench, with the eight amplitudes within 0.005 % of each other. An array sample takes about 4.6 CPU-minutes at ss_cold and a slice sample 0.7, so the array's ten samples run in CI.

Over the ten samples of the clean-clone CI run of 737f8c2 every sample meets the specification's limits: the spread over the 32 pixels is 0.291 to 1.112 % (limit 5 %), the largest deviation 0.621 to 1.853 % (limit 20 %), and R_j 4.014 to 4.117 kOhm (2.8 to 5.2 kOhm). `make array-mc` runs 30 samples outside CI. Its last run, made with the deck at reltol 1e-6 and a 2 ns step (257 CPU-minutes), gave a spread of 0.280 to 1.283 %, a largest deviation of 0.496 to 2.559 % and R_j 3.998 to 4.125 kOhm.

Crosstalk from row 0 into the other rows at 1 MHz, from the array_gain bench's `.ac` run with the terahertz bench model on row 0 alone (the clean-clone CI runs of fea6d02 and 737f8c2, `signoff run signoff/readout.toml`): -86.7 dB at tt, -84.6 at ss_cold, -83.8 at ss_hot, -86.5 at ff_cold and -85.4 dB at ff_hot, the same into each of rows 1 to 3, against the -60 dB target. Before each channel took vcm through its own 6 MOhm and 10.1 pF, the same run read -46.9 dB at tt. The isolation scan (`benches/crosstalk.toml`, inj_rows = 0001, two slots) was run at tt only (`signoff sim benches/crosstalk.toml array_isolation --corner tt`). Its own settled-line check voided the run, because vcm moved 1.39 mV over its two slots, which is not explained yet, and `scripts/isolation.py` read -74.1 dB into each other row from that run's waveform. The other corners were not run.

The vdd rail from the bias column to the far channel's mirror is a TopMetal2 trunk 25 um wide (99 mOhm for each 170 um pitch at 14.5 mOhm/sq) and a TopMetal1 branch of 20 by 200 um (210 mOhm), from the sheet resistances of the SG13G2 process specification, section 2.13. At 0.71 mA a channel and 70 C the far mirror's supply drops 0.66 mV (0.75 mV at 0.8 mA a channel), under the 1 mV that keeps its R_j within about 0.25 %. `make array-rail` writes those resistances into the array and runs the mismatch bench at ss_cold against the same samples without them: the far drop reads 0.555 to 0.563 mV, and the spread moves from 0.570, 0.832 and 0.709 % to 0.581, 0.823 and 0.695 % over three samples (a run before the vbp and vcm filters took their final values).

The array draws 3.437 mW at tt in imaging mode (limit 4.0 mW, four channels at the specification's 1.0 mW).

## Drawn blocks

Each analog block but the bias is drawn by its own klayout.db script in `layout/`, with the kit's PCells and the drawing primitives of `layout/draw.py`, within a strip 170 um tall so that the array can stack four rows at the antenna pitch. Every change of layer on a current path has at least two cuts, except at the ends of the reset rhigh in the feedback network, where the kit's PCell draws one contact, and on the DC element's 60 replica fingers, where one void loses one finger of 60. Each block has its own configuration (`signoff/BLOCK.toml`, kind analog, with its locked limits): DRC in the kit's deck, LVS by Magic and netgen, and one row at the five corners from a slice deck that holds the drawn block extracted and every other block as schematic. Figures from the clean-clone CI run of fea6d02:

| Block | Script | Size um | Area um2 | Wiring fF | Row on the block alone | Over the five corners |
|---|---|---|---|---|---|---|
| core | `layout/core.py` | 1310 by 52 | 68,120 | 457 | rj, 2.8 to 5.2 kOhm | 4.061 to 4.451 kOhm |
| OTA | `layout/ota.py` | 153 by 162 | 24,729 | 792 | phase_margin, at least 55 deg | 69.0 (ff_cold) to 82.6 deg |
| feedback network | `layout/feedback.py` | 213 by 127 | 27,051 | 464 | gain, 19 to 21 dB | 19.838 (ss_hot) to 20.069 dB |
| injector | `layout/injector.py` | 412 by 38 | 15,477 | 424 | settling, at most 250 ns | 115.6 to 154.7 ns (ss_hot) |

The OTA has a fast-start switch (0.7/0.13 um NMOS) across its tail-bias filter, with its own `start` pin on the pin edge and a substrate tie beside it. Its loop row moved by under 0.5 degrees with the channel's vcm isolation and not at all with the switch.

Magic writes every finger as its own transistor, and an ngspice run's cost follows the number of devices. `scripts/merge_fingers.py` merges the fingers of each extraction that share gate, bulk, both channel nets (in either order), model and length into one device with the summed width, finger count and junction areas, keeps every capacitor, and joins resistor pieces drawn in series into one resistor (design notes). signoff takes the result through each cell's `extracted` key and checks it against the schematic. The kit draws a device's mismatch with a sigma of A/sqrt(W L m), so a merged device has the spread of its fingers together, but not the same draws. With only the core drawn (before the amplifier path was), the merged netlist gave the figures below against Magic's split one, from `signoff sim signoff/readout.toml noise gain settling --corner tt` and `mismatch --corner ss_cold --samples 3`, each run once as configured and once from a copy of the configuration without the core's `extracted` key:

| Figure | Split netlist | Merged netlist |
|---|---|---|
| noise_in, nV/rtHz | 6.0525 | 6.0532 |
| gain, dB | 20.039 | 20.039 |
| settle_ns (moved with tighter tolerances) | 134.75 (0.29) | 134.80 (0.20) |
| noise, gain and settling at tt, CPU time | 3.9 min | 2.0 min |
| mismatch at ss_cold, three samples: spread % | 0.229, 0.353, 0.470 | 0.199, 0.299, 0.178 |
| the same: largest deviation % | 0.321, 0.587, 0.839 | 0.366, 0.487, 0.314 |
| the same: R_j kOhm | 4.058 to 4.120 | 4.046 to 4.088 |
| one mismatch sample, CPU time | 4.5 min | 2.1 min |

The 146 fingers of the core become 18 devices, the OTA's 206 become 10, the feedback network's 68 become 9 and the injector's 43 become 12. The noise bench still finds the detector on the merged core, now as one 3 um device with three fingers.

The capacitance at inm, which sets both the gain and the noise gain, was estimated at 30 fF before the blocks were drawn (20 fF in the feedback network and 10 fF in the slice, all to ground). The extraction gives 76.3 fF (read from `build/merged/feedback.spice` and `build/merged/ota.spice`, which `make layout` writes): 43.5 fF in the feedback network (26.8 fF to vss, 12.8 fF to row beside Cin and 3.7 fF to out beside Cf) and 32.8 fF in the OTA (16.2 fF to vss and 16.6 fF to the pair's own tail, load and output nodes). The drawn OTA's input capacitance at 1 MHz is 450 fF against 563 fF on its schematic (a scratch open-loop deck at tt with inp grounded for AC, not kept), because Magic's netlist leaves out the model's own overlap and fringe estimate. Cf was trimmed from 189 to 186 fF (11.07 um) for the extracted network, so the gain stays centred near 20 dB.

The injector was resized before it was drawn, because each row of the array will have its own. Its sink is 4u/40u and its input diode 40u/40u, against 1u/10u and 10u/10u before, with the same W/L. Over 30 samples at ss_cold one injector's 100 nA has 0.83 % sigma/mean with the bias block's injector leg on the drawn injector (`make injector-mc`), and 0.87 % on the schematic (the same run with `--schematic`), of which 0.78 % is its own mirror. Before the resize the schematic gave 3.13 %, 3.09 % from the mirror (the leg alone is 0.32 %). Its current is 101.3 to 102.4 nA over the corners. The steering glitch on the schematic moved by under 0.01 fC with the larger sink (0.16 to 0.31 fC over the corners). On the drawn injector it is 0.08 to 0.34 fC (`make injector-mc`), the most at ff_hot, where 15.5 fF of wiring on the sink's drain adds to the tail's charge.

The drawn core is 1310 by 52 um (68,120 um2). Its row and vss buses run on Metal3, 10 and 12 um wide, at 13.2 and 11.1 Ohm from the pins to the farthest pixel at the process's highest sheet resistance. These are hand figures from the kit's sheet resistance (design notes). With those resistances written into the schematic core (`make bus`, ss_cold at 1.08 V), each pixel's test-mode amplitude rises by 0.04 % (pixel 0) to 0.59 % (pixel 7), and the spread over the same 10 samples moves from 0.145 to 0.312 % to 0.208 to 0.362 %. Each pixel's RF short sits beside its switch, strapped to the detector's row terminal and to the switch's source, so the terahertz current loop closes inside the pixel (about 20 pH by hand, design notes).

## Power-up

The bias filters are slow on purpose (vbp 1 MOhm on 11.6 pF, vbc 1 MOhm on 1 pF, vcm's isolation in each channel 6 MOhm on 10.1 pF, the OTA's tail bias 2 MOhm on 7.4 pF), so each has a fast-start switch across its resistor, closed while the controller's `start` is high. start is asserted while rst_n is low and for 128 clocks (32 us at 4 MHz) after its release, and the controller holds pixel 0 selected and the amplifier in reset until it falls. A scan may be requested on the first clock after that.

From a 10 us ramp of the supply and the reference, with rst_n released at 12 us, the lines come within 0.1 mV of their final values 26 to 51 us after the release (vcm 26 to 40 us, vdd minus vbp 13 to 50 us and the amplifier's vcm_local 25 to 63 us from the start of the ramp, slowest at tt; `signoff sim signoff/readout.toml powerup`, extracted blocks). The scan bench started from the same ramp (`powerup_scan`) reads 8 of 8 pixels at every corner with the last measure window closing 88.4 us after rst_n's release (`make powerup`), so a whole test scan fits within 100 us of the release. The scan bench proper starts from an operating point with every select low, as at power-up before the controller's reset acts, and requests its scan right after start falls. It stops with an error unless vdd minus vbp stays within 1 mV and vcm and vcm_local within 0.1 mV over the scan.

Each switch leaves a small step on its node when it opens, and leaks little while it is open (`make faststart`):

| Switch | Leakage ff_hot, pA | Leakage ss_cold, pA | Step ff_hot, uV | Step ss_cold, uV |
|---|---|---|---|---|
| vbp, across its 1 MOhm filter (NMOS 0.3/0.13 um) | 0.43 | 0.0014 | -22.8 | -15.8 |
| vbc, across its 1 MOhm filter (NMOS 0.3/0.13 um, 1 pF, back within about 1 us) | 0.19 | 0.0003 | -265.4 | -182.0 |
| vcm_local, across the channel's 6 MOhm isolation (transmission gate) | 6.07 | 0.078 | 52.1 | 43.8 |
| the OTA's tail bias, across its 2 MOhm filter (NMOS 0.7/0.13 um) | 0.052 | 0.0028 | -55.2 | -32.5 |

The shared vcm has no switch of its own: its filter is 50 kOhm on 13.8 pF (0.7 us), and the channel's switch steps it by 39.7 uV (ff_hot) and 33.0 uV (ss_cold) when it opens.

The detector alone makes 16.4 nV/rtHz at 1 MHz at tt on the kit's model (its three fingers' shares in the noise bench of `make corners`), mostly flicker noise, so the stretch row cannot be met with the specified detector.

## Model

`model/readout_model.sv` is a real-number SystemVerilog model of the slice with the slice's ports (`real` for iref, row, out, vdd and vss). The selected detector is R_j in parallel with the row capacitance, driven by the injector or by the terahertz bench model (a current eta Pin/(2 n VT), square-modulated at 1 MHz, from Design and Demonstration of 820-GHz Array Using Diode-Connected NMOS Transistors in 130-nm CMOS for Active Imaging, Section III.A). The amplifier is its mid-band gain with a first-order closed-loop bandwidth, the DC element's high-pass and the reset. Its input noise is a fixed-seed Gaussian sequence at the `.noise` densities of the amplifier and of the selected detector (white at their 1 MHz values, although the detector's is mostly flicker noise), and the power-up time of the bias is a parameter. After reset is released, a vcm that still moves reaches out through the amplifier's noise gain, high-passed by the DC element. Every parameter can be given as a plusarg (`+rj_kohm=4.27`). The defaults are the tt figures of the model_check bench, except the row current (the design's 14.5 uA), the power-up time (62.5 us, the amplifier's vcm_local at tt in `make powerup` in the CI clone of fea6d02) and eta (1). The model has no vcm isolation, so a vcm that moves reaches its amplifier at once, where the chip's passes the channel's 6 MOhm and 10 pF first. The bench model's n is the one that gives the detector's own curvature I''/(2 I') on the kit's model at its bias, 3.41 at tt, not an assumed weak-inversion figure.

`model/array_model.sv` is four slice models on one bias, each with its own injector gate and noise seed and the column selects and reset shared, as in the array. The controller's testbench and `make scan-sim` run the parallel scan on it.

Devices are silent in an ngspice transient, so the transistor benches judge a noiseless read. On a chip each read carries the readout's and the detector's noise. With its noise on, the model's scan of the slice (`make repeatability`, seeds 1 to 8) gives the spread below over the eight amplitudes of one scan, sigma over mean. These are model figures, with the detector's noise white at its 1 MHz density.

| Read | Measured periods a pixel | Spread over seeds 1 to 8, % | Mean, % | Worst, % (seed) |
|---|---|---|---|---|
| short | 3 | 2.30 to 4.50 | 3.68 | 4.50 (7) |
| long | 64 | 0.55 to 1.33 | 0.84 | 1.33 (5) |

A production tester that compares pixels against each other should therefore use the long read, which brings the noise of one read under the 5 % spread limit by a wide margin at the cost of 544 us a scan.

The `model_check` bench takes the parameters from block runs of the transistor slice at each corner (operating point, `.ac` for R_j, row capacitance, gain, bandwidth and the noise gain from vcm to out, `.noise` for the input noise with the detector removed and for the detector's own share, and a DC sweep of the row sink for the detector's curvature), runs the model in Icarus with them, and compares it with a transient of the transistor slice in test mode, read by the same amplitude extractor. The transient does not feed the model, so the comparison is not circular. Three comparisons are printed:

- `gain_error_db`, the row `model_gain`: the 1 MHz gain from row to out, model against transistors.
- `out_error_db` and `out_phase_error_deg`: the model's 1 MHz output phasor, driven by the injector current that the transistors sink, against the transistors' own. R_j, the row capacitance and the injector do not cancel here, so a model with R_j 6 % high reads 0.50 dB (`tests/test_model_check.py`).
- `thz_error_db` and `thz_phase_error_deg`: the model run once more with the terahertz bench model on the selected pixel, at a power that gives 100 nA, against its own injector run, per unit of current.

Figures from the model_check bench on the extracted core, OTA, feedback network and injector at each corner (the clean-clone CI run of fea6d02, the same figures as `signoff sim signoff/readout.toml model_check`):

| Corner | R_j kOhm | Row pF | Mid-band gain dB | Bandwidth MHz | Input noise nV/rtHz (detector's share) | Curvature A/W (n) | Gain at 1 MHz dB, model / transistors | Phase deg, model / transistors | gain_error_db | out_error_db (phase deg) | thz_error_db (phase deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.266 | 4.01 | 20.03 | 17.2 | 6.00 (16.37) | 5.66 (3.41) | 19.994 / 20.020 | -2.9 / -5.3 | 0.026 | 0.009 (2.3) | -0.0004 (0.37) |
| ss_cold | 4.061 | 4.35 | 20.01 | 15.6 | 5.52 (16.27) | 5.80 (3.66) | 19.969 / 19.996 | -3.2 / -5.5 | 0.027 | 0.008 (1.8) | -0.0002 (0.37) |
| ss_hot | 4.410 | 4.32 | 19.88 | 11.5 | 6.65 (18.04) | 5.41 (3.13) | 19.827 / 19.855 | -4.6 / -7.2 | 0.028 | 0.021 (2.2) | -0.0002 (0.37) |
| ff_cold | 4.114 | 3.67 | 20.08 | 23.7 | 5.69 (15.20) | 5.91 (3.60) | 20.045 / 20.072 | -2.0 / -4.2 | 0.027 | 0.000 (2.4) | -0.0006 (0.37) |
| ff_hot | 4.450 | 3.69 | 20.00 | 18.6 | 6.81 (16.94) | 5.56 (3.04) | 19.969 / 19.997 | -2.6 / -5.2 | 0.028 | 0.009 (3.0) | -0.0006 (0.37) |

The specification allows 0.5 dB on the gain. Both gains are the magnitude of out over row from the 1 MHz phasors of the same fit, and the phase is that of out against the inverted row. The model reads 0.026 to 0.028 dB low at every corner because every corner draws the same noise sequence (seed 1). Its phase lags 2.3 to 2.6 degrees less than the transistors', because its roll-off is first order, and the same lead shows in `out_error_db`'s phase. The terahertz run agrees with the injector run within 0.001 dB, because both are squares of current on the same row. `make scan-sim` runs the whole test scan on the model with the controller in Icarus in about 7 s and prints each pixel's amplitude as `make typ` does (2.50 to 2.87 mV at the tt defaults, the spread being the model's noise alone, mostly the detector's).

## Controller

The controller (`rtl/scan_ctrl.sv`) serves the slice and the array alike. Its ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 4 MHz tester clock |
| rst_n | input | asynchronous reset: pixel 0 selected, amplifier reset held, start asserted |
| scan | input | starts a test scan, ignored while busy or while start is high |
| long_read | input | 64 measured injector periods a pixel in place of 3, taken at the scan request |
| inj_rows[3:0] | input | which rows' injectors the scan gates, taken at the scan request (1111 parallel scan, one bit an isolation scan, 0001 the slice) |
| addr[2:0] | input | pixel address in imaging mode |
| sel[7:0] | output | column selects, one-hot |
| amp_rst | output | amplifier reset, held 8 clocks after every select change |
| inj[3:0] | output | each row's injector gate, the 1 MHz phase masked by inj_rows (the slice takes inj[0]) |
| start | output | fast start, high while rst_n is low and for 128 clocks after |
| pixel[2:0], measure, busy | output | pixel under test, the measure window (the last 3 or 64 injector periods), scan in progress |

A short slot is 28 clocks (8 of reset, 4 of wait, 16 of injector) and a long one 272, so a parallel scan of 32 pixels takes 56 us, or 544 us with the long read.

`tests/rtl/scan_ctrl_tb.sv` drives the controller with the array model (four slice models, `model/array_model.sv`) on its outputs and reads every row's 1 MHz amplitude with `model/lockin.sv`, a SystemVerilog copy of the extractor's fit. It checks the outputs at every clock through imaging address changes, the start after a reset, a parallel scan (inj_rows = 1111, 32 amplitudes in their window), two isolation scans (one row in its window, the three others near zero) with the mask and read length changed during the scan, and a long parallel scan requested on the first clock after start. `tests/rtl/scan_ctrl_reset_tb.sv` runs without the model: it starts the controller with unknown registers and inputs, asserts rst_n, counts the output bits that are unknown at any falling clock edge, and checks every injector mask, a reset at every clock of start, at every state of a short and of a long scan and at every clock of an imaging reset. `make logic` runs both (86,884 checks, no failure, no unknown output, `signoff sim signoff/readout.toml logic`). The model runs at a 5 ns step there, because four models at 1 ns with a long read took several minutes.

`flow/run.sh` takes `rtl/scan_ctrl.sv` through the stock OpenROAD flow for ihp-sg13g2 (Yosys with read_slang, repair at the slow and fast Liberty corners at once), and `scripts/flow_figures.py` reads the routed design. Each Liberty corner is timed in its own OpenROAD session with the flow's parasitics and a 5 % derate. Figures from `make flow`:

| Figure | Value |
|---|---|
| Route DRC, antenna violations, unrouted nets | 0, 0, 0 |
| Setup and hold slack, slow corner (1.08 V, 125 C) | 198.22 ns, 0.372 ns |
| Setup and hold slack, fast corner (1.32 V, -40 C) | 199.16 ns, 0.128 ns |
| Standard-cell area, die | 4667 um2, 23,759 um2 (44 flip-flops) |
| Power at 4 MHz, typical Liberty, 0.1 input toggles per clock | 12.42 uW |

The flow takes about 3 minutes on two cores. Its `make lvs` fails as installed and is not run.

## Crossed corners

The five locked corners pair slow transistors with the low supply and fast ones with the high supply, and take the passives with them. `benches/crossings.toml` adds the 14 crossings that the specification's ranges allow: fast transistors at 1.08 V, slow ones at 1.32 V, both skewed processes at every pairing of supply and temperature end (with typical passives), and the resistor and capacitor corners crossed against the transistors. It includes the sign-off configuration, so the cells, benches and rows are those of CI. `make crossings` runs the gain, stability, noise and settling benches there, outside CI, which covers every block: bias and core through the gain bench's operating point and R_j, the OTA and feedback network through stability, gain and noise, and the injector through settling.

Every figure below is from `make crossings` on the extracted core with the amplifier path still as schematics, before the OTA, the feedback network and the injector were drawn, with the settling bench rerun at every crossing after its search was mended (see the design notes). The crossings have not been run again since, neither on the drawn amplifier path nor after the bias split, the fast start and the channel's vcm isolation.

| Crossing | gain dB | Phase margin deg (amplifying, reset) | settling ns | noise_in nV/rtHz | R_j kOhm | out - vcm mV |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 19.90 | 83.9, 71.3 | 134.4 | 7.11 | 4.48 | 19.0 |
| ss_highv_cold | 20.14 | 79.8, 75.7 | 139.6 | 5.29 | 4.03 | 4.0 |
| sf_lowv_cold | 20.01 | 81.9, 75.8 | 130.8 | 5.73 | 4.12 | 6.1 |
| sf_lowv_hot | 19.90 | 85.4, 76.4 | 142.3 | 6.86 | 4.46 | 8.9 |
| sf_highv_cold | 20.14 | 76.9, 71.7 | 127.6 | 5.47 | 4.08 | 4.0 |
| sf_highv_hot | 20.06 | 80.5, 72.8 | 137.4 | 6.55 | 4.42 | 5.8 |
| fs_lowv_cold | 20.00 | 83.3, 77.0 | 134.0 | 5.78 | 4.16 | 10.8 |
| fs_lowv_hot | 19.87 | 86.8, 77.2 | 148.5 | 6.93 | 4.49 | 18.3 |
| fs_highv_cold | 20.12 | 78.6, 73.1 | 130.4 | 5.53 | 4.13 | 7.1 |
| fs_highv_hot | 20.04 | 82.0, 73.8 | 142.6 | 6.61 | 4.46 | 10.0 |
| ss_bcs_cold | 19.98 | 82.7, 73.6 | 121.5 | 5.97 | 4.06 | 2.4 |
| ss_bcs_hot | 19.84 | 86.1, 72.6 | 132.9 | 7.16 | 4.41 | 4.3 |
| ff_wcs_cold | 20.15 | 77.7, 73.8 | 140.2 | 5.32 | 4.12 | 8.6 |
| ff_wcs_hot | 20.08 | 81.2, 75.4 | 153.2 | 6.38 | 4.46 | 9.3 |
| Limit | 19 to 21 | at least 55 | at most 250 | at most 8 | | within 50 |

No block stopped working and no row was missed at a crossing. Before Cf was trimmed the gain fell to 19.37 dB at ss_bcs_hot on the schematic (`signoff sim benches/crossings.toml gain --schematic`), and it now keeps at least 0.84 dB to each limit. The settling bench's search missed 5.2 kOhm at ff_lowv_hot on the extracted core until its operating points were taken with reset held. The closest approaches are noise_in of 7.16 nV/rtHz at ss_bcs_hot, where the lower rppd values raise the row mirror's share, and 71.3 degrees in the reset loop at ff_lowv_hot. At the 1.08 V hot crossings out sits 18 to 19 mV from vcm, because the input pair's gate leakage adds up at the low supply. The scan bench was run once at ff_lowv_hot and ss_bcs_hot (`signoff sim benches/crossings.toml scan --corner ff_lowv_hot,ss_bcs_hot`), on the extracted core and on the schematic, and read 8 of 8 pixels each time (2.74 to 2.83 mV). The stretch row stays unmet at every crossing (16.1 to 19.5 nV/rtHz).

## Set-up

Two commands set up and check everything on a fresh machine of the project's kind:

```
make typ     # the whole slice at typical, scanning all eight pixels
make test    # unit tests, the RTL self-check, then signoff run
```

The project needs these tools, which the machine image provides: ngspice 45 with d_cosim and Icarus Verilog 13, KLayout 0.30 with the kit's PCells, Magic and netgen, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, the IHP SG13G2 kit under `PDK_ROOT`, Python 3, and `signoff`, the sign-off command. `make test` and `make datasheet` install the Python packages that the project imports (NumPy, pytest and matplotlib) from PyPI. `make test` ends with `signoff run` on every configuration in `signoff/` (the slice, `readout.toml`, and the four drawn blocks, `core.toml`, `ota.toml`, `feedback.toml` and `injector.toml`), and the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Today the slice ends in SIGNOFF OPEN, because the array's two scan rows stand in `signoff/pending`: their bench's own check on the bias lines does not pass yet at tt and the slow corners, so it runs outside CI (`make array`). The four drawn blocks end in SIGNOFF PASS. `signoff/pending` also lists the bias block, the legs and the channel, whose locked files wait for their layouts.

## CPU time of CI

CI runs the unit tests, the controller's testbench and every sign-off configuration. `.ci/run` on a clean clone of 737f8c2 with an empty HOME took 40 min 12 s on 8 cores and 176.6 CPU-minutes (user 10,500.5 s and sys 95.9 s, from `/usr/bin/time`), against the budget of 200. Three other workers ran layout and simulation jobs on the same machine for the whole run (load average about 12), so both figures are above what CI alone takes. The clean-clone CI of e1eaca5 on the otherwise idle machine, without the array's mismatch bench and with the slice's mismatch bench in eight transients a sample, took 26 min 8 s and 152.7 CPU-minutes. The table gives each bench's wall time in the run of 737f8c2, summed over its runs and read from the run folders' file times. Each run is one ngspice thread, but with more threads than cores these sums run above the runs' CPU time, so they rank the benches rather than add up to the total.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| readout | array_mismatch | 10 | 63.8 |
| readout | mismatch | 30 | 37.8 |
| readout | array_settling | 5 | 28.1 |
| readout | scan | 5 | 22.6 |
| readout | array_noise | 5 | 16.1 |
| readout | settling | 5 | 13.1 |
| readout | array_stability | 5 | 11.4 |
| injector | settling | 5 | 9.6 |
| readout | array_gain | 5 | 4.9 |
| readout | gain | 5 | 3.7 |
| feedback | gain | 5 | 3.0 |
| readout | noise, stability, power, array_power | 12 | 2.2 |
| core, ota | row, loop | 10 | 1.0 |

model_check, logic and flow leave no start time in their folders. In earlier runs they took about 8, 1 and 3 CPU-minutes. Run alone at ss_cold, an array mismatch sample took 4.6 CPU-minutes and a slice sample 0.7 (`signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 10 -j 5` and `mismatch --samples 30 -j 3`, side by side). The array's scan (about 5 CPU-minutes a corner) would fit, but its own checks stop it at three corners, so it runs outside CI (`make array`) until they pass.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | the scan bench at tt: prints each pixel's 1 MHz amplitude and `pixels_ok` |
| `make corners` | noise, gain, settling, stability, power and scan at the five corners |
| `make mc VDD=1.08` | the 30-sample mismatch bench at ss_cold and the given supply |
| `make layout` | draws the core, the OTA, the feedback network and the injector into `build/layout/`, merges the fingers of each extraction into `build/merged/`, then runs each block's own configuration (DRC, LVS and its row at the five corners) |
| `make injector-mc` | one injector's current over 30 mismatch samples at ss_cold, and its current and steering glitch at the five corners, on the drawn injector, outside CI |
| `make powerup` | the power-up bench and a test scan from a supply ramp (`powerup_scan`) at the five corners |
| `make faststart` | each fast-start switch's leakage and the step it leaves on its filter node when it opens, at ff_hot and ss_cold, outside CI |
| `make array` | the array's parallel test scan at tt: each of the 32 amplitudes and `pixels_ok` |
| `make array-mc` | 30 samples of the array's mismatch bench at ss_cold, outside CI |
| `make array-rail` | the array's mismatch bench with the vdd rail's resistance written in, against the same 3 samples without it, outside CI |
| `make crosstalk` | the array's `.ac` crosstalk and the isolation scan (one row injected, three read) at the five corners, outside CI |
| `make crossings` | noise, gain, settling and stability at the 14 crossed corners of `benches/crossings.toml`, outside CI |
| `make bus` | the mismatch bench at ss_cold with the buses' series resistance written into the schematic core, against the same 10 samples without it |
| `make model-check` | the model_check bench at tt: block runs, the model in Icarus and the transistor transient |
| `make scan-sim` | the whole test scan on the slice model and the parallel scan on the array model, with the controller in Icarus, each pixel's amplitude and `pixels_ok` |
| `make repeatability` | the spread of the eight amplitudes of the model's scan with its noise on, short and long read, seeds 1 to 8, outside CI |
| `make logic` | the controller's testbench around the model and the reset test |
| `make flow` | the controller through the stock OpenROAD flow, its violations, slacks, area and power |
| `make datasheet` | `doc/datasheet.md` and its plots from the last runs |
| `make test` | `pytest`, the controller's testbench and reset test, then `signoff run` on every configuration in `signoff/` |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block: bias, legs, core, pixel, injector, ota, feedback, the channel (one row's readout), the slice readout and the 4 by 8 array |
| `layout/` | one klayout.db script per drawn block (`core.py`, `ota.py`, `feedback.py`, `injector.py`), the drawing primitives that they share (`draw.py`), and the configuration that extracts them for merging (`extract.toml`) |
| `rtl/scan_ctrl.sv` | the test-scan controller |
| `model/` | the real-number model of the slice, the array model of four slices, the lock-in amplitude reader, the model's test-mode and scan tops, and model_check's ngspice decks |
| `flow/` | the controller's stock OpenROAD flow: script, configuration, SDC and the two timing and layout sessions |
| `benches/` | plain ngspice decks, one per bench, the supply and drive fixtures of the slice and the array, the controller's d_cosim wrapper, and the configurations of the crossed corners, the bus study, the injector's matching, the fast-start switches, the array's scan, rail and crosstalk runs |
| `scripts/` | the 1 MHz amplitude extractor, the measurements that the benches run after ngspice, the finger merge of extracted netlists, and the datasheet's generator and plots |
| `tests/` | unit tests with their cases, the SystemVerilog testbenches of the controller, model and lock-in reader, and the planted faults |
| `signoff/` | the sign-off configurations of the slice and of each drawn block, their locked limits and the pending list |
| `doc/` | the datasheet and its plots, design notes and the design review |

## Benches

| Bench | What it measures |
|---|---|
| noise | .noise at 1 MHz with the terahertz bench model on the row; the selected detector is found as the devices with the gate and one channel terminal on the row, grouped by the other, and its share removed; the removed widths must add up to 3 um; each device's share is listed; the detector's curvature I''/(2 I') and the n it implies, from the row voltage at three sink currents |
| gain | the operating point (row voltage, R_j), the gain at 1 MHz, and a 1 ms imaging dwell that must hold out within 50 mV of vcm |
| settling | a DC sink found by search brings R_j to 5.2 kOhm, then both injector edges; the rising edge is rerun ten times tighter |
| stability | Tian's probe between the OTA and the feedback network, with rst low and high |
| mismatch | one transient a sample: the eight columns in slots of 2.8 us, R_j from a 100 nA step during each reset, two measured periods, amplitudes by the extractor |
| power | supply power over 5 us of imaging mode |
| scan | the whole slice with the controller in d_cosim and kit buffers on its outputs, scanning all eight pixels |
| powerup | the slice with reset held and no controller, from a 10 us supply and reference ramp, rst_n released at 12 us and start high for 32 us after; the time after which vcm, vdd minus vbp and the amplifier's vcm_local stay within 0.1 mV of their final values |
| powerup_scan | the scan bench from the same supply ramp, the scan requested right after start falls |
| faststart (`benches/faststart.toml`) | each fast-start switch's leakage at the operating point, and the step on its filter node when start falls |
| array_noise, array_gain, array_stability, array_power | the slice's benches on the array, every figure once per channel; array_gain also prints the crosstalk from row 0 into each other channel at 1 MHz |
| array_settling | all four injectors switching in one transient, each row's R_j brought to 5.2 kOhm by its own sink (a secant search), each edge rerun ten times tighter |
| array_scan | the array with the controller in d_cosim, `inj_rows` = 1111, all 32 pixels read in eight slots |
| array_mismatch | as mismatch, the 32 pixels of the array in one transient |
| array_isolation (`benches/crosstalk.toml`) | the array scan with `inj_rows` = 0001, the leak into each other row against row 0's own amplitude |
| row (core) | the core with the bias block as schematic, each pixel selected in turn through kit buffers; each pixel's R_j and its switch's V_DS |
| loop (ota), gain (feedback), settling (injector) | the slice's stability, gain and settling decks with the one drawn block extracted and every other block as schematic, in the block's own configuration |
| current, glitch (`benches/injector_mc.toml`) | the injector's sink from a row held at 0.55 V, fed by the bias block; the charge and peak that each steering edge puts on a 5.2 kOhm and 4.1 pF row beyond the square's own step |
| model_check | block runs of the slice for the model's parameters, the model in Icarus, and a transistor transient in test mode; `gain_error_db` between the model's and the transistors' 1 MHz gain; `out_error_db` and its phase between their 1 MHz outputs for the same injector current; `thz_error_db` between the model's output per terahertz bench-model current and per injector current |
| logic | the controller's testbench around the model and the reset test in Icarus; failures, checks and unknown outputs after reset |
| flow | the stock OpenROAD flow on the controller; route violations and the setup and hold slacks at the slow and fast corners |

Every deck that linearises the slice stops with an error unless out is within 50 mV of vcm at its operating point. The scan and mismatch decks stop with an error unless vcm has settled before they measure.
