# GLOSS

GLOSS is an embedded RF amplitude detector in SKY130 for the laser-driver output of a 2.5 Gb/s optical transmitter. It turns the swing at the driver's tap (0.5 to 3 GHz) into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe. It runs from 1.62 to 1.98 V on nfet_01v8 and pfet_01v8, from -20 to 85 C.

The detector is a type III Meyer MOS detector in saturation (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4, "Type III Detector in the Saturation Region"). The tap drives the gate of one nfet source follower (W 6.4 / L 0.7 um at about 50 uA, an ft of 2.75 to 3.60 GHz over the sign-off corners in the loop bench of the clean-clone run at c4c3315, extracted core) through a MIM coupling capacitor. Its source node shares a 5 pF hold capacitor and a tail with one DC-only device of the same size, so the tap sees one gate. The tail carries 100 uA at 27 C. Its gate is the iref pin itself: the reference flows through R_ov (4.8 kOhm) into the low-voltage cascode mirror input, whose gate biases every other sink, so the tail gates sit 48 mV above a mirror at half their current density (schematic operating point at tt_27C_1v80). That offset makes the tail current fall in part with the channel mobility (108 and 93 uA at -20 and 85 C, schematic operating point at tt), so the overdrive that sets the law moves less over temperature than with a fixed current. No copy of the reference lies between iref and the tails, and the responsivity goes as iref to the power -0.8 (the same operating points at ss_m20C_1v62), which makes the reference's accuracy a term of the reading's error. An identical replica gives the no-signal level. A difference amplifier amplifies vrect - vrep by R2 / R1 = 20 (10 and 200 kOhm, so that their noise stays below the reading's budget), with its feedback network referred to vrep. The source nodes load R1, so the gain that the model bench fits is 12.1 to 20.4 over the sign-off corners (clean-clone run at c4c3315, extracted core and feedback network). Two matched followers drive the outputs, one from the amplifier and one from the replica, so that an ADC load kicks both alike. A seven-bit current DAC, set by a successive-approximation controller and a StrongARM comparator, trims the replica so that vout equals vrep_out with no RF.

```
 rf_tap --Cc--+--Rg--VGD--Rt--VG--Rt--VGR--Rg--+--Cc-- vss
              |       |              |         |
           [M_rf]  [M_dc]         [M_dc]    [M_rf]        rectifier | replica
              \_______/              \_________/
   DAC half-scale, half-LSB -> VGD   VGR <- DAC(code)
               vrect --Ch             vrep --Ch
                 |                      |
              [tail]                 [tail] <---- iref pin: iref through R_ov into the mirror input
                 |                      |
                 +--R1--(+)  opamp  (-)--R1--+      R2 to vrep and to amp_out, C2 across R2
                              |              +--[follower]--> vrep_out
                           amp_out --8k--+--[follower]------> vout
                                        5p
            vout, vrep_out --> [RC, swap] --> StrongARM --> controller --> code[6:0], cal_done
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_tap | in | driver output tap, 0.5 to 3 GHz, AC-coupled inside |
| iref | in | 10 uA reference, sunk by the core |
| clk | in | 10 MHz calibration clock |
| cal | in | a rising edge starts a calibration; hold it high until cal_done falls (at most three clock cycles), then keep RF idle until cal_done rises |
| rst_n | in | asynchronous reset of the controller, code to 64 |
| vout | out | vrep_out + about 17 (vrect - vrep) |
| vrep_out | out | buffered replica level, 0.33 V at tt_27C_1v80 and 0.31 to 0.35 V over the corners (the model bench's fit at code 64, clean-clone run at c4c3315, extracted core) |
| code[6:0] | out | offset code, held after calibration |
| cal_done | out | high once the code is valid |
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| dvdd | supply | controller and its output drivers |

A higher code sinks more current from VGR, so vrep and vrep_out fall and vout - vrep_out rises. Each search keeps a trial bit while vout is below vrep_out, and the half-LSB cell sinks from VGD during all four searches so that each search rounds. The second and third searches swap the comparator inputs and invert the decision, so the input order is straight, swapped, swapped, straight, which also cancels a slow drift of the null. The controller applies the rounded mean of the four codes. Before each decision the controller waits for the comparator's input low-pass, counted for a 300 ns time constant. A calibration takes 423 clock cycles (42.3 us), as counted by the controller bench on the RTL.

## Integration rules

The rules for the chip around GLOSS (calibration handshake, RF and ADC idle during a calibration, the ADC load and window that the outputs were shown to drive) are in one table in doc/datasheet.md, with the operating conditions and the error budget.

## Results

The figures below come from `signoff run signoff/gloss.toml` as `.ci/run` ran it on a clean clone of commit c4c3315, with the core and the feedback network as their extracted layouts (Magic, capacitance only) and the op-amp, the followers, the DAC and the comparator as their schematics (netlisted by xschem, with junction areas; the op-amp and followers have no internal wire estimates, and the comparator's were dropped when its layout took their place). The model fitted at each corner by the same run is in doc/datasheet.md.

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| square-law error, 70 to 150 mV peak at 2 GHz | 0.5 dB | 0.112 dB | 0.181 dB | 0.222 dB | 0.050 dB |
| square-law error across 30 mismatch samples with one gain for the corner, 70 to 150 mV peak at 0.5 GHz (a goal of the project's own) | 0.5 dB | | 0.460 dB | | |
| square-law error to 180 mV (stretch) | 0.5 dB | 0.112 dB | 0.181 dB | 0.222 dB | 0.050 dB |
| smallest rise between amplitudes | 0 mV | 3.23 mV | 3.24 mV | 2.63 mV | 3.88 mV |
| calibrated zero over the output for 20 mV | 1 | 0.17 | 0.14 | 0.23 | 0.14 |
| held zero over the held rise for 20 mV | 1 | 0.26 | 0.25 | 0.44 | 0.12 |
| settling error 500 ns after 70 to 150 mV | 1 dB | 0.038 dB | 0.067 dB | 0.085 dB | 0.019 dB |
| settling error 500 ns after 150 to 70 mV | 1 dB | 0.172 dB | 0.272 dB | 0.375 dB | 0.085 dB |
| amplifier phase margin | 60 deg | 108.5 deg | 98.5 deg | 110.5 deg | 103.8 deg |
| vrep_out buffer phase margin | 60 deg | 75.1 deg | 74.6 deg | 75.4 deg | 74.6 deg |
| vout follower phase margin | 60 deg | 75.5 deg | 75.0 deg | 75.8 deg | 75.0 deg |
| noise of one reading, mean of four samples, 10 kHz to 1 GHz | 1.0 mV | 0.734 mV | 0.696 mV | 0.737 mV | 0.726 mV |
| noise of one sample (reported) | | 1.236 mV | 1.144 mV | 1.235 mV | 1.230 mV |
| comparator low-pass time constant | 300 ns | 207 ns | 250 ns | 264 ns | 159 ns |
| comparator decision at 1 mV overdrive | 25 ns | 4.3 ns | 11.5 ns | 6.2 ns | 3.0 ns |
| model against the transistors at 100 mV peak, 2 GHz | 0.3 dB | 0.038 dB | 0.044 dB | 0.048 dB | 0.043 dB |

The die-spread row is the offset bench's 30 samples at ss_m20C_1v62, each calibrated from power-on and then driven at the five law amplitudes with its code held. One gain is fitted for the corner over every sample and amplitude, and the worst sample reads 0.460 dB above it (sample 21 at 150 mV peak), against 0.5 dB; the responsivity at 110 mV spreads 3.37% sigma, and each sample's own law stays within 0.15 dB. The level readings carry no seeded reading noise (`signoff/pending`, chain-decision-noise). The largest term left in the spread is the reference current itself: the responsivity goes as iref to the power -0.8, and the benches' reference is a pfet mirror whose own mismatch moves iref by about 3.6% sigma (scratch operating points at ss_m20C_1v62, doc/failures.md). The held rows judge what the ADC holds at the end of its window. The chain calibrates without noise, so its calibrated-zero and held-zero rows carry no decision noise; only the offset bench's 30 samples do. The controller runs in d_cosim behind a wrapper that drives each of its outputs high and then low on the first two clock edges, because d_cosim in ngspice 45 compares each output change with storage that it never initialises and can drop a first change. That is what lost the calibration of the settling run at ff_m20C_1v98 under `signoff run` in earlier clean-clone runs (doc/failures.md).

| Row | Limit | Figure |
|---|---|---|
| residual offset after calibration over the output for 20 mV, 30 mismatch samples at ss_m20C_1v62, with decision noise | 1 | worst 0.58 (sample 13), codes 46 to 83 |
| held residual over the held rise for 20 mV, same samples | 1 | worst 0.74 (sample 13) |
| output offset before calibration (stretch), same samples | reported | 32.5 mV sigma at vout |
| comparator input offset, 30 mismatch samples at ss_m20C_1v62 | 1.5 mV sigma | 0.90 mV sigma |
| worst DAC carry step, 30 mismatch samples at ss_m20C_1v62 | 0.375 LSB at three sigma | 0.239 LSB; the same DAC with no mismatch gives 0.0087 LSB (signoff sim, schematic) |
| tap input capacitance, tt_27C_1v80 | 40 fF | 37.85 fF |
| supply current, tt_27C_1v80, the larger of calibrating and detecting, with the 10 uA reference and the controller's cell netlist | 550 uA | 419.8 uA (calibrating; 417.1 uA detecting) |
| drift from -20 to 85 C at 100 mV after a trim at 27 C (stretch) | 0.5 dB | 0.402 dB |
| failures of the controller bench around the model (Icarus, 62 cases) | 0 | 0 |
| controller outputs unknown after reset (Icarus) | 0 | 0 |
| routing violations of the controller (stock flow, sky130hd) | 0 | 0 |
| setup slack, slow / fast Liberty, 5% derate | 0 ns | 60.85 / 67.32 ns |
| hold slack, slow / fast Liberty, 5% derate | 0 ns | 0.636 / 0.161 ns |

The residual offset is judged against the rise for 20 mV peak at 0.5 GHz, where the transient is four times cheaper. Each of its 30 samples calibrates with seeded noise at the comparator input, sized by a .noise run of the same corner and sample (863 to 915 uV rms at the comparator's filtered inputs). The drift bench trims at 27 C by a successive approximation on operating points of the analog top, not with the controller, whose clocked comparator has no operating point. Each DAC element is four 1.0/17 nfets in series, because with three 0.8/17 devices the carry row missed at 0.404 LSB (doc/failures.md).

Every analog block is drawn in Magic by its own script in layout/ (doc/gloss_front_end.png shows them side by side at one scale), and each has a configuration of its own in signoff/ that holds it to DRC in Magic and KLayout, LVS and one row on the block alone. In the whole-circuit configuration the core and the feedback network are simulated as their extracted layouts. The op-amp, the followers and the comparator keep their schematics there, because with their extracted views every whole-circuit transient ran 13 to 16% longer and CI came to about 198 CPU-minutes, over its budget of 180, and the DAC keeps its schematic because its 227 extracted devices would double every whole-circuit run (doc/failures.md). With the comparator's extraction one offset sample rounded one LSB off, so how much margin the residual-offset row keeps with the drawn comparator is not known yet; it stands in `signoff/pending`. The comparator's schematic no longer carries estimated wire loads, since its extraction replaces them in its own configuration.

| Block | Area | Row of its own configuration | Limit | Figure, extracted (clean-clone run at c4c3315) |
|---|---|---|---|---|
| gloss_core | 36,042 um2 | tap capacitance of the core alone, tt_27C_1v80 | 40 fF | 37.84 fF |
| gloss_feedback | 1,651 um2 | R2 / R1 mismatch between the two sides, three sigma of 30 samples at ss_m20C_1v62 | 8% | -5.86 to 4.66% |
| gloss_opamp | 6,161 um2 | open-loop DC gain, every corner | 60 dB | 68.0 to 74.0 dB |
| gloss_buffer | 4,042 um2 | follower offset at the replica level, every corner | 8 mV | 3.87 to 5.04 mV |
| gloss_comparator | 17,592 um2 | decision time at 1 mV overdrive, every corner | 25 ns | 4.6 to 16.9 ns |
| gloss_dac | 19,604 um2 | worst carry step, three sigma of 30 samples at ss_m20C_1v62 | 0.375 LSB | 0.174 LSB |

Five planted faults are in place: a tail unit typed as the wrong branch in the core's layout script (LVS), a pair finger of the comparator with its drain on the wrong side in its layout script (LVS), a missing device in bit 5 of the DAC (the DAC carry row), the rectifier hold capacitor strapped to vss in schematic and layout (model agreement) and the controller's mean of four codes truncated instead of rounded (the controller bench).

## Building and signing off

On a new machine with the EDA tools and the SKY130 kit in `$PDK_ROOT`, two commands:

```
make signoff      # builds the netlists, the controller and the layouts, then runs `signoff run` on every configuration
make test         # the measurement tests (pytest) and the controller bench (Icarus)
```

The project needs `signoff`, its sign-off tool, on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item in `signoff/pending`, which CI prints. `.ci/run` installs pytest, builds everything (the netlists, the controller and the core's layout), runs the tests and each configuration in `signoff/` whole, and prints `signoff/pending`, its wall time and the CPU time of all it started. On a clean clone on an 8-core machine with nothing else running (commit c4c3315) it took 2106 s and 224.2 CPU-minutes (220.9 user, 3.4 system), and every configuration ended SIGNOFF PASS. Most of that time goes to the whole-circuit transients (the four chain runs, the 30 offset samples with their five law levels, the four settling runs, the model bench with its planted fault and the supply bench); the six block configurations take a few minutes. From its CPU time, a 2-core machine should take about two hours. The chain and settling benches start from the full supply at an operating point, because from the supply ramp ngspice stalled in the first nanoseconds at one corner or another; the offset and supply benches start from the ramp.

`make crossings` runs each block's shortest bench once at the corner crossings that the sign-off corners leave out, the chain at both ends of the band and the overload steps (doc/crossings.md). It is not part of CI. Its last run left two open findings in `signoff/pending`: the tail bias at the crossed resistor corners (an ft of 2.49 GHz at ss_85C_1v62_rc_low, where the supply bench also stopped at its first time point, from the loop and supply benches run again at the crossings on the present bias) and a 0.12 mV fall of the reading past the output clip.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells: gloss_core, gloss_opamp, gloss_buffer and gloss_comparator (drawn in xschem), gloss_feedback and gloss_dac (regular arrays typed out by generators/) |
| layout/ | one Magic script for each block (gloss_core, gloss_feedback, gloss_opamp, gloss_buffer, gloss_comparator, gloss_dac), their shared paint procedures, and the scripts that render the pictures |
| spice/ | hand-written levels: gloss_afe (analog top), gloss_logic (controller through d_cosim and bridges), gloss_top, and gloss_cal_cosim.sv, the controller as d_cosim runs it |
| rtl/ | gloss_cal.sv, the offset controller |
| model/ | gloss_afe_model.sv, the real-number model of the analog front end |
| flow/ | the stock OpenROAD flow for the controller on sky130hd: its configuration, constraints and script |
| benches/ | ngspice decks for the sign-off benches, the model bench and the controller benches' runner, and their measurement scripts |
| python/ | gloss_measure, the measurements that the benches make, and gloss_plots, the datasheet's curves |
| tests/ | measurement tests, the controller testbenches and their cases, and the planted faults |
| signoff/ | gloss.toml (the whole circuit), one configuration for each drawn block alone, the locked limits and the pending list |
| crossings/ | the corner crossings run once outside CI by `make crossings` |
| doc/ | the datasheet and its curves, the design review table, the design failures, the crossings and the layout picture |
