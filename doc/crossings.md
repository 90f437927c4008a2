# Crossings

The sign-off corners pair slow devices with high resistors and capacitors, and fast devices with low ones, at the ends of the supply and temperature ranges. The cases below cross those pairings within the ranges that the specification allows. Each block's shortest bench is run once at each case outside CI, with `make crossings`, through the configuration crossings/gloss_crossings.toml, which adds the cases as corners to signoff/gloss.toml. The core is the extracted layout (capacitance only), every other block its schematic. The runs below are of the layout with single 20 um fingers in its interdigitated rows. No block stopped working and no row was missed, so no case was added to the sign-off.

| Case | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_m20C_1v62 | ss | 1.62 V | -20 C | high (a sign-off corner) |
| ff_85C_1v62 | ff | 1.62 V | 85 C | typical |
| ff_m20C_1v98_rc_high | ff | 1.98 V | -20 C | high |
| ss_85C_1v62_rc_low | ss | 1.62 V | 85 C | low |

## Blocks

Command: `signoff sim crossings/gloss_crossings.toml tap loop dac comparator supply --corner ss_m20C_1v62,ff_85C_1v62,ff_m20C_1v98_rc_high,ss_85C_1v62_rc_low --samples 0 -j 4 --out build/crossings/blocks`. The rows were judged without mismatch samples.

| Figure | Limit | ss_m20C_1v62 | ff_85C_1v62 | ff_m20C_1v98_rc_high | ss_85C_1v62_rc_low |
|---|---|---|---|---|---|
| tap capacitance (tap.cin_ff) | 40 fF | 36.0 fF | 35.0 fF | 36.1 fF | 34.4 fF |
| supply current (supply.idd_ua) | 550 uA | 406 uA | 412 uA | 416 uA | 411 uA |
| amplifier phase margin, ADC switch closed / open | 60 deg | 86.3 / 86.3 deg | 74.1 / 74.2 deg | 89.8 / 89.8 deg | 65.0 / 65.0 deg |
| vrep_out buffer phase margin, closed / open | 60 deg | 79.7 / 74.7 deg | 80.6 / 75.9 deg | 79.7 / 74.6 deg | 82.2 / 77.9 deg |
| vout follower phase margin, closed / open | 60 deg | 80.0 / 75.2 deg | 80.7 / 76.3 deg | 80.0 / 75.1 deg | 82.2 / 78.1 deg |
| rectifier ft (loop.rectifier_ft_ghz) | 2 GHz | 3.28 GHz | 2.81 GHz | 3.39 GHz | 2.73 GHz |
| comparator low-pass time constant | 300 ns | 267 ns | 241 ns | 284 ns | 170 ns |
| comparator decision at 1 mV | 25 ns | 11.1 ns | 4.7 ns | 3.0 ns | 6.1 ns |
| worst DAC carry error, no mismatch | 0.375 LSB | 0.005 LSB | 0.003 LSB | 0.007 LSB | 0.007 LSB |
| DAC LSB | | 39.9 nA | 40.6 nA | 43.1 nA | 39.8 nA |

The amplifier's margin is lowest at ss_85C_1v62_rc_low (65.0 deg), where its loop gain at DC is also lowest (37.5 dB). The comparator's low-pass is slowest with fast devices and high resistors and capacitors (284 ns), still inside the controller's 300 ns wait.

## Band ends

The chain bench takes its drive frequency from the parameter f_rf, and was run at both ends of the band at tt_27C_1v80 with `signoff sim crossings/gloss_crossings.toml chain --corner tt_27C_1v80 --at f_rf=0.5e9,3e9 -j 4 --out build/crossings/band`. The 2 GHz column is the CI run of the same bench.

| Figure | Limit | 0.5 GHz | 2 GHz | 3 GHz |
|---|---|---|---|---|
| square-law error, 70 to 150 mV peak | 0.5 dB | 0.045 dB | 0.041 dB | 0.042 dB |
| square-law error of the held readings | | 0.016 dB | 0.014 dB | 0.015 dB |
| output at 150 mV peak, settled | | 216.8 mV | 217.2 mV | 217.5 mV |
| smallest rise between amplitudes | 0 mV | 3.62 mV | 3.74 mV | 3.79 mV |
| calibrated zero over the output for 20 mV | 1 | 0.34 | 0.33 | 0.33 |
| held zero over the held rise for 20 mV | 1 | 0.50 | 0.49 | 0.47 |

The output barely moves across the band because the kit's BSIM4 transport current is quasi-static, so a transient cannot show a loss above the rectifier's ft. The rectifier's ft (2.7 to 3.4 GHz over the corners and crossings, loop bench) is the design's margin against that loss. Each run is one ngspice thread. The 3 GHz run ran for 26 minutes, against 17 for the 2 GHz run in CI and 5 for the 0.5 GHz run.
