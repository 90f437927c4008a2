# Crossings

The sign-off corners pair slow devices with high resistors and capacitors, and fast devices with low ones, at the ends of the supply and temperature ranges. The cases below cross those pairings within the ranges that the specification allows. Each block's shortest bench is run once at each case outside CI, with `make crossings`, through the configuration crossings/gloss_crossings.toml, which adds the cases as corners to signoff/gloss.toml. The core is the extracted layout (capacitance only), every other block its schematic. The runs below are of the layout with single 20 um fingers in its interdigitated rows. Two cases crossed the earlier tail bias badly, as the Blocks section shows; no case was added to the sign-off.

| Case | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_m20C_1v62 | ss | 1.62 V | -20 C | high (a sign-off corner) |
| ff_85C_1v62 | ff | 1.62 V | 85 C | typical |
| ff_m20C_1v98_rc_high | ff | 1.98 V | -20 C | high |
| ss_85C_1v62_rc_low | ss | 1.62 V | 85 C | low |

## Blocks

Command: `signoff sim crossings/gloss_crossings.toml tap loop dac comparator supply --corner ss_m20C_1v62,ff_85C_1v62,ff_m20C_1v98_rc_high,ss_85C_1v62_rc_low --samples 0 -j 2 --out build/crossings/blocks`, on commit b92cd53 (the circuit of the clean-clone run at 42fb780). The rows were judged without mismatch samples.

| Figure | Limit | ss_m20C_1v62 | ff_85C_1v62 | ff_m20C_1v98_rc_high | ss_85C_1v62_rc_low |
|---|---|---|---|---|---|
| tap capacitance (tap.cin_ff) | 40 fF | 38.0 fF | 37.1 fF | 38.0 fF | 38.1 fF |
| supply current (supply.idd_ua), calibrating | 550 uA at tt | 488 uA | 397 uA | 597 uA | 339 uA |
| rectifier current, per detector device | | 69.8 uA | 43.4 uA | 93.5 uA | 29.0 uA |
| rectifier ft (loop.rectifier_ft_ghz) | 2 GHz | 3.81 GHz | 2.61 GHz | 4.48 GHz | 2.07 GHz |
| amplifier phase margin | 60 deg | 103.5 deg | 106.8 deg | 98.0 deg | 92.1 deg |
| vrep_out buffer and vout follower, worst phase margin | 60 deg | 74.9 deg | 75.5 deg | 74.8 deg | 75.3 deg |
| comparator low-pass time constant | 300 ns | 267 ns | 241 ns | 284 ns | 170 ns |
| comparator decision at 1 mV | 25 ns | 11.1 ns | 4.7 ns | 3.0 ns | 6.1 ns |
| worst DAC carry error, no mismatch | 0.375 LSB | 0.005 LSB | 0.003 LSB | 0.007 LSB | 0.007 LSB |

The table above is of the earlier tail bias, whose gates sat a fixed I R above a diode near threshold, with R_ov a res_high_po resistor. A resistor corner opposite to the device corner moved its tails far: at ff_m20C_1v98_rc_high each detector device carried 93.5 uA and the whole circuit drew 597 uA, over the 550 uA that the specification sets at tt, and at ss_85C_1v62_rc_low it carried 29 uA, which left the rectifier's ft at 2.07 GHz. The sign-off corners pair slow devices with high resistors and fast devices with low ones, where the two effects partly cancel, so no sign-off row saw this.

The present bias takes about half of the tails' overdrive from iref through R_ov and the rest from the mirror input, so the resistor corner moves the tails less. The loop and supply benches were run again at the crossings on the circuit of commit d490832 (`signoff sim crossings/gloss_crossings.toml loop --corner ss_m20C_1v62,ff_85C_1v62,ff_m20C_1v98_rc_high,ss_85C_1v62_rc_low --samples 0`, and supply at the two resistor crossings, extracted core). The other blocks' rows were not run again.

| Figure | Limit | ss_m20C_1v62 | ff_85C_1v62 | ff_m20C_1v98_rc_high | ss_85C_1v62_rc_low |
|---|---|---|---|---|---|
| rectifier current, per detector device | | 61.8 uA | 47.3 uA | 63.7 uA | 41.5 uA |
| rectifier ft (loop.rectifier_ft_ghz) | 2 GHz | 3.60 GHz | 2.72 GHz | 3.77 GHz | 2.49 GHz |
| supply current (supply.idd_ua), calibrating | 550 uA at tt | | | 473 uA | no value |

