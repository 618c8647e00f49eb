# Design notes

Failures met while designing, each with its cause and the fix. Figures in the row, amplifier and controller sections come from design-time scratch decks on the schematic, which are not kept in the project. Figures in the bench section come from the project's benches, run by `signoff sim signoff/readout.toml BENCH` at the corner named.

## Row mirror

- **A plain long-L PMOS mirror was too noisy.** On the kit's model a PMOS mirror device gives about 1.1/sqrt(V_DSsat) pA/rtHz at 1 MHz, so 1.65 pA/rtHz at 12/8 um and about 3 pA/rtHz in weak inversion. We degenerated every PMOS leg of the mirror with an rppd resistor (12.5 kOhm, 0.18 to 0.20 V) under a weak-inversion PMOS. The mirror's share is now 0.95 to 1.13 pA/rtHz (3.9 to 5.1 nV/rtHz at the row). The mirror is still cascoded, and the resistor takes the headroom that a larger V_DSsat would have taken.
- **The mirror device left saturation at ss_hot** (V_SD 0.143 V against V_DSsat 0.147 V). We lengthened the vbc drop resistor and made the cascode three times wider for a lower V_DSsat.

## Pixel

- **A 5 um column switch gave 171 Ohm at ss_cold**, above the 100 Ohm that the noise budget allows. It is now 10 um (ng=8), 86 Ohm at ss_cold and 95 Ohm at ss_hot.

## Injector

- **The first sink gave 111 nA.** An L = 10 um sink in weak inversion still has 31 nS of output conductance, and its drain swings between the row and the dump node. A cascoded 10 to 1 mirror now gives 101.5 to 103.2 nA at every corner.
- **The steering glitch reached 73 uV at ff_hot**, because the tail node's charge landed on the row. A cascode under the steering pair, minimum-size switches and a 0.2 um dummy bring it to about 0.26 fC, which decays with R_j C_row (about 17 ns).
- **One injector's 100 nA had 3.1 % sigma at ss_cold**, too much once each row of the array has its own injector. Over 30 samples (`make injector-mc`, schematic) the 1u/10u sink against the 10u/10u diode gave 3.13 % sigma/mean with the bias block's injector leg, 3.09 % from the 10 to 1 mirror alone and 0.32 % from the leg alone. The sink is now 4u/40u and the diode 40u/40u, both of 2u/40u fingers. W/L stays 0.1, so V_GS, gm/I (about 20 /V) and the cascode's headroom are as before, and 16 times the area gives 0.87 % (0.78 % from the mirror) on the schematic and 0.83 % on the drawn injector. The current stays at 101.3 to 102.4 nA over the corners, and with the row at 0.5 V the sink cascode keeps 109 mV above V_DSsat at ss_cold. The steering glitch on the schematic moved by under 0.01 fC and the settling by under 1 ns.

## Bias

- **vcm from a 4u/0.5u NMOS diode sat at 0.46 V with 70 mV of spread.** vcm is now an NMOS diode (1u/2u, sized for a flat temperature coefficient) at 5 uA plus a 0.2 V drop on an rppd resistor, 0.61 to 0.74 V over the corners.
- **MOS filter capacitors leak too much.** The lv gate oxide leaks about 15 pA/um2 at tt, which offsets vbp and vcm by tens of mV through MOhm filter resistors. Every filter capacitor is a cap_cmim (about 25 pF in all).

## Amplifier

