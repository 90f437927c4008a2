# GLOSS datasheet

GLOSS is an RF amplitude detector for the laser-driver output of a 2.5 Gb/s optical transmitter in SKY130. It turns the swing at the driver's tap into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe.

The tap drives the gate of an nfet source follower (W 6.4 / L 0.7 um at 50 uA) through a 350 fF MIM capacitor. The follower shares its source node, its 5 pF hold capacitor and a tail with one DC-only device of the same size, which makes it a type III MOS detector in saturation with M = 1 (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4). The tail carries 100 uA at 27 C. The reference flows through a 4.8 kOhm resistor into the mirror input that biases the tails, so their gates sit 48 mV above it (schematic operating point at tt_27C_1v80) and the tail current falls in part with the channel mobility, which holds the overdrive that sets the square law closer to still over temperature than a fixed current would. An identical replica branch gives the no-signal level. A difference amplifier of gain 12 to 20 over the corners (R2 / R1 = 200 / 10 kOhm, loaded by the source nodes) amplifies the difference of the two source nodes, and two matched followers drive vout and vrep_out. A seven-bit current DAC trims the replica gate, set by a successive-approximation controller and a StrongARM comparator, so that vout equals vrep_out with no RF.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_tap | in | driver output tap, 0.5 to 3 GHz, AC-coupled inside |
| iref | in | 10 uA reference, sunk by the core near 0.63 V at tt_27C_1v80 (schematic operating point); the pin is the tails' gate |
| clk | in | 10 MHz calibration clock |
| cal | in | a rising edge starts a calibration |
| rst_n | in | asynchronous reset of the controller, code to 64 |
| vout | out | vrep_out + about 17 (vrect - vrep) |
| vrep_out | out | buffered replica level |
| code[6:0] | out | offset code, held after calibration |
| cal_done | out | high once the code is valid, low during a calibration |
| vdd, vss | supply | analog supply and ground |
| dvdd | supply | controller and its output drivers |

## Operating conditions

| Quantity | Range |
|---|---|
| vdd and dvdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| RF frequency | 0.5 to 3 GHz |
| amplitude at the tap for the square law | 70 to 150 mV peak (180 mV as a stretch) |
| reference current | 10 uA; the responsivity goes as iref to the power -0.8 (operating points of the core and DAC at ss_m20C_1v62, schematic), so an error of the reference enters the reading at 0.8 times its size |
| clock | 10 MHz |
| load on vout and on vrep_out | a sampling ADC input of 1 pF, reset to ground for at least 300 ns ending 100 ns before each 100 ns sample, at most one sample every 600 ns |

## Calibration

A rising edge of cal passes a three-stage synchroniser. The controller then lowers cal_done, turns on the half-LSB cell and runs four seven-bit successive-approximation searches. The second and third searches exchange the comparator inputs and invert each decision, which cancels the comparator offset, and the order straight, swapped, swapped, straight also cancels a slow drift of the null. The controller applies the rounded mean of the four codes, (sum + 2) / 4, turns the half-LSB cell off and raises cal_done. Averaging four searches halves the decision noise of the last bits, which the front end's own noise sets (863 to 915 uV rms at the comparator's filtered inputs, offset bench, 30 samples at ss_m20C_1v62, clean-clone run at c4c3315, extracted core). Before each decision the controller waits for the comparator input low-pass, counted for a time constant of 300 ns, then strobes the comparator for one clock cycle.

| Event | Clock cycles after the first clk edge that sees cal high |
|---|---|
| cal_done falls | at most 3 |
| cal_done rises, code valid | 423 (42.3 us at 10 MHz) |

A new rising edge of cal during a calibration restarts it. rst_n clears the code to 64 and lowers cal_done at once.

## Integration rules

| Rule | Reason |
|---|---|
| Hold cal high until cal_done falls. | a shorter pulse can be missed by the synchroniser |
| Keep RF idle from the rising edge of cal until cal_done rises. | the searches null the offset with no signal |
| Do not sample the ADC while cal_done is low. | each ADC kick leaves 0.5 to 1.5 LSB at the comparator, depending on where the strobe falls |
| Read vout - vrep_out as the ADC holds it, with the load of the operating conditions. | the two followers were shown to recover from that load alike, not from a larger one |
| Allow 500 ns after an RF level change before the ADC window closes. | settling is specified, and judged, 500 ns after a step |
| Recalibrate after a change of supply, and shortly before a reading of small amplitude. | the trim is found at one condition, and the flicker noise of the front end drifts the zero between calibrations |