At ss_85C_1v62_rc_low the supply bench gave no value: its transient stopped with "Timestep too small" at the first time point, at a node of the DAC, from the operating point with every supply at zero, as the settling bench did before it started from the initial conditions. The rectifier's ft there, 2.49 GHz, is just under the 2.5 GHz that the redesign aimed at. Both stand in signoff/pending (tail-bias-crossings).

## Band ends

The chain bench takes its drive frequency from the parameter f_rf, and was run at both ends of the band at tt_27C_1v80 with `signoff sim crossings/gloss_crossings.toml chain --corner tt_27C_1v80 --at f_rf=0.5e9,3e9 -j 2 --out build/crossings/band`, on commit f749eeb. The 2 GHz column is the clean-clone CI run of the same circuit.

| Figure | Limit | 0.5 GHz | 2 GHz | 3 GHz |
|---|---|---|---|---|
| square-law error, 70 to 150 mV peak | 0.5 dB | 0.078 dB | 0.078 dB | 0.078 dB |
| square-law error of the held readings | | 0.021 dB | 0.020 dB | 0.020 dB |
| output at 150 mV peak, settled | | 192.1 mV | 194.4 mV | 194.5 mV |
| smallest rise between amplitudes | 0 mV | 3.16 mV | 3.23 mV | 3.25 mV |
| calibrated zero over the output for 20 mV | 1 | 0.36 | 0.36 | 0.35 |
| held zero over the held rise for 20 mV | 1 | 0.44 | 0.43 | 0.43 |

The output barely moves across the band because the kit's BSIM4 transport current is quasi-static, so a transient cannot show a loss above the rectifier's ft. The rectifier's ft (2.65 to 3.81 GHz over the sign-off corners, loop bench) is the design's margin against that loss. Each run is one ngspice thread. The 3 GHz run took 18 minutes and the 0.5 GHz run 5, beside the CI run.

## Overload

The overload bench steps the tap after calibration from 150 to 700 mV peak at 0.5 GHz, one level a microsecond, and prints the held reading of each level: `signoff sim crossings/gloss_crossings.toml overload --corner ss_m20C_1v62,tt_27C_1v80 --samples 0 -j 2 --out build/crossings/overload`, on commit f749eeb. Its row (overload_monotonic, the smallest rise of the held reading, at least 0) is in the crossings configuration only.

| Amplitude | 0 | 150 | 200 | 250 | 300 | 400 | 500 | 600 | 700 mV peak |
|---|---|---|---|---|---|---|---|---|---|
| held reading, ss_m20C_1v62 (mV) | 1.55 | 189.84 | 335.80 | 396.77 | 402.61 | 402.48 | 403.03 | 403.11 | 403.01 |
| held vout, ss_m20C_1v62 (V) | 0.3024 | 0.4915 | 0.6381 | 0.6999 | 0.7067 | 0.7088 | 0.7095 | 0.7098 | 0.7099 |
| held reading, tt_27C_1v80 (mV) | 1.45 | 195.52 | 350.19 | 544.70 | 663.55 | 670.64 | 672.11 | 672.47 | 672.35 |
| held vout, tt_27C_1v80 (V) | 0.3238 | 0.5190 | 0.6746 | 0.8702 | 0.9904 | 1.0007 | 1.0031 | 1.0037 | 1.0039 |

The row is missed at both corners, by 0.121 mV at ss_m20C_1v62 and 0.124 mV at tt_27C_1v80. vout itself never falls, but once the vout follower clips (near 0.71 V at ss_m20C_1v62 and 1.00 V at tt_27C_1v80) vrep_out keeps rising with the RF that reaches the replica, 6.0 and 9.2 mV over 0 to 700 mV peak, so vout - vrep_out falls by about 0.12 mV between the top levels. The miss is an open finding: the replica's pickup of the tap (through the shared bias lines and substrate) has not been traced yet, and no attempt at it is recorded. Below the clip the reading rises at every level.