- **Junction areas were entered in the wrong unit.** An area of `29u` is 29 mm2, which put about 28 nF on a drain. Areas are now written in `p` (29p for 29 um2).
- **An operating point looked railed.** With abstol = 1e-15 the operating point failed and ngspice fell back silently to a transient one, leaving out at 1.0 to 1.19 V, because the gigaohm nodes had not settled. We went back to the default abstol. Every linearising deck now checks that out is within 50 mV of vcm.
- **The OTA's bias diode dominated the noise** (4 to 6 nV/rtHz at the row). The 1 to 24 tail mirror carries its noise, and the bleed resistors across the loads turn tail noise into a differential error. The tail and sink gates are now filtered to about 10 kHz (2 MOhm rhigh and an NMOS capacitor of about 7.5 pF).
- **The tail filter first used an NMOS gate capacitor** (200/4 um, about 7.5 pF). Its gate leakage flows through the 2 MOhm filter resistor and moves the tail bias with temperature and corner, as found for the bias block's filters. It is now a 7.4 pF cap_cmim. The worst noise and phase margin moved by under 0.03 nV/rtHz and 0.3 degrees.
- **The PMOS loads are noisy** at the V_SG that ss_cold allows (6 to 8 pA/rtHz at 200 uA). An rppd bleed across each load carries about half of each side's current, and the first stage runs at about 500 uA rather than 400 uA to hold the hot corners under 4.5 nV/rtHz.
- **The first DC element gave 42 to 135 MOhm.** A 0.3/4 um element against a 4.5/2 um replica does not keep its W/L ratio, because of narrow- and short-channel effects. The replica is now 60 fingers of the element's own geometry (0.3/8 um), which gives 0.30 to 0.53 GOhm.
- **The reset resistor was centred at 0.55 MOhm, not 0.4 MOhm.** rhigh's corners and its temperature coefficient (-2300 ppm/K) would take 0.4 MOhm below 0.3 MOhm at ff_hot. The path spans 0.375 to 0.75 MOhm.
- **The gain sat 0.4 to 0.6 dB under 20 dB.** With Cin and Cf cut from the same 200 fF unit, the loop gain left at 1 MHz took 0.37 to 0.62 dB from Cin/Cf = 10, and the gain row read 19.38 dB at ss_hot against its 19 dB floor (`make corners` before the trim; 19.37 dB at the crossing ss_bcs_hot, `signoff sim benches/crossings.toml gain --schematic` before the trim). Cf is now an 11.17 um square of 189 fF, 5.6 % under the Cin unit, and Cin/Cf of 10.6 puts the schematic's gain at 19.85 to 20.11 dB over the five corners (`signoff sim signoff/readout.toml gain --schematic`). The smaller Cf lowers the feedback factor by about 5 %, which added 2 to 4 ns of settling and up to 1 degree of phase margin, and left noise_in within 0.02 nV/rtHz.
- **The input pair's gate leakage peaks at the low supply, not at ff_hot.** At 1.32 V the gate-drain tunnelling current of the inm transistor cancels most of its gate-channel leakage, because its drain sits 0.25 V above the gate. At 1.08 V the drain sits within 10 mV of the gate, and at the crossing ff_lowv_hot (fast, 1.08 V, 70 C) about 32 pA flows from inm through the DC element, against 3 pA at ff_hot (scratch operating-point decks at those two corners, not kept). The output then sits 19 mV from vcm (`make crossings`), inside the 50 mV that the linearising benches allow, so no change was made.
- **The reset switch's charge is left as it is.** When reset opens, out steps by -2.6 to -3.7 mV over the five corners and then relaxes through the DC element at 0.02 to 0.12 mV/us (a scratch transient of the slice at the five corners, reset released at 2 us, not kept). The step is under 1 % of the output's headroom, and the amplitude extractor fits the ramp away. A half-size dummy switch would cut the step but add capacitance at inm, which raises the noise gain.
- **A first loop-gain script gave the wrong phase.** It was found against a plain voltage-injection break. The stability bench uses Tian's formula, which was checked on a two-pole loop with a known margin (37 degrees expected, 37.2 measured).

## Controller

- **The clock was counted twice.** With adc_bridge thresholds of 0.5 and 0.7 V the bridge passes X between them, and Icarus counts both 0 to X and X to 1 as rising edges. Both thresholds now sit at vdd/2.
- **Reset after rst_n release lasted 7.5 clocks.** The count began at release. It is now loaded with 8 at reset, so the first edge counts like a select change.
- **Icarus 13 returns 1 from `$isunknown`** on the 15-bit concatenation of the outputs. The testbench checks for X and Z with a reduction XOR.

## Benches

- **The first scan read 1.06 to 2.50 mV, climbing pixel by pixel.** The controller's outputs are all low at the operating point, because d_cosim runs the Icarus model only from the transient on. The row is therefore open at t = 0, as at power-up. Selecting pixel 0 pulls the row mirror's gate charge onto vbp (62 mV), and vbp's filter takes about 30 us to recover, so the row current was high through the scan. The scan bench now powers up, holds reset, requests the scan at 150 us, and stops with an error unless vbp and vcm have settled. The 150 us wait costs about three minutes of simulation per corner.
- **The falling injector edge read 412 ns of settling.** After reset the output relaxes towards the DC element's own offset with R Cf near 80 us, about 0.1 mV/us, so a flat final value never holds a 52 uV band. The settling bench fits a line to the last 400 ns before the next edge and measures settling against that line. The rising and falling edges now agree (132 and 127 ns at tt).
- **Two of 240 pixel runs in the mismatch samples read R_j above 10 kOhm.** Each .ac solved its own operating point from scratch, failed gmin and source stepping, and fell back to a transient operating point with vbp unsettled. Altering the select sources in place of `alterparam` and `reset`, and a 1 TOhm shunt on every node, did not prevent it. The transient runs' own operating points converged in those samples. The mismatch bench now takes R_j inside each pixel's transient, from a 100 nA step of the terahertz bench source after the injector stops. No sample has fallen back since (`make mc VDD=1.08`, 30 samples). The settling bench also moves its sink with `alter`.
- **A bench parameter named `pixel` was undefined** in every source that used it, because a subcircuit has the same name. It is called `selected`.
- **Three control-section slips voided the first runs.** The noise analysis saved nothing while the deck's `save` list was in force, and its plot is not always named `noise1`. The stability loop compared a string with `eq`, which ngspice reads as a vector name. The noise deck now returns to `save all` before `.noise` and prints from the current plot, and the stability loop counts its modes 0 and 1.
- **The gain bench was void on the extracted core.** It printed the row current from the detector's drain current by instance name, and the extracted devices are renumbered. It now measures through nets only: the row voltage, and R_j from the row impedance. The switch's V_DS moved to the core's own `row` bench, because signoff rewrites a probe of a net inside the core (`xdut.xpixel3.foot` to `xdut.xpixel3_foot`) only where the core is the bench's top instance, and the slice benches reach it as `xdut.xcore`.
- **A post-reset ramp was read as lost amplitude.** A demodulation over whole periods reads a slope s as an in-phase error of -2 s / omega. The extractor now fits an offset, a slope and the whole periodic part by least squares. A fit of the 1 MHz terms alone read the square test case (`tests/cases/square_in_phase.txt`) 1.7 % low over three periods, because its odd harmonics leaked through the slope. The window must now hold two whole periods at least.
- **The detector's noise was only partly removed on the extracted core.** Magic writes each detector finger as its own transistor, some source first, and the script took only those with the drain on the row. It now takes the devices with the gate and one channel terminal on the row, grouped by the other terminal, and fails unless the removed widths add up to 3 um. A noisier device of another width with its gate and drain on the row now stops the run rather than being passed over.
- **The scan's 150 us start is not a power-up time.** From a supply ramp of 10 us (a bench whose ramps, it turned out later, did not start from zero), vcm takes 0.35 to 1.15 ms to come within 0.1 mV of its final value and vbp 0.14 to 0.33 ms (`make powerup`, every corner, slowest at ss_cold), because the vcm filter is 6 MOhm of rhigh and 13.8 pF. A fast-start switch across the filter resistors would need a start signal on the slice's ports, so the power-up time is stated in the README instead.

