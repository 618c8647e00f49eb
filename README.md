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

Every block is drawn. The core, the OTA, the feedback network, the injector, the bias block and the current legs are each signed off on their own configuration, and the channel is assembled from the first four and signed off as one layout (section Drawn blocks). Every slice and array bench simulates the six leaf blocks' extracted netlists (Magic, capacitance only, with the fingers of each device merged into m copies of one finger), with the wiring that the channel's assembly adds written in as estimated loads. The extracted column comes from the clean-clone CI run of 840dbe6: the benches at the five corners, the 30 mismatch samples at ss_cold and 1.08 V, model_check, the logic bench and the flow. The last column is the same figure in the CI run of 737f8c2, with the bias block and the legs as schematics, the fingers merged in the summed form and no channel wiring. The datasheet's schematic column (run S, `signoff sim signoff/readout.toml noise gain settling stability power scan --schematic`) was made in the same clone after CI by `make datasheet`.

| Row | Limit | Extracted, worst (at) | Extracted, over the corners | 737f8c2, worst |
|---|---|---|---|---|
| noise_in, input noise at 1 MHz, detector removed | at most 8 nV/rtHz | 7.00 nV/rtHz (ff_hot) | 5.67 to 7.00 | 6.81 |
| gain, row to output at 1 MHz | 19 to 21 dB | 19.84 dB (ss_hot) | 19.84 to 20.08 | 19.85 |
| settling to 1 % at R_j = 5.2 kOhm | at most 250 ns | 165.3 ns (ss_hot) | 126.2 to 165.3 | 158.9 |
| phase_margin, lower of the amplifying and reset loops | at least 55 deg | 68.5 deg (ff_hot) | 68.5 to 80.9 | 66.8 |
| pixel_spread, 30 samples | at most 5 % | 0.507 % (ss_cold, 1.08 V) | 0.121 to 0.507 over the samples | 0.344 |
| pixel_worst, 30 samples | at most 20 % | 0.736 % (ss_cold, 1.08 V) | 0.139 to 0.736 over the samples | 0.634 |
| rj_low and rj_high, 30 samples | 2.8 to 5.2 kOhm | 4.000 to 4.134 kOhm (ss_cold, 1.08 V) | | 4.012 to 4.107 |
| power in imaging mode | at most 1.0 mW | 0.880 mW (tt) | | 0.880 |
| scan_typ and scan_corners, pixels read correctly | 8 of 8 | 8 (every corner) | 2.548 to 2.834 mV per pixel | 8 |
| model_gain, model against a transistor transient at 1 MHz | at most 0.5 dB | 0.028 dB (ss_hot) | 0.026 to 0.028 | 0.028 |
| logic_failures, logic_checks, logic_reset (no corners) | 0 failures, 8 checks at least, 0 unknown | 0 of 86,884 checks failed, 0 unknown output bits | | 0 of 86,884 |
| route_violations, setup and hold slack at slow and fast (no corners) | 0, and at least 0 ns | 0 violations, worst slack 0.128 ns (hold, fast) | | 0.128 ns |
| noise_total, detector included (stretch) | at most 12 nV/rtHz | 19.29 nV/rtHz, unmet (ss_hot) | 16.29 to 19.29 | 19.22 |

The split into bias, legs and channel changed no device, and every `.op`, `.ac` and `.noise` figure at tt stayed the same to its printed digit (`signoff sim signoff/readout.toml noise gain settling stability power scan model_check --corner tt` before and after). The transients moved in their last digits with the order in which the devices reach ngspice (design notes): settle_ns 136.936 against 136.915 ns, gain_error_db 0.026111 against 0.026108, and the scan's amplitudes by up to 0.6 uV. The fast start and the channel's vcm isolation then moved the slice by little: the isolation resistor adds 0.84 to 1.33 nV/rtHz in quadrature at the row (noise_in 6.81 against 6.75 nV/rtHz at ff_hot), the gain falls by 0.01 to 0.02 dB, and the phase margin rises by up to 0.5 degrees. The mismatch samples draw other values, because the netlist now holds other devices in another order (spread 0.130 to 0.348 % against 0.082 to 0.377 % in the CI run of fea6d02). The mismatch rows above come from the slice's bench in its one-transient form (section 4 by 8 array). The scan bench now requests its scan right after start falls, and over the scan vdd minus vbp moves 66 to 177 uV, vcm 24 to 26 uV and vcm_local 6 to 56 uV.