## Results by corner

The figures below come from `signoff run signoff/gloss.toml` in the clean-clone run of `.ci/run` at commit c4c3315, with the core and the feedback network as their extracted layouts (Magic, capacitance only) and every other block as its schematic. The model rows are the real-number model fitted at each corner by the model bench of the same run.

| Figure | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| square-law error, 70 to 150 mV peak at 2 GHz | 0.5 dB | 0.112 dB | 0.181 dB | 0.222 dB | 0.050 dB |
| square-law error across 30 mismatch samples with one gain for the corner, 70 to 150 mV peak at 0.5 GHz | 0.5 dB | | 0.460 dB | | |
| square-law error to 180 mV (stretch) | 0.5 dB | 0.112 dB | 0.181 dB | 0.222 dB | 0.050 dB |
| square-law error of the held readings, 70 to 150 mV | | 0.036 dB | 0.044 dB | 0.035 dB | 0.030 dB |
| output for 20 mV peak, settled | | 3.79 mV | 3.71 mV | 3.23 mV | 4.43 mV |
| output for 70 mV peak, settled | | 40.8 mV | 41.1 mV | 33.7 mV | 48.7 mV |
| output for 150 mV peak, settled | | 195.4 mV | 201.4 mV | 167.4 mV | 228.0 mV |
| smallest rise between amplitudes, 0 to 180 mV | 0 mV | 3.23 mV | 3.24 mV | 2.63 mV | 3.88 mV |
| calibrated zero over the output for 20 mV | 1 | 0.17 | 0.14 | 0.23 | 0.14 |
| held zero over the held rise for 20 mV | 1 | 0.26 | 0.25 | 0.44 | 0.12 |
| settling error 500 ns after 70 to 150 mV | 1 dB | 0.038 dB | 0.067 dB | 0.085 dB | 0.019 dB |
| settling error 500 ns after 150 to 70 mV | 1 dB | 0.172 dB | 0.272 dB | 0.375 dB | 0.085 dB |
| amplifier, buffer and follower phase margins | 60 deg | 108.5, 75.1, 75.5 deg | 98.5, 74.6, 75.0 deg | 110.5, 75.4, 75.8 deg | 103.8, 74.6, 75.0 deg |
| rectifier ft | 2 GHz | 3.05 GHz | 3.60 GHz | 2.75 GHz | 3.34 GHz |
| rectifier current | | 51.2 uA | 61.8 uA | 51.6 uA | 49.3 uA |
| comparator low-pass time constant | 300 ns | 207 ns | 250 ns | 264 ns | 159 ns |
| comparator decision at 1 mV overdrive | 25 ns | 4.3 ns | 11.5 ns | 6.2 ns | 3.0 ns |
| noise of one reading (mean of four samples, 10 kHz to 1 GHz) | 1.0 mV | 0.734 mV | 0.696 mV | 0.737 mV | 0.726 mV |
| noise of one sample, 10 kHz to 1 GHz | | 1.236 mV | 1.144 mV | 1.235 mV | 1.230 mV |
| model against the transistors at 100 mV peak, 2 GHz | 0.3 dB | -0.038 dB | -0.044 dB | -0.048 dB | -0.043 dB |
| model gain (GAIN) | | 14.80 | 14.76 | 12.13 | 20.43 |
| model overdrive (VOV) | | 183 mV | 180 mV | 178 mV | 211 mV |
| model trim step at the source node (TRIM_STEP) | | 202 uV | 221 uV | 273 uV | 129 uV |
| one LSB at the output (GAIN times TRIM_STEP) | | 2.99 mV | 3.27 mV | 3.31 mV | 2.64 mV |
| model output time constant (TAU_OUT) | | 148 ns | 170 ns | 188 ns | 113 ns |

The die-spread row is the offset bench's 30 samples, each calibrated from power-on and then driven at 70, 90, 110, 130 and 150 mV peak with its code held; one gain is fitted for the corner over every sample and amplitude, and the worst sample reads 0.460 dB above it (sample 21 at 150 mV). The responsivity at 110 mV spreads 3.37% sigma, and each sample's own law stays within 0.15 dB. The comparator rows above are those of its schematic; its drawn layout, judged alone, decides in 4.6 to 16.9 ns (signoff/gloss_comparator.toml, same run). The rows at a single corner:

| Figure | Limit | Result |
|---|---|---|
| residual offset after calibration over the output for 20 mV, 30 mismatch samples with decision noise, ss_m20C_1v62 | 1 | worst 0.58 (sample 13), codes 46 to 83 |
| held residual over the held rise for 20 mV, same samples | 1 | worst 0.74 (sample 13) |
| output offset before calibration, same samples | reported | 32.5 mV sigma |
| decision noise at the comparator's filtered inputs, same samples | | 863 to 915 uV rms |
| comparator input offset, 30 mismatch samples, ss_m20C_1v62 | 1.5 mV sigma | 0.90 mV sigma |
| DAC carry step, 30 mismatch samples, ss_m20C_1v62 | 0.375 LSB at three sigma | 0.239 LSB; with no mismatch 0.0087 LSB (signoff sim, schematic) |
| tap input capacitance, tt_27C_1v80 | 40 fF | 37.85 fF |
| supply current, tt_27C_1v80 | 550 uA | 419.8 uA (see below) |
| drift from -20 to 85 C at 100 mV peak after a trim at 27 C (stretch) | 0.5 dB | 0.402 dB (84.9 mV at 27 C, 93.1 mV at -20 C, 78.4 mV at 85 C) |

## Supply current

The supply bench runs the analog top with the controller in d_cosim and, apart from it, the controller's synthesised netlist in sky130_fd_sc_hd cells at transistor level with a buf_2 on each output. The row is the larger of the two states (supply bench, tt_27C_1v80, clean-clone run at c4c3315). The calibrating window of that bench opens at the first clock edge, where the controller's simulation wrapper drives every output high once (0.5 us), so it also holds 4.5 us before the searches and the bench prints a calibration of 46.7 us; the controller bench counts 423 cycles.

| State | Analog top, all supplies | Controller and its output cells | Total |
|---|---|---|---|
| detecting 100 mV peak at 2 GHz, controller idle | 413.7 uA | 3.4 uA | 417.1 uA |
| calibrating, no RF, controller searching | 415.5 uA | 4.3 uA | 419.8 uA |

## Supply rejection

The noise bench also runs an AC analysis with 1 V of ripple on vdd at a fixed code (64) and no RF. The rejection is that of vout - vrep_out, the reading (clean-clone run at c4c3315, extracted core and feedback network). The reference in that bench is a pfet mirror on vdd, and its output conductance carries the ripple onto the iref pin, which is also the tails' gate, so the rejection between about 1 and 5 MHz follows the supply rejection of the reference that the chip provides.

| Corner | 1 kHz | 1 MHz | worst, at |
|---|---|---|---|
| tt_27C_1v80 | 64.6 dB | 29.0 dB | 22.7 dB, 3.5 MHz |
| ss_m20C_1v62 | 59.3 dB | 26.1 dB | 21.9 dB, 2.8 MHz |
| ss_85C_1v62 | 60.7 dB | 26.3 dB | 22.7 dB, 2.5 MHz |
| ff_m20C_1v98 | 67.6 dB | 31.7 dB | 22.3 dB, 4.4 MHz |

## Noise and averaging

The noise bench runs a .noise analysis of vout - vrep_out at code 64 with no RF, the ADC inputs connected, from 100 Hz to 1 GHz. The noise of a mean of N samples 1 us apart is the output spectrum weighted by |sin(N pi f T) / (N sin(pi f T))|^2. The row counts from 10 kHz. Flicker noise below that rises with each decade, so long averages stop improving unless the zero is calibrated shortly before the reading.

| Samples averaged (1 us apart) | 1 | 4 | 16 | 32 | 64 | 128 | 256 |
|---|---|---|---|---|---|---|---|
| rms noise, 10 kHz to 1 GHz, tt_27C_1v80 | 1.24 mV | 0.73 mV | 0.41 mV | 0.27 mV | 0.14 mV | 0.092 mV | |
| rms noise, 100 Hz to 1 GHz, tt_27C_1v80 | | 0.94 mV | 0.72 mV | | 0.57 mV | | 0.43 mV |

The figures from 10 kHz at 16 to 128 samples were computed from the noise bench's spectrum of the clean-clone run at c4c3315 (extracted core), weighted by the project's averaging measurement; the other corners lie within 10% of tt_27C_1v80.

## Error budget of one reading

A reading is what the ADC holds, vout - vrep_out, after a calibration at the same supply and temperature. The chain's calibrations run without noise; the residual terms and the die spread come from the offset bench, whose calibrations carry seeded decision noise. The terms below are the worst over the sign-off corners of the clean-clone run at c4c3315, in mV at the output and, in brackets, as 10 log10 of the reading over the ideal at 20 mV peak (output 3.23 mV at ss_85C_1v62) and 70 mV peak (33.7 mV).