## Core layout

- **The row bench read 20.8 kOhm at first.** It included the supply fixture with the next stage's load on `out`, a node with no DC path in a bench without the amplifier, so the operating point failed and ngspice fell back to a transient one (`signoff sim signoff/core.toml row --corner tt`, first draft of the bench). The row bench now has its own supply and reference lines.
- **Bus resistance, a hand figure.** The extraction is capacitance only, so the buses' series resistance is taken from the SG13G2 process specification (section 2.13): Metal3 is 88 mOhm/sq typical, 103 mOhm/sq at most, with 3500 ppm/K. From the row pin to the farthest pixel the row bus (10 um wide, 1284 um, 128 squares) is 11.3 Ohm typical and 13.2 Ohm at most (15.3 Ohm at 70 C), and the vss bus (12 um wide, 1290 um, 108 squares) 9.5 and 11.1 Ohm (12.8 Ohm at 70 C). Each pixel's own Metal2 tap and vias add about 1.5 Ohm, the same for every pixel. Each bus stays under 20 Ohm, 0.5 % of R_j, so the two together add under 1 % of gradient across the row. `make bus` runs the mismatch bench at ss_cold and 1.08 V on the schematic core with these resistances at their highest written in (`benches/core_bus.spice`), against the same 10 samples without them. The bus raises each pixel's amplitude by 0.04 % (pixel 0) to 0.59 % (pixel 7) in every sample, as (R_row + R_vss) / R_j predicts, and moves the spread from 0.145 to 0.312 % to 0.208 to 0.362 % and the largest deviation from 0.24 to 0.54 % to 0.36 to 0.71 %. A first draft of the study netlist put the vss tap 94 um from the pin, as the row's is, where the drawn tap is 101 um away. Corrected, the figures are the same to the digits given.
- **The rppd's body was described wrongly here.** An earlier note said that Magic leaves the mirror resistor's body as a net of its own. The extracted line (`X115 vdd mirror_top vss rppd`, `signoff extract layout/extract.toml core`) ties the body to vss, as the schematic does. What floats is a small wiring net beside the resistor's left end (`net_6_3_34_2`, 17 fF, 15 fF of it to vss), which connects to no device and which signoff ties off through 1e15 Ohm. It carries no current.
- **Single vias on the row current path.** The mirror's rppd met Metal2 through one Via1 at each end, and the nwell tie and the vbp and vbc gate bars through one each, so a single void would open the row. Each now has two cuts. DRC, LVS and the `row` bench pass again (`signoff run signoff/core.toml`, R_j 4.06 to 4.45 kOhm, unchanged).
- **The RF short closed its loop through the buses.** Each pixel's MIM sat 10 to 20 um from its detector and reached it only through the row bus, the vss bus and the switch's source strap, a loop of about 100 um. The MIM now sits beside the switch. Its top plate is strapped on TopMetal1 (2.6 um wide, 8 um long) to a via stack on the detector's own row drop, 2 um from the detector's row bar, and its bottom plate drops through a via stack onto the switch's source strap. The loop runs from the top plate along the strap, down the stack, through the detector and the switch and up the second stack, about 9 um across and 5 um between Metal1 and TopMetal1. As a rectangular loop of thin wires, L = (mu0/pi) (a ln(2a/r) + b ln(2b/r)) with a = 9 um, b = 5 um and r = 0.5 um gives about 20 pH, against about 0.1 nH before. That is a hand estimate, because the extraction gives no inductance. At 820 GHz it is still about 100 Ohm in series with the 200 fF short, so the antenna and matching network outside this IP must absorb it. The row wiring moved from 325.6 to 325.0 fF.