Drawing the bias block and the legs, writing the merged fingers as m copies and adding the channel's wiring moved the slice as follows (the CI runs of 737f8c2 and 840dbe6). noise_in rose by 0.15 to 0.19 nV/rtHz, about 3 %, mostly because the OTA's input pair now carries the gate capacitance of Magic's netlist (section Drawn blocks). The settling time rose by 4.5 to 6.4 ns, with 140 fF on inj and 65 fF on out from the channel's wiring, and the phase margin moved by -0.2 to +2.2 degrees. Over the scan vdd minus vbp moves 102 to 236 uV, vcm 1.6 to 7.4 uV and vcm_local 12 to 52 uV. The mismatch samples draw other values again, because the netlists hold other devices.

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

Each bench prints its figure once per channel, and every channel must meet the slice's limit. Figures from the clean-clone CI run of 840dbe6 (`signoff run signoff/readout.toml`), with all six leaf blocks extracted and merged and the channels' wiring as estimated loads, beside the CI run of 737f8c2 (bias block and legs as schematics):

| Row | Limit | Over the four channels and five corners | Worst (corner) | 737f8c2, worst |
|---|---|---|---|---|
| array_noise_in, input noise at 1 MHz, detector removed | at most 8 nV/rtHz | 5.67 to 7.01 | 7.01 (ff_hot) | 6.81 |
| array_gain, row to output at 1 MHz | 19 to 21 dB | 19.84 to 20.08 | 19.84 (ss_hot) | 19.85 |
| array_phase_margin, lower of the amplifying and reset loops | at least 55 deg | 68.5 to 80.9 | 68.5 (ff_hot) | 66.8 |
| array_settling, all four injectors switching, R_j 5.2 kOhm | at most 250 ns | 126.4 to 165.7 | 165.7 (ss_hot) | 159.3 |
| array_power, imaging mode | at most 4.0 mW (tt) | 3.437 mW | | 3.437 |
| array_spread and array_worst, 10 samples | at most 5 and 20 % | 0.373 to 1.050 and 0.785 to 1.862 % | 1.050 and 1.862 % (ss_cold, 1.08 V) | 1.112 and 1.853 |
| array_rj_low and array_rj_high, 10 samples | 2.8 to 5.2 kOhm | 3.989 to 4.145 kOhm | (ss_cold, 1.08 V) | 4.014 to 4.117 |

The four channels print the same noise and phase margin, and agree within 0.00001 dB of gain and 0.01 ns of settling at every corner, because only their place on the column lines tells them apart. The settling deck's own check, ten times tighter, moved settle_ns by 0.07 to 0.43 ns.

