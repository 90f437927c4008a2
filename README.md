# GLOSS

GLOSS is an embedded RF amplitude detector in SKY130 for the laser-driver output of a 2.5 Gb/s optical transmitter. It turns the swing at the driver's tap (0.5 to 3 GHz) into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe. It runs from 1.62 to 1.98 V on nfet_01v8 and pfet_01v8, from -20 to 85 C.

The detector is a type III Meyer MOS detector in saturation (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4, "Type III Detector in the Saturation Region"). The tap drives the gate of one nfet source follower (W 6.4 / L 0.7 um at about 50 uA, an ft of 2.65 to 3.81 GHz over the sign-off corners in the loop bench of the clean-clone run at ed9371a, extracted core) through a MIM coupling capacitor. Its source node shares a 5 pF hold capacitor and a tail with one DC-only device of the same size, so the tap sees one gate. The tail carries 100 uA at 27 C and follows the channel mobility over temperature, because its gate sits a fixed 0.11 V (iref through 10 kOhm) above a tail-sized diode in weak inversion, so the overdrive that sets the law holds nearly still. An identical replica gives the no-signal level. A difference amplifier amplifies vrect - vrep by R2 / R1 = 20 (10 and 200 kOhm, so that their noise stays below the reading's budget), with its feedback network referred to vrep. The source nodes load R1, so the gain that the model bench fits is 13.0 to 18.1 over the sign-off corners (clean-clone run at ed9371a, extracted core). Two matched followers drive the outputs, one from the amplifier and one from the replica, so that an ADC load kicks both alike. A seven-bit current DAC, set by a successive-approximation controller and a StrongARM comparator, trims the replica so that vout equals vrep_out with no RF.

```
 rf_tap --Cc--+--Rg--VGD--Rt--VG--Rt--VGR--Rg--+--Cc-- vss
              |       |              |         |
           [M_rf]  [M_dc]         [M_dc]    [M_rf]        rectifier | replica
              \_______/              \_________/
   DAC half-scale, half-LSB -> VGD   VGR <- DAC(code)
               vrect --Ch             vrep --Ch
                 |                      |
              [tail]                 [tail] <---- vbt: iref copy through R_ov on M_ov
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
| vrep_out | out | buffered replica level, 0.33 V at tt_27C_1v80 and 0.30 to 0.35 V over the corners (operating point of the loop bench, extracted core, DAC at midscale) |
| code[6:0] | out | offset code, held after calibration |
| cal_done | out | high once the code is valid |
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| dvdd | supply | controller and its output drivers |

A higher code sinks more current from VGR, so vrep and vrep_out fall and vout - vrep_out rises. Each search keeps a trial bit while vout is below vrep_out, and the half-LSB cell sinks from VGD during all four searches so that each search rounds. The second and third searches swap the comparator inputs and invert the decision, so the input order is straight, swapped, swapped, straight, which also cancels a slow drift of the null. The controller applies the rounded mean of the four codes. Before each decision the controller waits for the comparator's input low-pass, counted for a 300 ns time constant. A calibration takes 423 clock cycles (42.3 us), as counted by the controller bench on the RTL.

## Integration rules

The rules for the chip around GLOSS (calibration handshake, RF and ADC idle during a calibration, the ADC load and window that the outputs were shown to drive) are in one table in doc/datasheet.md, with the operating conditions and the error budget.

## Results

The figures below come from `signoff run signoff/gloss.toml` as `.ci/run` ran it on a clean clone of commit ed9371a, with the core as its extracted layout (Magic, capacitance only) and every other cell as its schematic (netlisted by xschem, with junction areas and estimated wire loads). The model fitted at each corner by the same run is in doc/datasheet.md.

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| square-law error, 70 to 150 mV peak at 2 GHz | 0.5 dB | 0.078 dB | 0.140 dB | 0.167 dB | 0.032 dB |
| square-law error to 180 mV (stretch) | 0.5 dB | 0.078 dB | 0.140 dB | 0.167 dB | 0.040 dB |
| smallest rise between amplitudes | 0 mV | 3.23 mV | 3.01 mV | 2.83 mV | 3.70 mV |
| calibrated zero over the output for 20 mV | 1 | 0.36 | 0.39 | 0.46 | 0.28 |
| held zero over the held rise for 20 mV | 1 | 0.43 | 0.48 | 0.65 | 0.26 |
| settling error 500 ns after 70 to 150 mV | 1 dB | 0.039 dB | 0.061 dB | 0.082 dB | no value (pending) |
| settling error 500 ns after 150 to 70 mV | 1 dB | 0.172 dB | 0.263 dB | 0.356 dB | no value (pending) |
| amplifier phase margin | 60 deg | 107.8 deg | 103.5 deg | 111.1 deg | 102.0 deg |
| vrep_out buffer phase margin | 60 deg | 75.4 deg | 74.9 deg | 75.5 deg | 74.9 deg |
| vout follower phase margin | 60 deg | 75.7 deg | 75.3 deg | 75.9 deg | 75.2 deg |
| noise of one reading, mean of four samples, 10 kHz to 1 GHz | 1.0 mV | 0.732 mV | 0.697 mV | 0.730 mV | 0.726 mV |
| noise of one sample (reported) | | 1.230 mV | 1.141 mV | 1.224 mV | 1.228 mV |
| comparator low-pass time constant | 300 ns | 222 ns | 267 ns | 283 ns | 170 ns |
| comparator decision at 1 mV overdrive | 25 ns | 4.2 ns | 11.1 ns | 6.1 ns | 2.9 ns |
| model against the transistors at 100 mV peak, 2 GHz | 0.3 dB | 0.038 dB | 0.041 dB | 0.046 dB | 0.044 dB |

The held rows judge what the ADC holds at the end of its window. The chain calibrates without noise, so its calibrated-zero and held-zero rows carry no decision noise; only the offset bench's 30 samples do. The settling run at ff_m20C_1v98 read cal_done low under `signoff run`, in two clean-clone runs with the same figures, while the same deck run by hand in its own run folder calibrated and gave 0.020 and 0.091 dB; it stands in `signoff/pending` with doc/failures.md.

| Row | Limit | Figure |
|---|---|---|
| residual offset after calibration over the output for 20 mV, 30 mismatch samples at ss_m20C_1v62, with decision noise | 1 | worst 0.67 (sample 13), codes 41 to 88 |
| held residual over the held rise for 20 mV, same samples | 1 | worst 0.76 (sample 13) |
| output offset before calibration (stretch), same samples | reported | 41.8 mV sigma at vout |
| comparator input offset, 30 mismatch samples at ss_m20C_1v62 | 1.5 mV sigma | 0.90 mV sigma |
| worst DAC carry step, 30 mismatch samples at ss_m20C_1v62 | 0.375 LSB at three sigma | 0.404 LSB, unmet (pending); the run of the same DAC with no mismatch gives 0.0025 LSB |
| tap input capacitance, tt_27C_1v80 | 40 fF | 37.86 fF |
| supply current, tt_27C_1v80, the larger of calibrating and detecting, with the 10 uA reference and the controller's cell netlist | 550 uA | 430.4 uA (calibrating; 428.3 uA detecting) |
| drift from -20 to 85 C at 100 mV after a trim at 27 C (stretch) | 0.5 dB | 0.090 dB |
| failures of the controller bench around the model (Icarus, 62 cases) | 0 | 0 |
| controller outputs unknown after reset (Icarus) | 0 | 0 |
| routing violations of the controller (stock flow, sky130hd) | 0 | 0 |
| setup slack, slow / fast Liberty, 5% derate | 0 ns | 60.85 / 67.32 ns |
| hold slack, slow / fast Liberty, 5% derate | 0 ns | 0.636 / 0.161 ns |

The residual offset is judged against the rise for 20 mV peak at 0.5 GHz, where the transient is four times cheaper. Each of its 30 samples calibrates with seeded noise at the comparator input, sized by a .noise run of the same corner and sample (855 to 895 uV rms at the comparator's filtered inputs). The drift bench trims at 27 C by a successive approximation on operating points of the analog top, not with the controller, whose clocked comparator has no operating point. The DAC carry row moved from 0.239 to 0.404 LSB when the tail bias added devices to the core, which shifted the DAC bench's mismatch draws (doc/failures.md).

The core (doc/gloss_core_layout.png) is 35,515 um2. Its configuration signoff/gloss_core.toml passed DRC in Magic and KLayout, LVS and its row (tap capacitance of the core alone, 37.84 fF, extracted) in the clean-clone run at 42fb780.

Four planted faults are in place: a tail unit typed as the wrong branch in the layout script (LVS), a missing device in bit 5 of the DAC (the DAC carry row, pending while that row fails without it), the rectifier hold capacitor strapped to vss in schematic and layout (model agreement) and the controller's mean of four codes truncated instead of rounded (the controller bench).

## Building and signing off

On a new machine with the EDA tools and the SKY130 kit in `$PDK_ROOT`, two commands:

```
make signoff      # builds the netlists, the controller and the layouts, then runs `signoff run` on every configuration
make test         # the measurement tests (pytest) and the controller bench (Icarus)
```

The project needs `signoff`, its sign-off tool, on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item in `signoff/pending`, which CI prints. `.ci/run` installs pytest, builds everything (the netlists, the controller and the core's layout), runs the tests and each configuration in `signoff/` whole, and prints `signoff/pending`, its wall time and the CPU time of all it started. On a clean clone on an 8-core machine with nothing else running (commit ed9371a) it took 1410 s and 141.9 CPU-minutes (139.8 user, 2.2 system). The gloss configuration ended SIGNOFF FAIL on the settling run at ff_m20C_1v98, which now stands pending, and gloss_core ended SIGNOFF PASS. The four chain runs take about 56 of those minutes, the 30 offset samples about 40, the settling runs 30, the model bench and its planted fault about 25, the supply bench 9 and the flow 4. A 2-core machine should take about 75 minutes.

`make crossings` runs each block's shortest bench once at the corner crossings that the sign-off corners leave out, the chain at both ends of the band and the overload steps (doc/crossings.md). It is not part of CI. Its last run left two open findings in `signoff/pending`: the tail bias at the crossed resistor corners (597 uA at ff_m20C_1v98_rc_high) and a 0.12 mV fall of the reading past the output clip.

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