- **The settling search missed 5.2 kOhm at one crossing on the extracted core.** At ff_lowv_hot two of the search's .ac operating points failed gmin and source stepping at reltol 1e-6 and fell back to transient ones, so the bisection ended at 5.32 kOhm and the bench stopped with its error. With reset open, inm hangs on the gigaohm DC element. The search's operating points are now taken with reset held, as the transient's own first point is, and none falls back at that crossing or at tt. At the five locked corners settle_ns is the same to the printed digit before and after the change (`make corners`, then `signoff sim benches/crossings.toml settling` at all 19 corners).

## Drawn amplifier path

- **Magic's split fingers cost twice the simulation time.** Every finger of an extraction is its own transistor, and a run's cost follows the number of MOS instances. `scripts/merge_fingers.py` merges fingers that share gate, bulk, both channel nets (in either order), model, length and the other parameters into one device with the summed width, finger count and junction areas (now m copies of one finger where the widths are equal, as the README says), and keeps every capacitor. On the core the 146 fingers become 18 devices. At tt the noise, gain and settling benches read 6.0532 nV/rtHz, 20.039 dB and 134.80 ns on the merged core against 6.0525, 20.039 and 134.75 on the split one, in 2.0 against 3.9 CPU-minutes, and one mismatch sample at ss_cold takes 2.1 CPU-minutes against 4.5. Each finger of the split netlist draws its own mismatch, so the samples are not the same draws, and the split netlist also carries the mismatch between the fingers of one device, which the merged one leaves out (spread 0.18 to 0.30 % merged, 0.23 to 0.47 % split, over three samples).
- **`signoff extract` would not run while a configuration named a merged netlist that did not exist yet.** The extraction for merging runs from `layout/extract.toml`, a configuration that lists the drawn blocks without an `extracted` key.
- **The settling bench's own convergence check failed with the drawn feedback network** (settle_ns moved by 2.41 ns at tt with tolerances ten times tighter, against the 2 ns it allows). ngspice's default charge tolerance (1e-14 C) is coarse against the femtofarad nodes that the extraction puts on the reset path. The settling deck now sets chgtol = 1e-18 with its tighter reltol and vntol, a tighter tolerance, not a looser one. With it the settling bench read 137.2 ns at tt and moved 0.23 ns, and the schematic's figure moved by 0.01 ns. The mismatch deck was given the same option at first, which tripled the time of a sample (about 6 minutes) and left time points closer than `wrdata` prints, so the amplitude reader stopped on 23 of 30 samples. It keeps the default charge tolerance: sample 2 read the same eight amplitudes within 0.1 uV with and without the option, in 2.0 CPU-minutes against about 6.
- **The capacitance at inm is 76 fF, not the 30 fF estimated.** The feedback network's extraction puts 43.5 fF on inm (26.8 fF to vss, 12.8 fF to row, 3.7 fF to out) and the OTA's 32.8 fF (16.2 fF to vss, 16.6 fF to its own tail, load and output nodes), read from `build/merged/feedback.spice` and `build/merged/ota.spice`. The areas are 24,729 um2 for the OTA (153 by 162 um), 27,051 um2 for the feedback network (213 by 127 um) and 15,477 um2 for the injector (412 by 38 um), from their sign-off runs.
- **The gain fell 0.15 dB once the feedback network was drawn.** The extraction puts 3.7 fF from inm to out beside Cf and 12.75 fF from inm to row beside Cin, and the OTA's extracted input capacitance is lower than its schematic's. Cf was trimmed from 11.17 to 11.07 um (189 to 186 fF), which brings the gain on the feedback network's own bench back to 20.03 dB at tt.
- **The drawn OTA's input capacitance is 450 fF against 563 fF on its schematic.** Magic's netlist carries `pre_layout=0`, which takes out the model's own estimate of overlap and fringe capacitance (about 139 fF), and the drawn wiring adds back about 28 fF. The loop's crossover rises from about 11.9 to 13.1 MHz at tt and the phase margin falls by about 1 degree. The OTA's open-loop gain at 1 MHz is unchanged (41.90 against 41.93 dB).
- **Magic gives a net's spare diffusion to the shorted dummy fingers.** The OTA's tail dummies (gate, drain and source on tail) carry as = 101.7p after extraction and merging, so the tail node has about 90 fF more junction capacitance in simulation than the drawing suggests. The phase margin with it is 68.5 degrees at ff_cold, so it was left as it is.
- **DRC on the first drafts.** The feedback network's nwell tie ring with a 1 um corner gap left nBuLay notches (NBL.b), as the core's would have, and the ring now has a 2 um gap. The kit's cmim PCell sets its TopMetal1 patch on a whole number of via pitches, so Cf's patch starts 0.55 um inside its plate and the first inm bridges stopped short of it (TM1.b); they now reach 1.5 um into each unit. A second contact beside a narrow strip left a 0.13 um Metal1 notch in the injector's drive (M1.b), and a diode strip stopped 0.03 um short of its tie (M1.b).
- **The kit's PCells give one contact per strip below 0.5 um of finger width**, so the DC element, its sink and clamp, the 0.5 um inverters and the injector's switches would each hang on a single contact. A second contact was added beside each outer strip on extra active. The reset rhigh's ends, where the kit's PCell draws one contact, and the 60 replica fingers, where one void loses one finger of 60 rather than the path, keep a single contact.
- **The injector's first drawing doubled the glitch peak** (118 to 161 uV), because the row's Metal3 ran beside the steering drive lines with 0.33 to 0.35 fF to each. The row now leaves downwards and the gate contacts sit higher (0.18 and 0.14 fF). The rising-edge charge at ff_hot then reached 0.45 fC, because a second drain contact of the sink cascode enlarged the tail node; the cascode now hangs from the tail on the same diffusion, and the tail has 0.03 fF of wiring. What remains above the schematic at the ff corners (0.27 to 0.34 fC against 0.09 to 0.14 fC) comes from the 15.5 fF on sink_drain, the 195 um Metal4 run from the array's centre to the cascode.
- **The reset gate swap could no longer be planted.** That circuit fault patched `circuits/feedback.spice`, and once the feedback network is drawn the patched schematic no longer matches the layout, so signoff voids every gain run and counts no catch. A circuit fault now goes where the slice is still a schematic: `ota_leg_resistor` types the bias block's OTA-leg resistor 20 um wide for 2 um, and the `power` row reads 3.48 mW at tt against its 1.0 mW (`signoff sim signoff/readout.toml power --corner tt` with the patch). A slip of 0.5 um there left the gain at 19.18 dB at ss_hot, inside its limit, and a length of 697 um for 69.7 um railed the amplifier so that the gain runs were void, so neither would have counted.
- **Resistors drawn in pieces made operating points singular.** The OTA's 680 um tail-filter rhigh is drawn as ten 68 um pieces in series and each bleed as two 15 um rppd halves. The kit's resistor model is an OSDI device, and at ss_cold a chain of them with only femtofarads on its joints left the stability deck's operating point singular (out 190 mV from vcm after a fallback to a transient operating point) and two of 30 mismatch samples with vcm moving 13 mV during a measurement. The same sample converged at once with each chain written as one resistor of the summed length. `scripts/merge_fingers.py` therefore also joins resistor pieces in series whose joints reach no other device and no port, and splits each joint's capacitors in halves between the two ends (2.5 fF of the OTA's 790 fF ends up across a piece or on one net and drops out). Magic also leaves each resistor piece's poly body as a net with no device on it, which the extraction ties to ground through 1e15 Ohm. Writing those ties at 1 TOhm also cleared the stability deck's operating point, so the merge did that for a while, but with the chains joined the ties at 1e15 Ohm converge at every corner with the same phase margins to the printed digit (`signoff sim signoff/readout.toml stability`), so they are kept as the extraction writes them.
- **The reset node's first wiring raised the reset rhigh's noise share** from 0.49 to 0.76 nV/rtHz. The switches now sit directly under the resistor's reset end (0.60 nV/rtHz).

## Model

- **The first model_check run read a negative row capacitance.** The terahertz bench source sinks current from the row, so the row admittance is -1/v(row), not 1/v(row). The block deck now takes that sign.
- **The first model scan read 0 of 8 pixels.** The controller moves to the next pixel on the same clock edge that ends the measure window, so the scan top read each amplitude against the next pixel's number. The pixel number is now latched when the window opens.
- **model_check first compared in-phase amplitudes, not gains.** Both sides read out and row with the extractor's fit against the injector, which gives the part in phase with it, so their ratio was the gain times cos(row phase + amplifier phase) over cos(row phase). The row pole near 10 MHz and the amplifier's lag took 0.07 dB from the model's figure at tt, and the transistors read 0.06 to 0.09 dB below the model at every corner for the same reason. The extractor (`phasor` in `scripts/amplitude.py`) and the lock-in reader now also give the quadrature part, and model_check compares the magnitude of out over row from the 1 MHz phasors, with the phase printed beside it. At tt (`make model-check`) the transistor transient now reads 20.038 dB against 20.039 dB from `.ac`, the model 20.012 dB, and the model lags by 3.2 degrees against the transistors' 5.6 degrees, because its roll-off is first order. The transistor transient is converged: at tt a five times finer step and reltol 1e-5 moved its in-phase gain by 0.0006 dB.
- **The first model left out the detector's noise.** Its noise was the amplifier's input noise alone (6.05 nV/rtHz at tt against 17.5 on the transistors with the detector), so an SNR or NEP read from it was three times too good. The model now adds the selected detector's share from the same `.noise` run, white at its 1 MHz value. With it, 40 periods of the model moved its 1 MHz output by 0.07 dB between seeds 1 to 3, so model_check now runs 300 periods (0.04 dB between the same seeds, 24 s in Icarus).
- **The reset switch's step depends on the simulator's tolerance.** It read -3.47 mV at the bench's settings and -2.45 mV at tight ones. It feeds only the model's relaxation after a reset release, which the amplitude fit removes with the slope.
- **Icarus 13 refused three constructs in the lock-in reader:** `edge` as a name (a reserved word in SystemVerilog), `$bitstoreal` in a real localparam, and `inout` function arguments. The code was written round them.
- **The detector's curvature sweep would not converge.** A DC sweep of the row sink at reltol 1e-8 with reset open failed its operating point, because inm hangs on the gigaohm DC element. The sweep now runs with reset held (the row does not see reset), at reltol 1e-6 and vntol 1e-10, with steps of 1 uA either side of the bias. The central differences then read 5.664 A/W at tt (`signoff sim signoff/readout.toml noise --corner tt`), where third-order terms of a logarithmic I-V add about 0.2 %.
- **The power-up bench's first vcm-to-out figure was 24.5.** With reset released at 100 us, vbp is still settling, so the row drifts by about 0.65 mV/us and reaches out with the signal gain. The bench now takes the row's share off with the row gain of the same operating point and reads 10.09 at tt with the drawn blocks (9.85 with the amplifier path as schematics), 10.9 and 11.1 at the slow corners (`make powerup`). That is below the noise gain of 12.57 from model_check's `.ac`, because inm lags vcm by a few tenths of a mV/us while the OTA's own bias still settles. At the fast corners vcm has almost settled by 100 us (0.06 to 0.09 mV/us), so the ratio there (1.7 and 8.5) is lost in the other drifts and means little. The model's test therefore holds the model to its own noise gain and to no less than the bench's 10.09 at tt.
- **The model assumed n = 1.3 in eta Pin / (2 n VT).** The kit's detector at its bias has a curvature I''/(2 I') of 5.4 to 5.9 A/W over the corners, which is n = 3.0 to 3.7. model_check now passes the n of each corner's curvature to the model, and the model's default is the tt figure.