The parallel test scan (`make array`, `benches/array_scan.toml`) ran on 840dbe6's netlists after its CI (`signoff sim benches/array_scan.toml array_scan`, five corners). It reads 32 of 32 and passes its own checks at tt (vcm moves 98.4 uV over the scan against the bench's 100 uV), ff_cold and ff_hot, but the check stops the run at ss_cold (vcm 181.4 uV, each channel's vcm_local 106.9 uV) and ss_hot (vcm 158.7 uV). Before the bias block was drawn tt failed too (113.5 uV). The shared vcm relaxes for several us after start falls (design notes, the array scan). Both scan rows stand in `signoff/pending`: the corner row with its three recorded attempts, and the typical row because the bench stays outside CI while CI is over its CPU budget.

The mismatch benches read every pixel of a sample in one transient. The eight columns are selected in turn in slots of 2.8 us. R_j comes from a 100 nA step of the terahertz bench source during each reset, read before, during and after the step so that the row's drift after the select change cancels, and two injector periods are measured. The slice's bench did the same in eight transients of 6.6 us before. Against a 3.8 us slot with one more period the array's amplitudes agree within 0.01 %. Both benches run at reltol 1e-5 with a 5 ns maximum step. Against reltol 1e-6 and 2 ns on the same two samples at ss_cold (`signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 2`, and the same for mismatch, each run once with each setting), every amplitude moved by 0 to 1.8 uV of about 2.55 mV, nearly the same in every pixel, R_j by up to 11.5 Ohm, the spread by up to 0.007 and the largest deviation by up to 0.035 percentage points, at 0.54 (array) and 0.60 (slice) of the CPU time. Without mismatch at ss_cold the slice's bench reads R_j 4.0555 to 4.0710 kOhm, the highest in slot 0, against 4.0608 kOhm from the core's `.ac` row bench, with the eight amplitudes within 0.005 % of each other. An array sample took about 4.6 CPU-minutes at ss_cold and a slice sample 0.7 before the bias block and the legs were drawn, so the array's ten samples run in CI. With every block drawn they take longer (section CPU time of CI).

Over the ten samples of the clean-clone CI run of 840dbe6 every sample meets the specification's limits: the spread over the 32 pixels is 0.373 to 1.050 % (limit 5 %), the largest deviation 0.785 to 1.862 % (limit 20 %), and R_j 3.989 to 4.145 kOhm (2.8 to 5.2 kOhm). `make array-mc` runs 30 samples outside CI. Its last run, made with the deck at reltol 1e-6 and a 2 ns step (257 CPU-minutes), gave a spread of 0.280 to 1.283 %, a largest deviation of 0.496 to 2.559 % and R_j 3.998 to 4.125 kOhm.

Crosstalk from row 0 into the other rows at 1 MHz, from the array_gain bench's `.ac` run with the terahertz bench model on row 0 alone (the clean-clone CI run of 840dbe6, `signoff run signoff/readout.toml`): -87.0 dB at tt, -84.9 at ss_cold, -83.7 at ss_hot, -87.1 at ff_cold and -85.3 dB at ff_hot, the same into each of rows 1 to 3, against the -60 dB target (-86.7 to -83.8 dB in the CI run of 737f8c2). Before each channel took vcm through its own 6 MOhm and 10.1 pF, the same run read -46.9 dB at tt. The isolation scan (`benches/crosstalk.toml`, inj_rows = 0001, two slots) was run at tt only (`signoff sim benches/crosstalk.toml array_isolation --corner tt`). Its own settled-line check voided the run, because vcm moved 1.39 mV over its two slots, which is not explained yet, and `scripts/isolation.py` read -74.1 dB into each other row from that run's waveform. The other corners were not run.

The vdd rail from the bias column to the far channel's mirror is a TopMetal2 trunk 25 um wide (99 mOhm for each 170 um pitch at 14.5 mOhm/sq) and a TopMetal1 branch of 20 by 200 um (210 mOhm), from the sheet resistances of the SG13G2 process specification, section 2.13. At 0.71 mA a channel and 70 C the far mirror's supply drops 0.66 mV (0.75 mV at 0.8 mA a channel), under the 1 mV that keeps its R_j within about 0.25 %. `make array-rail` writes those resistances into the array and runs the mismatch bench at ss_cold against the same samples without them: the far drop reads 0.555 to 0.563 mV, and the spread moves from 0.570, 0.832 and 0.709 % to 0.581, 0.823 and 0.695 % over three samples (a run before the vbp and vcm filters took their final values).

The array draws 3.437 mW at tt in imaging mode (limit 4.0 mW, four channels at the specification's 1.0 mW).

## Drawn blocks

Every analog block is drawn by its own klayout.db script in `layout/`, with the kit's PCells and the drawing primitives of `layout/draw.py`, within a strip 170 um tall so that the array can stack four rows at the antenna pitch. Each block has its own configuration (`signoff/BLOCK.toml`, kind analog, with its locked limits): DRC in the kit's deck, LVS by Magic and netgen, and one row at the five corners from a slice deck that holds the drawn block extracted and every other block as schematic. The channel places the drawn core, OTA, feedback network and injector as instances, draws the wires between their pins and the channel's own vcm isolation and start switch, and is extracted and signed off as one layout. Figures from the clean-clone CI run of 840dbe6:

| Block | Script | Size um | Area um2 | Wiring fF | Row on the block alone | Over the five corners |
|---|---|---|---|---|---|---|
| core | `layout/core.py` | 1310 by 52 | 68,120 | 556 | rj, 2.8 to 5.2 kOhm | 4.061 to 4.451 kOhm |
| OTA | `layout/ota.py` | 153 by 162 | 24,729 | 794 | phase_margin, at least 55 deg | 69.9 (ff_hot) to 82.0 deg |
| feedback network | `layout/feedback.py` | 213 by 127 | 27,051 | 465 | gain, 19 to 21 dB | 19.838 (ss_hot) to 20.069 dB |
| injector | `layout/injector.py` | 412 by 38 | 15,477 | 424 | settling, at most 250 ns | 116.0 to 155.6 ns (ss_hot) |
| current legs | `layout/legs.py` | 138 by 98 | 13,473 | 266 | noise_in, at most 8 nV/rtHz | 5.571 to 6.881 (ff_hot) |
| bias block | `layout/bias.py` | 229 by 168 | 38,472 | 800 | scan right after start falls, 8 of 8 pixels | 8 at every corner |
| channel | `layout/channel.py` | 1760 by 170 | 298,496 | 3,084 | gain, 19 to 21 dB | 19.844 (ss_hot) to 20.085 dB |

The legs are the OTA's, the feedback network's and the injector's PMOS in one nwell row with the reference's 3.3 um fingers and orientation and a dummy at each end, each degeneration rppd on the substrate under its PMOS. The bias block holds the row mirror's reference side, drawn like the core's output leg, the cascode bias, the common-mode reference, the filter rhigh as folded pieces on the substrate with their MIMs beside them, and the two fast-start switches. The channel has the OTA turned by 180 degrees so that inm is about 8 um long, the feedback network beside it and the core beyond, and the injector over the core's first pixels on the side away from the select edge. inj runs to the pin edge in a vss tube (Metal2 floor, Metal3 walls, Metal4 lid), and vbp and vbc run under the feedback network to the core. The OTA has its own fast-start switch (0.7/0.13 um NMOS) across its tail-bias filter, with a start pin and a substrate tie beside it.

Every change of layer on a current path has at least two cuts, with these exceptions. The kit's rhigh, rppd and rsil PCells draw one contact bar at each head at any width from 0.48 um, never two contacts. The legs' rppd heads have a second row of contacts on poly beyond each head. The bias block's resistors are 1 um wide, so each head's bar is as long as two contacts and their space, but it is one cut. The reset rhigh in the feedback network keeps one bar at each end (0.5 um wide). A 1.42 um version, whose bar is as long as four contacts, added 74 fF to the reset node and raised noise_in by about 0.5 nV/rtHz at tt, because the reset resistor's noise then reaches inm through that capacitance, so it was not kept (design notes). The DC element's 60 replica fingers lose one finger of 60 to a void.

Each input that reaches only gates inside its block has one of the kit's antenna diodes at its pin, in the schematic and the layout: sel0 to sel7 in the core, inj in the injector, rst in the feedback network, and start in the OTA and the bias block. The diode is the p+ `dpantenna` to vdd in a well of its own, because ngspice's transient stalls on the model of the n+ `dantenna` once its line falls (design notes). signoff runs no antenna check, so `make antenna` runs the kit's antenna deck on every drawn block and fails on a violation or on a report that is missing or incomplete (`scripts/antenna.py`). It runs in `make layout` and `make test`, and every block passes, the feedback network among them, which failed Ant.b on rst (cumulative ratio 367 against 200) before its diode.

The coupling check (`scripts/coupling_check.py`, `make coupling`, in `make layout` and `make test`) reads the channel's extraction and fails if inj or a select line couples more than 0.01 fF to vbp, 0.004 fF to vcm or 0.001 fF to inm. The extraction holds no capacitor at all between those nets, and Magic writes couplings down to about 0.002 fF here. inj's largest couplings are 138.8 fF to its vss tube, 1.16 fF to vdd and 0.14 fF to the injector's own inverted drive, and each select line's are 3.2 fF to vss, 1.5 fF to row and 0.3 fF to its own pixel's foot.

The slice's and the array's configurations list the six leaf blocks, each with its merged netlist, because the locked rows name them. The wiring that the channel adds between them is written into `circuits/readout.spice` and `circuits/array.spice` as estimated loads on the channel's ports, each at least what the channel's extraction adds on that net beyond the four blocks' own extractions (`python3 scripts/wiring_loads.py` after `make layout`):

| Net | Channel fF | Blocks fF | Added fF | Estimated load fF |
|---|---|---|---|---|
| row | 453.5 | 442.3 | 11.2 | 12 |
| inm | 77.4 | 76.3 | 1.1 | none (inside the channel) |
| out | 402.0 | 338.1 | 64.0 | 65 |
| inj | 140.1 | 2.4 | 137.7 | 140 |
| rst | 41.3 | 16.3 | 25.1 | 26 |
| vbp | 85.1 | 44.9 | 40.2 | 41 |
| vbc | 53.7 | 13.8 | 39.9 | 40 |
| vcm | 15.4 | 0 | 15.4 | 16 |
| vcm_local | 81.0 | 32.9 | 48.0 | none (inside the channel) |
| start | 37.3 | 1.6 | 35.6 | 36 |
| ibias_ota, ibias_fb, ibias_inj | 34.1, 58.3, 55.3 | 13.9, 22.6, 7.0 | 20.2, 35.8, 48.3 | 21, 36, 49 |

A load inside the channel's own schematic would fail the channel's LVS as an element that can't be drawn, so inm and vcm_local carry none. The channel's own gain row, on its whole extraction, reads 19.844 to 20.085 dB against 19.838 to 20.069 dB for the feedback network's row with the other blocks as schematics. Inside a row the extraction holds no capacitor between a select line and vbp, vbc or vcm, so the array keeps only the column foot's crossings (0.1 fF a line, 0.4 fF for rst).

Magic writes every finger as its own transistor, and an ngspice run's cost follows the number of devices. `scripts/merge_fingers.py` merges the fingers of each extraction that share gate, bulk, both channel nets (in either order), model and length into one instance, and joins resistor pieces drawn in series into one resistor (design notes). Fingers of equal width become m copies of one finger with the mean junction areas, and fingers of unequal width keep the summed form (summed width, finger count and areas). The m form matters because the kit's MOS model divides its outer-fringe capacitance by the finger count: written as one device with 40 fingers, the OTA's input read 428 fF at 1 MHz and tt, against 598 fF on Magic's own netlist and 598 fF as 40 copies (a scratch open-loop deck with inp held for AC, not kept). The OTA's schematic, one device with ng = 40, reads 530 fF for the same reason. The README's earlier 450 against 563 fF, put down to Magic leaving out an overlap estimate, was this effect. signoff takes the merged netlist through each cell's `extracted` key and checks it against the schematic. A merged device takes one mismatch draw for all its copies, so the mismatch between the fingers of one device is left out, and mismatch figures from merged netlists can read a lower spread than the drawn layout.

`make merge-check` runs noise, gain, settling and stability at tt and ss_hot on Magic's own netlists of all six drawn blocks (`benches/split.toml`) and on the merged ones (`make merge-check JOBS=5` on 840dbe6's layouts after its CI, five runs at a time):

| Figure | tt, Magic's netlists | tt, merged | ss_hot, Magic's netlists | ss_hot, merged |
|---|---|---|---|---|
| noise_in, nV/rtHz | 6.1706 | 6.1702 | 6.8449 | 6.8439 |
| gain, dB | 20.0266 | 20.0253 | 19.8452 | 19.8436 |
| settle_ns | 142.42 | 142.50 | 165.19 | 165.34 |
| phase margin, deg | 75.26 | 75.31 | 80.83 | 80.85 |
| noise, gain, settling and stability, summed wall time of the four runs, s | 1101 | 191 | 1317 | 197 |

The core's 146 fingers become 18 instances, the OTA's 207 become 11, the feedback network's 68 become 9, the injector's 43 become 12, the legs' 50 become 6 and the bias block's 71 become 10. The noise bench still finds the detector on the merged core, now as three copies of a 1 um finger.

The capacitance at inm, which sets both the gain and the noise gain, was estimated at 30 fF before the blocks were drawn (20 fF in the feedback network and 10 fF in the slice, all to ground). The extraction gives 76.3 fF (read from `build/merged/feedback.spice` and `build/merged/ota.spice`, which `make layout` writes): 43.5 fF in the feedback network (26.8 fF to vss, 12.8 fF to row beside Cin and 3.7 fF to out beside Cf) and 32.8 fF in the OTA (16.2 fF to vss and 16.6 fF to the pair's own tail, load and output nodes). Cf was trimmed from 189 to 186 fF (11.07 um) for the extracted network, so the gain stays centred near 20 dB.

The injector was resized before it was drawn, because each row of the array will have its own. Its sink is 4u/40u and its input diode 40u/40u, against 1u/10u and 10u/10u before, with the same W/L. Over 30 samples at ss_cold one injector's 100 nA has 0.83 % sigma/mean with the bias block's injector leg on the drawn injector (`make injector-mc`), and 0.87 % on the schematic (the same run with `--schematic`), of which 0.78 % is its own mirror. Before the resize the schematic gave 3.13 %, 3.09 % from the mirror (the leg alone is 0.32 %). Its current is 101.3 to 102.4 nA over the corners. The steering glitch on the schematic moved by under 0.01 fC with the larger sink (0.16 to 0.31 fC over the corners). On the drawn injector it is 0.08 to 0.34 fC (`make injector-mc`), the most at ff_hot, where 15.5 fF of wiring on the sink's drain adds to the tail's charge.

The drawn core is 1310 by 52 um (68,120 um2). Its row and vss buses run on Metal3, 10 and 12 um wide, at 13.2 and 11.1 Ohm from the pins to the farthest pixel at the process's highest sheet resistance. These are hand figures from the kit's sheet resistance (design notes). With those resistances written into the schematic core (`make bus`, ss_cold at 1.08 V), each pixel's test-mode amplitude rises by 0.04 % (pixel 0) to 0.59 % (pixel 7), and the spread over the same 10 samples moves from 0.145 to 0.312 % to 0.208 to 0.362 %. Each pixel's RF short sits beside its switch, strapped to the detector's row terminal and to the switch's source, so the terahertz current loop closes inside the pixel (about 20 pH by hand, design notes).

## Power-up

The bias filters are slow on purpose (vbp 1 MOhm on 11.6 pF, vbc 1 MOhm on 1 pF, vcm's isolation in each channel 6 MOhm on 10.1 pF, the OTA's tail bias 2 MOhm on 7.4 pF), so each has a fast-start switch across its resistor, closed while the controller's `start` is high. start is asserted while rst_n is low and for 128 clocks (32 us at 4 MHz) after its release, and the controller holds pixel 0 selected and the amplifier in reset until it falls. A scan may be requested on the first clock after that.

From a 10 us ramp of the supply and the reference, with rst_n released at 12 us, the lines come within 0.1 mV of their final values 33.9 (ss_hot) to 52.6 us (tt) after the release (vcm 26 to 41 us, vdd minus vbp 46 to 54 us and the amplifier's vcm_local 25 to 65 us from the start of the ramp, slowest at tt; `signoff sim signoff/readout.toml powerup`, run P of the datasheet, every block drawn). The scan bench started from the same ramp (`powerup_scan`) reads 8 of 8 pixels at every corner with the last measure window closing 88.4 us after rst_n's release (`make powerup`), so a whole test scan fits within 100 us of the release. Before the bias block and the legs were drawn the lines settled 26.4 to 50.5 us after the release. The scan bench proper starts from an operating point with every select low, as at power-up before the controller's reset acts, and requests its scan right after start falls. It stops with an error unless vdd minus vbp stays within 1 mV and vcm and vcm_local within 0.1 mV over the scan.

Each switch leaves a small step on its node when it opens, and leaks little while it is open (`make faststart`, the leakage on the schematics, where each switch keeps its name, and the step on the drawn blocks):

| Switch | Leakage ff_hot, pA | Leakage ss_cold, pA | Step ff_hot, uV | Step ss_cold, uV |
|---|---|---|---|---|
| vbp, across its 1 MOhm filter (NMOS 0.64/0.13 um) | 0.89 | 0.0029 | -80.3 | -54.6 |
| vbc, across its 1 MOhm filter (NMOS 0.64/0.13 um, 1 pF, back within about 1 us) | 0.38 | 0.0007 | -1127 | -792 |
| vcm_local, across the channel's 6 MOhm isolation (transmission gate) | 6.07 | 0.078 | 51.9 | 43.6 |
| the OTA's tail bias, across its 2 MOhm filter (NMOS 0.7/0.13 um) | 0.052 | 0.0028 | -46.2 | -27.7 |

The bias block's two switches are 0.64 um wide, where the kit's PCell draws two contacts a side, against 0.3 um on the schematic before it was drawn, which gave leakages of 0.43 and 0.19 pA and steps of -22.8 and -265 uV at ff_hot. The shared vcm has no switch of its own: its filter is 50 kOhm on 13.8 pF (0.7 us), and it steps by -14.2 uV (ff_hot) and 1.9 uV (ss_cold) when start falls.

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

The project needs these tools, which the machine image provides: ngspice 45 with d_cosim and Icarus Verilog 13, KLayout 0.30 with the kit's PCells, Magic and netgen, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, the IHP SG13G2 kit under `PDK_ROOT`, Python 3, and `signoff`, the sign-off command. `make test` and `make datasheet` install the Python packages that the project imports (NumPy, pytest and matplotlib) from PyPI. `make test` runs the unit tests, the controller's testbench, the kit's antenna deck on every drawn layout and the channel's coupling check, and ends with `signoff run` on every configuration in `signoff/` (the slice, `readout.toml`, the six drawn blocks, `core.toml`, `ota.toml`, `feedback.toml`, `injector.toml`, `legs.toml` and `bias.toml`, and the drawn channel, `channel.toml`), and the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Today the slice ends in SIGNOFF OPEN, because the array's two scan rows stand in `signoff/pending`: their bench's own check on the bias lines does not pass yet at tt and the slow corners, so it runs outside CI (`make array`). The six drawn blocks and the channel end in SIGNOFF PASS. `.ci/run` then checks that every drawn layout and merged netlist is still in `build/`, so that the single-bench commands quoted here run after `make test`.

## CPU time of CI

CI runs the unit tests, the controller's testbench, the antenna deck and the coupling check, and every sign-off configuration. `.ci/run` on a clean clone of 840dbe6 with an empty HOME took 49 min 6 s on 8 cores and 284.6 CPU-minutes (user 16,939.5 s and sys 138.7 s, from `/usr/bin/time`), on a machine that ran nothing else. That is over the budget of 200 CPU-minutes, and CI stays over it until the array's benches are made cheaper again. The clean-clone CI of 737f8c2, with the bias block and the legs as schematics and the fingers merged in the summed form, took 176.6 CPU-minutes beside three other workers' jobs. The table gives each bench's wall time in the run of 840dbe6, summed over its runs and read from the run folders' file times, with the run of 737f8c2 beside it. With more threads than cores these sums run above the runs' CPU time, so they rank the benches rather than add up to the total.

| Configuration | Bench | Runs | Minutes, 840dbe6 | Minutes, 737f8c2 |
|---|---|---|---|---|
| readout | array_mismatch | 10 | 81.4 | 63.8 |
| readout | array_settling | 5 | 43.4 | 28.1 |
| readout | mismatch | 30 | 31.4 | 37.8 |
| bias | scan | 5 | 16.1 | |
| readout | array_stability | 5 | 13.7 | 11.4 |
| readout | settling | 5 | 13.4 | 13.1 |
| readout | scan | 5 | 12.8 | 22.6 |
| injector | settling | 5 | 11.4 | 9.6 |
| readout | array_noise | 5 | 8.7 | 16.1 |
| channel | gain | 5 | 5.7 | |
| readout | gain, array_gain | 10 | 7.0 | 8.6 |
| feedback | gain | 5 | 3.5 | 3.0 |
| readout | noise, stability, power, array_power | 12 | 2.1 | 2.2 |
| legs, ota, core | noise, loop, row | 15 | 1.8 | 1.0 |

model_check, logic and flow leave no start time in their folders. In earlier runs they took about 8, 1 and 3 CPU-minutes. The antenna deck on the seven drawn layouts takes about 1 CPU-minute. Two array mismatch samples at ss_cold took 830 CPU-seconds as CI runs them, 858 with the fingers merged in the summed form and 596 with the bias block and the legs as schematics (`signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 2` and the same on two scratch copies of the configuration, not kept, run side by side after CI). So the drawn bias block's and legs' extractions make the array's transients about 40 % dearer, and the m copies cost nothing. The array's mismatch and settling benches are where CI has to win its time back.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | the scan bench at tt: prints each pixel's 1 MHz amplitude and `pixels_ok` |
| `make corners` | noise, gain, settling, stability, power and scan at the five corners |
| `make mc VDD=1.08` | the 30-sample mismatch bench at ss_cold and the given supply |
| `make layout` | draws the core, the OTA, the feedback network, the injector, the legs, the bias block and the channel into `build/layout/`, merges the fingers of each extraction into `build/merged/`, runs the antenna deck and the coupling check, then each block's own configuration (DRC, LVS and its row at the five corners) |
| `make antenna` | the kit's antenna deck on every drawn layout (`scripts/antenna.py`) |
| `make coupling` | the couplings from inj and the select lines to vbp, vbc, vcm and inm in the channel's extraction (`scripts/coupling_check.py`) |
| `make merge-check` | noise, gain, settling and stability at tt and ss_hot on Magic's own netlists against the merged ones, outside CI |
| `make injector-mc` | one injector's current over 30 mismatch samples at ss_cold, and its current and steering glitch at the five corners, on the drawn injector, outside CI |
| `make powerup` | the power-up bench and a test scan from a supply ramp (`powerup_scan`) at the five corners |
| `make faststart` | each fast-start switch's leakage (on the schematics, where devices keep their names) and the step it leaves on its filter node when it opens (on the drawn blocks), at ff_hot and ss_cold, outside CI |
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
| `layout/` | one klayout.db script per drawn block (`core.py`, `ota.py`, `feedback.py`, `injector.py`, `legs.py`, `bias.py`) and for the channel that places four of them (`channel.py`), the drawing primitives that they share (`draw.py`), and the configuration that extracts them for merging (`extract.toml`) |
| `rtl/scan_ctrl.sv` | the test-scan controller |
| `model/` | the real-number model of the slice, the array model of four slices, the lock-in amplitude reader, the model's test-mode and scan tops, and model_check's ngspice decks |
| `flow/` | the controller's stock OpenROAD flow: script, configuration, SDC and the two timing and layout sessions |
| `benches/` | plain ngspice decks, one per bench, the supply and drive fixtures of the slice and the array, the controller's d_cosim wrapper, and the configurations of the crossed corners, the bus study, the injector's matching, the fast-start switches, the array's scan, rail and crosstalk runs |
| `scripts/` | the 1 MHz amplitude extractor, the measurements that the benches run after ngspice, the finger merge of extracted netlists, the antenna and coupling checks, the channel's wiring loads, and the datasheet's generator and plots |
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
| faststart, faststart_step (`benches/faststart.toml`) | each fast-start switch's leakage at the operating point, and the step on its filter node when start falls |
| array_noise, array_gain, array_stability, array_power | the slice's benches on the array, every figure once per channel; array_gain also prints the crosstalk from row 0 into each other channel at 1 MHz |
| array_settling | all four injectors switching in one transient, each row's R_j brought to 5.2 kOhm by its own sink (a secant search), each edge rerun ten times tighter |
| array_scan | the array with the controller in d_cosim, `inj_rows` = 1111, all 32 pixels read in eight slots |
| array_mismatch | as mismatch, the 32 pixels of the array in one transient |
| array_isolation (`benches/crosstalk.toml`) | the array scan with `inj_rows` = 0001, the leak into each other row against row 0's own amplitude |
| row (core) | the core with the bias block as schematic, each pixel selected in turn through kit buffers; each pixel's R_j and its switch's V_DS |
| loop (ota), gain (feedback), settling (injector), noise (legs), scan (bias), gain (channel) | the slice's decks with the one drawn block, or the drawn channel, extracted and every other block as schematic, in the block's own configuration |
| current, glitch (`benches/injector_mc.toml`) | the injector's sink from a row held at 0.55 V, fed by the bias block; the charge and peak that each steering edge puts on a 5.2 kOhm and 4.1 pF row beyond the square's own step |
| model_check | block runs of the slice for the model's parameters, the model in Icarus, and a transistor transient in test mode; `gain_error_db` between the model's and the transistors' 1 MHz gain; `out_error_db` and its phase between their 1 MHz outputs for the same injector current; `thz_error_db` between the model's output per terahertz bench-model current and per injector current |
| logic | the controller's testbench around the model and the reset test in Icarus; failures, checks and unknown outputs after reset |
| flow | the stock OpenROAD flow on the controller; route violations and the setup and hold slacks at the slow and fast corners |

Every deck that linearises the slice stops with an error unless out is within 50 mV of vcm at its operating point. The scan and mismatch decks stop with an error unless vcm has settled before they measure.
