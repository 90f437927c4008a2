# Crossings

The sign-off corners pair slow devices with high resistors and capacitors, and fast devices with low ones, at the ends of the supply and temperature ranges. The cases below cross those pairings within the ranges that the specification allows. Each block's shortest bench is run once at each case outside CI, with `make crossings`, through the configuration crossings/gloss_crossings.toml, which adds the cases as corners to signoff/gloss.toml. The core is the extracted layout (capacitance only), every other block its schematic. No block stopped working and no row was missed, so no case was added to the sign-off.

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
| supply current (supply.idd_ua) | 550 uA | 405 uA | 411 uA | 415 uA | 410 uA |
| amplifier phase margin, switch closed / open | 60 deg | 86.2 / 86.3 deg | 74.3 / 74.3 deg | 89.7 / 89.8 deg | 65.8 / 65.9 deg |
| buffer phase margin | 60 deg | 74.8 / 79.8 deg | 76.2 / 80.8 deg | 74.6 / 79.7 deg | 78.5 / 82.8 deg |
| vout follower phase margin | 60 deg | 75.2 / 80.0 deg | 76.5 / 80.9 deg | 75.1 / 80.0 deg | 78.7 / 82.7 deg |
| rectifier ft (loop.rectifier_ft_ghz) | 2 GHz | 3.28 GHz | 2.81 GHz | 3.39 GHz | 2.73 GHz |
| comparator low-pass time constant | 300 ns | 267 ns | 241 ns | 284 ns | 170 ns |
| comparator decision at 1 mV | 25 ns | 11.1 ns | 4.7 ns | 3.0 ns | 6.1 ns |
| worst DAC carry error, no mismatch | 0.375 LSB | 0.005 LSB | 0.003 LSB | 0.007 LSB | 0.007 LSB |
| DAC LSB | | 38.6 nA | 39.3 nA | 41.4 nA | 38.8 nA |

The amplifier's margin is lowest at ss_85C_1v62_rc_low (65.8 deg), where its loop gain at DC is also lowest (35.9 dB). The comparator's low-pass is slowest with fast devices and high resistors and capacitors (284 ns), still inside the controller's 300 ns wait.