| Term | Source | Value | at 20 mV peak | at 70 mV peak |
|---|---|---|---|---|
| law error of the held reading | chain, held_error_db | 0.044 dB | 0.044 dB | 0.044 dB |
| residual offset, DAC step | half an LSB with the half-LSB cell | 1.65 mV | | |
| residual offset, comparator | cancelled by the swapped searches | 0.0 mV (comparator bench, swap residual) | | |
| residual offset, decision noise | 0.9 mV rms at the comparator, averaged over four searches | about 0.45 mV rms | | |
| residual offset, all three | offset, worst held residual of 30 samples, 0.74 of the held rise for 20 mV at ss_m20C_1v62 | 2.31 mV | 2.3 dB | 0.29 dB |
| one LSB | model, GAIN times TRIM_STEP | 3.31 mV | | |
| die spread with one gain per corner, three sigma | offset, responsivity at 110 mV, 3.37% sigma over 30 samples at ss_m20C_1v62 | 10.1% | 0.42 dB | 0.42 dB |
| drift after calibration, -20 to 85 C | drift bench, tt_27C_1v80 | 0.402 dB | 0.40 dB | 0.40 dB |
| held-reading error, ADC kick left at the end of the window | chain, held minus settled zero, ss_85C_1v62 | 0.67 mV | 0.81 dB | 0.09 dB |
| model error | model bench | 0.048 dB | | |
| output noise, one reading (four samples), three sigma | noise bench, 10 kHz to 1 GHz | 2.21 mV | 2.3 dB | 0.28 dB |
| output noise, one sample, three sigma | noise bench, 10 kHz to 1 GHz | 3.71 mV | 3.3 dB | 0.45 dB |

The law error adds; the residual, the die spread, the noise, the ADC kick and the drift are independent and add as a root sum of squares. At 70 mV peak that gives 0.75 dB for one reading (1.51 dB if every worst term coincided), and 0.63 dB where the reading is taken at the temperature of its calibration. One reading at 70 mV therefore does not hold 0.5 dB at three sigma across dies; the die spread and the drift are the two largest terms, and the tail bias trades one against the other (doc/failures.md, Responsivity spread across dies). The die-spread row itself, which judges each sample's reading against one gain for the corner with no noise, is met at 0.460 dB. At 20 mV peak the residual offset and the noise are the size of the output, as the residual-offset row allows, so a reading there tells the presence of a signal rather than its level. For a level, average and calibrate shortly before: with the noise above 10 kHz, three sigma of the mean lies within 0.1 dB at 70 mV peak (0.27 mV rms) from 32 samples, and within 0.5 dB at 20 mV peak (0.092 mV rms) from 128 samples. The residual offset of a calibration is not averaged away, so 20 mV peak to 0.5 dB also needs the residual of the sample at hand, not the worst of 30, or a finer trim.

## Output range and overload

The held reading follows the square law up to the output swing of the vout follower, and then stops rising. The overload bench (`make crossings` on commit f749eeb, extracted core, 0.5 GHz, after calibration) stepped the tap from 150 to 700 mV peak.

| Amplitude at the tap | 150 | 200 | 250 | 300 | 400 | 500 | 600 | 700 mV peak |
|---|---|---|---|---|---|---|---|---|
| held reading, ss_m20C_1v62 | 189.8 | 335.8 | 396.8 | 402.6 | 402.5 | 403.0 | 403.1 | 403.0 mV |
| held reading, tt_27C_1v80 | 195.5 | 350.2 | 544.7 | 663.6 | 670.6 | 672.1 | 672.5 | 672.4 mV |

The reading is clipped near 0.40 V at ss_m20C_1v62 and near 0.67 V at tt_27C_1v80, where vout reaches 0.71 and 1.00 V. Past the clip vout keeps rising by under 3 mV, but vrep_out also rises with the RF that reaches the replica (6 mV at ss_m20C_1v62 and 9 mV at tt_27C_1v80 from 0 to 700 mV peak), so the reading falls by up to 0.12 mV between the highest amplitudes. The second invariant (the output never falls as amplitude rises) therefore holds for vout but not for vout - vrep_out above the clip, by 0.12 mV; this stands as an open finding in doc/crossings.md. Below the clip, over 0 to 180 mV peak, the reading rises at every step at every corner.

## Curves