## Controller testbench and flow

- **The reset sweep tripped the lock-in reader.** A reset inside a measure window ends the window after less than two periods, and the reader reports an error, as it must. The testbench now gates the reader's window with a flag that only the whole-scan checks set, so a reset sweep is judged on the controller's outputs alone.
- **A reset at every clock of a scan took 4 minutes in Icarus** with the model stepping at 1 ns. The sweep now resets at every clock of the first slot, the first two clocks of every later slot and every clock of the return to imaging, which reaches every value of the step, pixel, hold and busy registers, in 33 s.
- **Synthesis first ran with a 0 ps target.** The platform's configuration finds the clock period by matching `set clk_period` or `-period` in the SDC, and the first SDC named its variable otherwise, so Yosys got `abc -D 0`. The variable is now `clk_period`.
- **The first routed controller had 70 hold buffers** (844 um2) with 0.2 ns of clock uncertainty on hold as well as setup. With 0.05 ns on hold the flow adds 33 (240 um2), and the cell area fell from 3424 to 2820 um2.
- **The detailed router leaves its DRC report empty when it ends clean.** An empty report therefore counts as zero violations only when the router log's last count also says zero. In the first run that count went from 9 to 0 over the router's iterations.
- **The flow's own final report is not the slack that the rows read.** It times both Liberty corners in one session and gave a fast-corner hold slack of 0.08 ns. The flow bench times each corner in its own OpenROAD session on the routed design with its parasitics and the 5 % derate, as sign-off does.

