# GLOSS

GLOSS is an embedded RF amplitude detector in SKY130 for the laser-driver output of a 2.5 Gb/s optical transmitter. It turns the swing at the driver's tap (0.5 to 3 GHz) into a DC voltage proportional to its mean square, so that BIST and power control can read the launch amplitude without a probe. It runs from 1.62 to 1.98 V on nfet_01v8 and pfet_01v8, from -20 to 85 C.

The detector is a type III Meyer MOS detector in saturation (S. Rami, "RF/Microwave/Millimeter Wave Embedded Detectors", doctoral dissertation, University of Florida, 2010, chapter 4, "Type III Detector in the Saturation Region"). The tap drives the gate of one nfet source follower through a MIM coupling capacitor. Its source node shares a 5 pF hold capacitor and a fixed tail current with one DC-only device of the same size, so the tap sees one gate. An identical replica gives the no-signal level. A difference amplifier of gain 20 gives vout, a buffer gives vrep_out, and a seven-bit current DAC, set by a successive-approximation controller and a StrongARM comparator, trims the replica so that vout equals vrep_out with no RF.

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
                 +--R1--(+)  opamp  (-)--R1--+      R2 feedback, C2 across R2
                              |              +--[buffer]--> vrep_out
                              +------------------------------> vout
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
| vrep_out | out | buffered replica level, about 0.33 V at tt_27C_1v80 (operating point of the core schematic) |
| code[6:0] | out | offset code, held after calibration |
| cal_done | out | high once the code is valid |
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| dvdd | supply | controller and its output buffers |

A higher code sinks more current from VGR, so vrep and vrep_out fall and vout - vrep_out rises. Each search keeps a trial bit while vout is below vrep_out, and the half-LSB cell sinks from VGD during both searches so that each search rounds. The second search swaps the comparator inputs and inverts the decision, and the controller applies the rounded mean of the two codes. A calibration takes 413 clock cycles (41.3 us), as counted by the controller bench on the RTL.

## Results

Every figure below comes from the schematic (leaf cells netlisted by xschem, with junction areas and estimated wire loads), in the run `signoff run signoff/gloss.toml` made by `.ci/run` on a clean clone. Nothing is drawn or extracted yet, and the real-number model does not exist yet.

| Row | Limit | tt_27C_1v80 | ss_m20C_1v62 | ss_85C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| square-law error, 70 to 150 mV peak at 2 GHz | 0.5 dB | 0.026 dB | 0.045 dB | 0.031 dB | 0.029 dB |
| square-law error to 180 mV (stretch) | 0.5 dB | 0.034 dB | 0.045 dB | 0.032 dB | 0.034 dB |
| smallest rise between amplitudes | 0 mV | 3.74 mV | 4.34 mV | 3.33 mV | 4.10 mV |
| calibrated zero over the output for 20 mV | 1 | 0.28 | 0.24 | 0.34 | 0.25 |
| settling error 500 ns after 70 to 150 mV | 1 dB | 0.001 dB | 0.005 dB | 0.013 dB | 0.001 dB |
| settling error 500 ns after 150 to 70 mV | 1 dB | 0.004 dB | 0.011 dB | 0.041 dB | 0.027 dB |
| amplifier phase margin (adc switch closed / open) | 60 deg | 80.3 / 91.1 deg | 88.9 / 99.8 deg | 88.6 / 99.0 deg | 70.6 / 81.8 deg |
| buffer phase margin (closed / open) | 60 deg | 76.6 / 80.8 deg | 76.2 / 80.5 deg | 76.9 / 80.9 deg | 76.0 / 80.4 deg |

| Row | Limit | Figure |
|---|---|---|
| residual offset after calibration over the output for 20 mV, 30 mismatch samples at ss_m20C_1v62 | 1 | worst 0.78 (sample 17), codes 46 to 87 |
| output offset before calibration (stretch), same samples | reported | 35.3 mV sigma at vout (about 2.1 mV at the source nodes) |
| tap input capacitance, tt_27C_1v80 | 40 fF | 36.1 fF |
| supply current, all supplies, tt_27C_1v80 | 550 uA | 237.7 uA, with the 10 uA reference and without the controller, which runs in d_cosim |
| drift from -20 to 85 C at 100 mV after a trim at 27 C (stretch) | 0.5 dB | 0.59 dB, unmet |

The drift bench trims at 27 C by a successive approximation on operating points of the analog top, not with the controller, whose clocked comparator has no operating point. The model, the logic bench, the reset test, the flow, the layout and the planted faults are not built yet and stand in `signoff/pending`, with the open DAC and comparator matching items.

## Building and signing off

On a new machine with the EDA tools and the SKY130 kit in `$PDK_ROOT`, two commands:

```
make signoff      # netlists the schematics, compiles the controller, runs `signoff run signoff/gloss.toml`
make test         # the measurement tests (pytest) and the controller bench (Icarus)
```

The project needs `signoff`, its sign-off tool, on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item in `signoff/pending`, which CI prints. `.ci/run` installs pytest, builds everything, runs the tests and each configuration in `signoff/` whole, and prints `signoff/pending`. On a clean clone on an 8-core machine it took 2644 s, and its sign-off ended SIGNOFF OPEN with 11 of 19 rows met and the other 8 (model, logic and flow rows, not built yet) pending. Most of the time goes to the 30 mismatch samples and to the transients at 2 GHz, which need about 30 time points a nanosecond; a 2-core machine will take about four times as long.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells: gloss_core, gloss_opamp, gloss_feedback, gloss_buffer, gloss_dac, gloss_comparator |
| spice/ | hand-written levels: gloss_afe (analog top), gloss_logic (controller through d_cosim and sky130_fd_sc_hd buffers), gloss_top |
| rtl/ | gloss_cal.sv, the offset controller |
| benches/ | ngspice decks for the sign-off benches and their measurement scripts |
| python/ | gloss_measure, the measurements that the benches make |
| tests/ | measurement tests, the controller bench and its cases |
| signoff/ | gloss.toml, the locked limits, and the pending list |
| doc/ | the design review table and the design failures |
