# GLOSS

GLOSS is an embedded RF amplitude detector in SKY130 for the laser-driver output of a 2.5 Gb/s optical transmitter. It turns the swing at the driver's tap (0.5 to 3 GHz) into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe. It runs from 1.62 to 1.98 V on nfet_01v8 and pfet_01v8, from -20 to 85 C.

The detector is a type III Meyer MOS detector in saturation (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4, "Type III Detector in the Saturation Region"). The tap drives the gate of one nfet source follower (W 6.4 / L 0.7 um at 50 uA, an ft of 2.7 to 3.4 GHz over the corners in the loop bench with the extracted core) through a MIM coupling capacitor. Its source node shares a 5 pF hold capacitor and a 100 uA tail with one DC-only device of the same size, so the tap sees one gate. An identical replica gives the no-signal level. A difference amplifier of gain 20 amplifies vrect - vrep, with its feedback network referred to vrep. Two matched followers drive the outputs, one from the amplifier and one from the replica, so that an ADC load kicks both alike. A seven-bit current DAC, set by a successive-approximation controller and a StrongARM comparator, trims the replica so that vout equals vrep_out with no RF.

```
 rf_tap --Cc--+--Rg--VGD--Rt--VG--Rt--VGR--Rg--+--Cc-- vss
              |       |              |         |
           [M_rf]  [M_dc]         [M_dc]    [M_rf]        rectifier | replica
              \_______/              \_________/
   DAC half-scale, half-LSB -> VGD   VGR <- DAC(code)
               vrect --Ch             vrep --Ch
                 |                      |
              [tail]                 [tail] <---- cascode mirror <-- iref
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
| dvdd | supply | controller and its output buffers |

A higher code sinks more current from VGR, so vrep and vrep_out fall and vout - vrep_out rises. Each search keeps a trial bit while vout is below vrep_out, and the half-LSB cell sinks from VGD during both searches so that each search rounds. The second search swaps the comparator inputs and inverts the decision, and the controller applies the rounded mean of the two codes. Before each decision the controller waits for the comparator's input low-pass, counted for a 300 ns time constant. A calibration takes 213 clock cycles (21.3 us), as counted by the controller bench on the RTL.

## Integration rules

The rules for the chip around GLOSS (calibration handshake, RF and ADC idle during a calibration, the ADC load and window that the outputs were shown to drive) are in one table in doc/datasheet.md, with the operating conditions and the error budget.

## Results

The figures below come from `signoff run signoff/gloss.toml`, as `.ci/run` ran it on a clean clone, with the core as its extracted layout (Magic, capacitance only) and every other cell as its schematic (netlisted by xschem, with junction areas and estimated wire loads). The last column is a run of the same benches with the core's schematic, `signoff sim signoff/gloss.toml chain settle supply tap loop drift --corner tt_27C_1v80 --schematic`. The figures in the table are those of the clean-clone run of the issue before this one, on the same circuit. In the clean-clone run of this change (commit a9bac6c), the square-law, monotonic, calibrated-zero, held-zero, settling, phase-margin, supply, drift, comparator and residual-offset rows printed the values of the table to its digits. The DAC carry row printed 0.0025 LSB at three sigma against the 0.24 LSB of the table, a difference not yet explained. That run adds the model, logic and flow rows listed after the table.

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 | tt_27C_1v80, core schematic |
|---|---|---|---|---|---|---|
| square-law error, 70 to 150 mV peak at 2 GHz | 0.5 dB | 0.041 dB | 0.083 dB | 0.109 dB | 0.025 dB | 0.039 dB |
| square-law error to 180 mV (stretch) | 0.5 dB | 0.068 dB | 0.133 dB | 0.109 dB | 0.032 dB | 0.060 dB |
| smallest rise between amplitudes | 0 mV | 3.74 mV | 4.16 mV | 3.16 mV | 4.25 mV | 3.89 mV |
| calibrated zero over the output for 20 mV | 1 | 0.33 | 0.29 | 0.46 | 0.27 | 0.32 |
| held zero over the held rise for 20 mV | 1 | 0.49 | 0.45 | 0.74 | 0.28 | 0.46 |
| settling error 500 ns after 70 to 150 mV | 1 dB | 0.033 dB | 0.074 dB | 0.052 dB | 0.021 dB | 0.033 dB |
| settling error 500 ns after 150 to 70 mV | 1 dB | 0.147 dB | 0.185 dB | 0.231 dB | 0.093 dB | 0.147 dB |
| amplifier phase margin (ADC switch closed / open) | 60 deg | 74.0 / 74.1 deg | 86.3 / 86.3 deg | 82.6 / 82.6 deg | 64.8 / 64.9 deg | 74.0 / 74.1 deg |
| vrep_out buffer phase margin (closed / open) | 60 deg | 80.2 / 75.3 deg | 79.7 / 74.7 deg | 80.2 / 75.6 deg | 79.9 / 74.8 deg | 80.2 / 75.3 deg |
| vout follower phase margin (closed / open) | 60 deg | 80.4 / 75.8 deg | 80.0 / 75.2 deg | 80.5 / 76.0 deg | 80.0 / 75.3 deg | 80.4 / 75.8 deg |
| rectifier ft, gm over 2 pi Cgg (loop bench) | 2 GHz | 3.04 GHz | 3.28 GHz | 2.72 GHz | 3.39 GHz | 3.03 GHz |
| comparator low-pass time constant | 300 ns | 222 ns | 267 ns | 283 ns | 170 ns | |
| comparator decision at 1 mV overdrive | 25 ns | 4.2 ns | 11.1 ns | 6.1 ns | 2.9 ns | |

The held rows judge what the ADC holds at the end of its window. The rectifier's ft is printed because the kit's BSIM4 transport current is quasi-static: a device run above its ft shows no loss in any transient, and the chain gives the same square law at 0.5, 2 and 3 GHz (doc/crossings.md).

| Row | Limit | Figure |
|---|---|---|
| residual offset after calibration over the output for 20 mV, 30 mismatch samples at ss_m20C_1v62 | 1 | worst 0.62 (sample 30), codes 41 to 88 |
| held residual over the held rise for 20 mV, same samples | 1 | worst 0.78 (sample 9) |
| output offset before calibration (stretch), same samples | reported | 45.9 mV sigma at vout (about 2.7 mV at the source nodes) |
| comparator input offset, 30 mismatch samples at ss_m20C_1v62 | 1.5 mV sigma | 0.90 mV sigma |
| worst DAC carry step, 30 mismatch samples at ss_m20C_1v62 | 0.375 LSB at three sigma | 0.24 LSB |
| tap input capacitance, tt_27C_1v80 | 40 fF | 35.26 fF (26.5 fF with the core's schematic, which carries no wire loads since the core is drawn) |
| tap input capacitance of the core alone, tt_27C_1v80 (signoff/gloss_core.toml) | 40 fF | 35.25 fF |
| supply current, all supplies, tt_27C_1v80 | 550 uA | 413.5 uA (413.4 uA with the core's schematic), with the 10 uA reference and without the controller, which runs in d_cosim |
| drift from -20 to 85 C at 100 mV after a trim at 27 C (stretch) | 0.5 dB | 0.60 dB, unmet (0.60 dB with the core's schematic) |

The residual offset is judged against the rise for 20 mV peak at 0.5 GHz, where the transient is four times cheaper. That rise is about 3% below the rise at 2 GHz (3.62 mV in the offset bench against 3.74 mV in the chain at tt_27C_1v80, extracted core), so the ratio errs high. The drift bench trims at 27 C by a successive approximation on operating points of the analog top, not with the controller, whose clocked comparator has no operating point.

The core (doc/gloss_core_layout.png) is 41,199 um2. Its configuration signoff/gloss_core.toml passes DRC in Magic and KLayout, LVS and its row.

The clean-clone run of commit a9bac6c adds these rows, all met:

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| model against the transistors at 100 mV peak, 2 GHz (model fitted from the extracted-core runs) | 0.3 dB | 0.026 dB | 0.037 dB | 0.039 dB | 0.023 dB |

| Row | Limit | Figure |
|---|---|---|
| failures of the controller bench around the model (Icarus, 54 cases) | 0 | 0 |
| controller outputs unknown after reset (Icarus) | 0 | 0 |
| routing violations of the controller (stock flow, sky130hd) | 0 | 0 |
| setup slack, slow / fast Liberty, 5% derate | 0 ns | 64.31 / 68.12 ns |
| hold slack, slow / fast Liberty, 5% derate | 0 ns | 0.640 / 0.162 ns |

Four planted faults are in place: a tail unit typed as the wrong branch in the layout script (LVS), a missing device in bit 5 of the DAC (the DAC carry row), the rectifier hold capacitor strapped to vss in schematic and layout (model agreement, 0.67 dB at tt_27C_1v80 in a scratch run) and the controller's mean truncated instead of rounded (the controller bench). The supply current has no controller share, because the controller runs in d_cosim (see `signoff/pending` and doc/failures.md).

## Building and signing off

On a new machine with the EDA tools and the SKY130 kit in `$PDK_ROOT`, two commands:

```
make signoff      # builds the netlists, the controller and the layout, then runs `signoff run` on both configurations
make test         # the measurement tests (pytest) and the controller bench (Icarus)
```

The project needs `signoff`, its sign-off tool, on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item in `signoff/pending`, which CI prints. `.ci/run` installs pytest, builds everything (the netlists, the controller and the core's layout), runs the tests and each configuration in `signoff/` whole, and prints `signoff/pending`, its wall time and the CPU time of all it started. On a clean clone on an 8-core machine (commit a9bac6c) it took 1880 s and 178.8 CPU-minutes (176.3 user, 2.5 system), close to the 180-minute budget. Both configurations ended SIGNOFF PASS; the pending rows print and gate nothing. The four chain runs took about 70 of those minutes, the settling runs 25, the offset samples 28, the model bench and its planted fault about 20, the flow about 4 and everything else about 30. A 2-core machine should take about 90 minutes.

`make crossings` runs each block's shortest bench once at the corner crossings that the sign-off corners leave out (doc/crossings.md). It is not part of CI.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells: gloss_core, gloss_opamp, gloss_buffer and gloss_comparator (drawn), gloss_feedback and gloss_dac (regular arrays typed out by generators/) |
| layout/ | gloss_core.tcl, the Magic script that draws the core, and the script that renders its picture |
| spice/ | hand-written levels: gloss_afe (analog top), gloss_logic (controller through d_cosim and sky130_fd_sc_hd buffers), gloss_top |
| rtl/ | gloss_cal.sv, the offset controller |
| model/ | gloss_afe_model.sv, the real-number model of the analog front end |
| flow/ | the stock OpenROAD flow for the controller on sky130hd: its configuration, constraints and script |
| benches/ | ngspice decks for the sign-off benches, the model bench and the controller benches' runner, and their measurement scripts |
| python/ | gloss_measure, the measurements that the benches make, and gloss_plots, the datasheet's curves |
| tests/ | measurement tests, the controller testbenches and their cases, and the planted faults |
| signoff/ | gloss.toml (the whole circuit), gloss_core.toml (the drawn core alone), the locked limits and the pending list |
| crossings/ | the corner crossings run once outside CI by `make crossings` |
| doc/ | the datasheet and its curves, the design review table, the design failures, the crossings and the layout picture |
