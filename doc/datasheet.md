# GLOSS datasheet

GLOSS is an RF amplitude detector for the laser-driver output of a 2.5 Gb/s optical transmitter in SKY130. It turns the swing at the driver's tap into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe.

The tap drives the gate of an nfet source follower (W 6.4 / L 0.7 um at 50 uA) through a 350 fF MIM capacitor. The follower shares its source node, its 5 pF hold capacitor and a 100 uA tail with one DC-only device of the same size, which makes it a type III MOS detector in saturation with M = 1 (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4). An identical replica branch gives the no-signal level. A difference amplifier of gain near 17 amplifies the difference of the two source nodes, and two matched followers drive vout and vrep_out. A seven-bit current DAC trims the replica gate, set by a successive-approximation controller and a StrongARM comparator, so that vout equals vrep_out with no RF.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_tap | in | driver output tap, 0.5 to 3 GHz, AC-coupled inside |
| iref | in | 10 uA reference, sunk by the core near 0.8 V |
| clk | in | 10 MHz calibration clock |
| cal | in | a rising edge starts a calibration |
| rst_n | in | asynchronous reset of the controller, code to 64 |
| vout | out | vrep_out + about 17 (vrect - vrep) |
| vrep_out | out | buffered replica level |
| code[6:0] | out | offset code, held after calibration |
| cal_done | out | high once the code is valid, low during a calibration |
| vdd, vss | supply | analog supply and ground |
| dvdd | supply | controller and its output buffers |

## Operating conditions

| Quantity | Range |
|---|---|
| vdd and dvdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| RF frequency | 0.5 to 3 GHz |
| amplitude at the tap for the square law | 70 to 150 mV peak (180 mV as a stretch) |
| reference current | 10 uA |
| clock | 10 MHz |
| load on vout and on vrep_out | a sampling ADC input of 1 pF, reset to ground before each 100 ns sample, once per microsecond |

## Calibration

A rising edge of cal passes a three-stage synchroniser. The controller then lowers cal_done, turns on the half-LSB cell and runs two seven-bit successive-approximation searches. The second search exchanges the comparator inputs and inverts each decision, which cancels the comparator offset. The controller applies the rounded mean of the two codes, turns the half-LSB cell off and raises cal_done. Before each decision it waits for the comparator input low-pass, counted for a time constant of 300 ns, then strobes the comparator for one clock cycle.

| Event | Clock cycles after the first clk edge that sees cal high |
|---|---|
| cal_done falls | at most 3 |
| cal_done rises, code valid | 213 (21.3 us at 10 MHz) |

A new rising edge of cal during a calibration restarts it. rst_n clears the code to 64 and lowers cal_done at once.

## Integration rules

| Rule | Reason |
|---|---|
| Hold cal high until cal_done falls. | a shorter pulse can be missed by the synchroniser |
| Keep RF idle from the rising edge of cal until cal_done rises. | the searches null the offset with no signal |
| Do not sample the ADC while cal_done is low. | each ADC kick leaves 0.5 to 1.5 LSB at the comparator, depending on where the strobe falls |
| Read vout - vrep_out as the ADC holds it, with the load of the operating conditions. | the two followers were shown to recover from that load alike, not from a larger one |
| Allow 500 ns after an RF level change before the ADC window closes. | settling is specified, and judged, 500 ns after a step |
| Recalibrate after a change of supply or temperature. | the trim is found at one condition; the output moves by about 0.6 dB from -20 to 85 C |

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