## Array, fast start and power-up

- **The split moved the transient figures in their last digits.** Moving the three current legs out of the bias block and the four row blocks into the channel changes no device, and the `.op`, `.ac` and `.noise` figures at tt stayed the same to every printed digit (`signoff sim signoff/readout.toml noise gain settling stability power scan model_check --corner tt`). The transients did not: settle_ns read 136.936 against 136.915 ns, gain_error_db 0.026111 against 0.026108, and the scan's amplitudes moved by up to 0.6 uV. The unsplit slice with only the leg lines moved to the end of the bias subcircuit gives the split's scan amplitudes to the last digit and 136.911 ns, so the devices' order in the matrix makes the difference, well inside the settling deck's own convergence check (0.23 ns).
- **The power-up bench never ramped from zero.** `vector(4)` holds 0, 1, 2 and 3, so the supply's PWL started at 1 V and the reference's at 1 A, which pulled iref to -14 V at t = 0. The figures it gave (vcm within 0.1 mV after 0.35 to 1.15 ms) were therefore wrong. The ramps are now built with `compose`.
- **The OTA's tail-bias filter set the power-up time.** With switches across the bias block's filters only, the channel's local vcm needed 131 us (ff_hot) to 447 us (ss_cold) after rst_n's release to stay within 0.1 mV, because the OTA's tail filter (2 MOhm onto 7.4 pF and the tail and sink gates) settles with 40 to 60 us time constants and the tail couples about 1 mV onto vcm_local through inp's gate capacitance. The drawn OTA now has its own switch (0.7/0.13 um NMOS, gated by start) across that filter, and power-up takes 39 to 63 us after the release. At 0.5 um the kit's PCell draws one contact a side, so the switch is 0.7 um wide. It sits about 40 um from the tail's substrate ring, beyond the 20 um of the latch-up rule LU.b, so it has its own ptap.
- **A PMOS switch alone could not charge vcm at ss_cold.** While the array's four local vcm capacitors are still low, a PMOS across the vcm filter is below threshold. The vcm switches became transmission gates (1 um NMOS, 2 um PMOS), and a smaller 1 um PMOS left a 108 uV step at ff_hot. Only the channel's is left (see the array scan below).
- **The shared 6 MOhm vcm filter was too slow in the array.** It carried the four input pairs' gate leakage, which settled again for about 320 us after start fell (array vcm within 0.1 mV only at 866 us at ss_cold). Each channel now has its own 6 MOhm and 10.1 pF isolation filter, which also sets the noise, so the shared filter was cut to 0.5 MOhm. Its share of noise_in fell from 0.67 to 0.005 nV/rtHz at tt, and the isolation resistor's share is 0.84 to 1.33 nV/rtHz at the row (ss_hot to ff_hot).
- **vbp looked unsettled because vdd moved.** As the OTA currents come up, the 0.5 Ohm supply fixture drops by up to about 1 mV in the array, and vbp follows vdd. The power-up bench judges vdd minus vbp.
- **The planted vcm fault was no longer caught.** `vcm_filter_caps` typed the bias block's vcm filter capacitors 4.8 um for 48 um. Behind each channel's isolation it moved noise_in at ss_hot only from 6.651 to 6.649 nV/rtHz, so it would have passed. The same slip now sits on the channel's isolation capacitors (5.8 um for 58 um), and noise_in reads 18.2 to 29.7 nV/rtHz at the five corners.
- **model_check stopped on a noise gain of 0.027.** Its probe drove the shared vcm, which now reaches the amplifier through the 6 MOhm isolation. The probe drives the amplifier's own vcm_local.
- **The long read was too slow in the logic bench.** Four models at a 1 ns step, with each lock-in reader fitting 1000 points a period, took 97 s for 16 long windows. The logic bench runs the model at a 5 ns step and the readers at 200 points a period (20 s), and the controller-only checks (every mask, a reset in every state of every counter) run in the model-free reset testbench (7 s).
- **The first array mismatch run read pixel 3 in every slot.** Its select sources were pulses altered between slots, and a pulse whose two levels are equal is taken as DC, so the alteration did nothing. `benches/array_drive.spice` now steps the columns itself when a deck sets `column_slot`.
- **R_j read 1.6 % high in the array mismatch bench.** It was read during reset, where the row still drifts after each select change. The row is now read before, during and after the 100 nA step at equal spacing, so that a linear drift cancels, and R_j lands within 0.05 % of the `.ac` figure (0.4 % in slot 0).
- **Coincident breakpoints gave repeated time points** at the slot edges, which the amplitude extractor rejects. The array mismatch deck writes its waveforms after `linearize`.
- **The array settling deck's convergence check failed its operating point** at the slice's check tolerance (reltol 1e-7, gmin and source stepping both failed). The array's run is at reltol 1e-5 and its check at 1e-6, ten times tighter as in the slice, and the check moved settle_ns by 0.40 ns at tt.
- **The array's sink search took 17 `.ac` runs a row.** It is a secant on 1/R_j, which needs 2 to 3.
- **ngspice parsing in the array decks.** An `if` on `v(row{$channel})` is misparsed, so the value goes into a vector first. `ac lin 2` gives one point, so the decks use `lin 3`. `$x[k]` is read as an index into a list variable, so `{$x}[k]` is used. A current source refuses the PWL `r=` option, so the repeated injector waveform of the mismatch deck is a pulse.
- **The array's mismatch samples did not fit in CI.** One sample took 6 to 9 CPU-minutes at reltol 1e-6 with a 2 ns step, and the slice's 30 samples took 67, so the array's ten would have taken CI past its 200 CPU-minutes. The slice's bench now reads its eight pixels in one transient, as the array's does (20 CPU-minutes for the 30 samples), and both run at reltol 1e-5 with a 5 ns step. On the same samples that moved each amplitude by under 2 uV and the spread by under 0.01 percentage points (README), and the array's ten samples took 46 CPU-minutes.
- **The array scan stops on its own checks, and its rows stay open.** Every run reads 32 of 32 pixels, but the bench's check that the bias lines have settled (vdd minus vbp within 1 mV, vcm and each vcm_local within 100 uV over the scan) stops it at three corners. A transient that saved the bias lines (tt) showed the cause: when start falls, the switches' charge lands on cm_raw and vcm (cm_raw jumped 110 uV, vcm 185 uV), and the leakage drops across the filter resistors build up again, the four row mirrors' gate leakage across the vbp filter above all. Three attempts, each `signoff sim signoff/readout.toml array_scan`:
  1. Shared vcm filter 0.5 MOhm with its own switch, vbp filter 2 MOhm on 5.8 pF: vcm moved 131 uV at tt, vbp 0.83 mV at tt and 1.38 mV at ff_hot.
  2. Shared vcm filter 50 kOhm (0.7 us on 13.8 pF), which the channels' isolation allows: vcm 101.3 uV at tt and 97 uV at ss_cold, vbp still 1.38 mV at ff_hot. The vcm movement is now the switch charge still decaying in the first 2 us after the request, inside slot 0's reset.
  3. As 2, with the vbp filter at 1 MOhm on 11.6 pF (the same corner, half the leakage drop) and the shared vcm's own switch removed: vbp 0.24 to 0.68 mV at every corner, but vcm 113.5 uV at tt, 189.4 uV at ss_cold and 169.3 uV at ss_hot, and vcm_local 105.1 uV at ss_cold. The ff corners pass.
  The third is what stands. A transient at ss_cold that saved the lines (the same bench with more vectors written, not kept) shows why the slow corners fail: vcm is still 280 uV above its final value when start falls and relaxes with about 3.5 us, and cm_raw moves with it, because the vcm leg's own output resistance (its rppd and diode) adds to the 50 kOhm. vcm_local then drifts 105 uV over the scan with the isolation's 60 us. A stiffer vcm leg, a charge-balanced switch or a check that starts at the first measure window would be the next steps. None was tried. A 20 ns maximum step in place of 5 ns gave the same vcm, vcm_local and vbp to 0.1 uV over the whole array scan, in 5.5 against 8.2 minutes, so the array scan runs at 20 ns. The scan benches judge vbp against vdd, as the power-up bench does, because the row mirror's source follows vdd.