![Square law and its error, by corner](gloss_law.png)

![Held reading after a step up and down](gloss_settle.png)

The law, settling and offset curves come from the clean-clone run at c4c3315; the band curve comes from the band run of `make crossings` on the earlier circuit (commit f749eeb), which has not been run again.

![Residual offset of the 30 mismatch samples](gloss_offset.png)

![Output across the band](gloss_band.png)

## Layout

Every analog block is drawn in Magic by a script of its own in layout/, from the kit's device generators, and signed off alone by its configuration in signoff/ (DRC in Magic and KLayout, LVS with netgen, and one row on the block). The whole-circuit configuration simulates each drawn block as its extracted netlist (capacitance only), except the DAC, whose 227 extracted devices would roughly double every whole-circuit run. The estimated wiring between the blocks stays in gloss_afe until the top level is drawn. The areas are those that signoff measured on each drawn layout in the clean-clone run at c4c3315, where every block configuration passed its DRC, LVS and row on the extracted netlist.

| Block | Area | Matching | Row of its own configuration | Whole-circuit view |
|---|---|---|---|---|
| gloss_core | 36,042 um2 | detector and replica devices as a common-centroid quad in pwell islands of one deep nwell, tails interdigitated with the mirror input in the middle | tap capacitance of the core alone, at most 40 fF | extracted |
| gloss_feedback | 1,651 um2 | the 42 units of the two networks interleaved a b a b in one row with a dummy at each end, both C2 alike | R2 / R1 mismatch between the sides, within 8% at three sigma of 30 samples | extracted |
| gloss_opamp | 6,161 um2 | input pair ABBA in 60 um fingers with dummies, nfet mirror ABBA on one gate line, Miller capacitor beside the second stage | open-loop DC gain, at least 60 dB | extracted |
| gloss_buffer | 4,043 um2 | pair ABBA in single 60 um fingers with dummies, mirror ABBA; one cell for vrep_out and vout | follower offset, within 8 mV | extracted, twice |
| gloss_comparator | 17,592 um2 | pair dummy A B B A dummy, cross-coupled pairs mirrored about the pair's centre line, reset devices in one guard ring, both swap switches, resistors and capacitors alike | decision time at 1 mV overdrive, at most 25 ns | extracted |
| gloss_dac | 19,604 um2 | 39 unit elements in one row under shared gate bars, mirror-symmetric with bit 3 on the centre column, two dummy columns at each end, splitter symmetric about bit 0 | worst carry step, at most 0.375 LSB at three sigma of 30 samples at ss_m20C_1v62 | schematic |

![The drawn front end, left to right: core, feedback network, op-amp, follower, comparator and DAC](gloss_front_end.png)

## Model

model/gloss_afe_model.sv is a real-number SystemVerilog model of the analog front end for chip power sweeps. It runs in Icarus and in Verilator. It takes the tap amplitude A (V peak), the frequency f, the code and the half-LSB cell, and gives vout, vrep_out and the comparator decision.

| Quantity | Equation |
|---|---|
| coupling | k(f) = K (f / F_BIAS) / sqrt(1 + (f / F_BIAS)^2) |
| source-node rise | dV = Vov - sqrt(Vov^2 - (k A)^2 / (2 (M + 1))), M = 1 |
| trim | TRIM_STEP (code - 64) on the replica, -TRIM_STEP / 2 on the rectifier with the half-LSB cell on |
| output | vout - vrep_out approaches GAIN (dV + OFFSET + trim) with the time constant TAU_OUT |
| replica level | vrep_out = VREP - TRIM_STEP (code - 64) |
| comparator | a low-pass of TAU_CMP on vout - vrep_out, decided at each rising strobe, with the inputs exchanged while swap is high |

The model bench (`model` in signoff/gloss.toml) fits the parameters at each corner from short runs of the transistors through the sign-off netlists, with the core as its extracted layout. K and F_BIAS come from an AC run from the tap to the rectifier gate. Vov and GAIN come from the whole front end at a fixed code (64) with 70 and 150 mV peak at 0.5 GHz, because the source resistance of the detector nodes sets part of the gain. OFFSET and TRIM_STEP come from operating points at codes 64, 33 and 94. TAU_OUT is the time to 63% of the 70-to-150 mV step, and TAU_CMP that of a 10 mV step at the comparator inputs. The bench then runs the model and the transistors at 100 mV peak at 2 GHz with the code at 64, and prints the difference of vout - vrep_out in dB as model.error_db.