## Bias block, legs and antennas

- **The kit's n+ antenna diode stalls ngspice.** With `dantenna` on rst, the feedback network's gain row gave no value at ss_hot and ff_hot ("timestep too small" at the internal node of the diode's series resistance, just after rst falls), and a bare `dantenna` on a line driven by a kit buffer stalls at every corner. Taking any one of tt, bv, ibv or rs out of the model's `darea` (700 ns transit time, 219 kOhm, soft breakdown) removes the stall; trap, reltol, gmin and rshunt do not. Every input that reaches only gates (sel0 to sel7 in the core, inj, rst, the OTA's start and the bias block's start) now has the kit's p+ diode, `dpantenna`, to vdd in a well of its own. Its model has a 1 ps transit time, and the scan and settling runs pass with it.
- **The kit's resistor PCells never draw two head contacts.** rhigh, rppd and rsil draw one contact bar, w minus 0.14 um long, at any width from 0.48 um. A reset rhigh 1.42 um wide, whose bar is as long as four contacts, in three 170 um pieces (502.7 kOhm at tt), added about 74 fF on the reset path: the gain fell by 0.013 to 0.019 dB, the reset loop's phase margin by 0.5 to 0.9 degrees, and noise_in rose by about 0.5 nV/rtHz at tt (README, section Drawn blocks), so the 0.5 um resistor with one bar at each end was restored. The legs' rppd heads have a second row of contacts on poly beyond each head. Its first draft failed CntB.b2 and Rppd.c, because it sat inside the PCell's EXTBlock, and it now sits 0.33 um outside it. The bias block's resistors are 1 um wide with the bar alone.
- **The bias block's first layout failed DRC and LVS.** A Via2 on the vss bus had no Metal2 under it (V2.c1), a riser that ran downward drew its Via3 outside its own Metal3 (V3.c1), which also left the vbc capacitor's top plate open (LVS), and two switch wires sat 0.23 um apart (M2.e). All three were fixed in `layout/bias.py`.
- **The fast-start switches grew.** At 0.3 um the PCell draws one contact a side, so the bias block's two switches are 0.64 um wide. Their opening steps grew about threefold (vbp -80.8 uV and vbc -1.16 mV at ff_hot against -22.8 uV and -265 uV), and the scan still reads 8 of 8 with vdd minus vbp moving at most 266 uV.
- **start beside iref stopped the scan.** In the first drawn bias block the start line ran on Metal4 beside iref for 47 um (6.2 fF). When start fell, its edge on iref moved the vcm leg's current, and 0.6 us later vcm still stood 90 uV above its final value, so the scan's own check stopped the run at ff_cold and ff_hot (vcm moved 107.6 and 118.3 uV over the scan against 100). start now runs beside the vdd bus, with 0.59 fF to iref, and vcm moves 1.8 to 7.2 uV over the scan at the five corners (`signoff run signoff/bias.toml`).
- **An antenna diode's well tie broke NBL.b in the injector.** The diode's tie sat under 1.5 um from the drive's, and the diode moved 1 um to the left.
- **CI went over its CPU budget with every block drawn.** The clean-clone CI of 840dbe6 took 284.6 CPU-minutes against 200. Two array mismatch samples at ss_cold took 830 CPU-seconds as CI runs them, 858 with the fingers merged in the summed form and 596 with the bias block and the legs as schematics. The legs' extraction holds 171 capacitors and 11 floating nets for 9 devices, four times over in the array, and the bias block's 129 and 8, so the drawn blocks' wiring, not the m copies, makes the array's transients dearer. Not fixed yet: the floating pieces and the smallest couplings of those two extractions, and the array's mismatch and settling benches, are the places to win the time back.
- **The layout scripts repeat their drawing helpers.** `stack`, `land` and `riser` stand in `layout/bias.py`, `layout/ota.py` and `layout/channel.py` in shapes of their own, where `layout/draw.py` should hold one of each. Not merged yet, because every drawn block would have to pass DRC and LVS again.
