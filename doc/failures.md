# Design failures

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless stated.

## pfet threshold left no room for a pfet input pair at 0.40 V

A W = 20 um, L = 1 um pfet_01v8 diode at 10 uA needs 1.10 V of source-gate voltage at tt_27C_1v80 and 1.19 V at ss_m20C_1v62 (operating points of single devices). With the source nodes at the planned 0.40 V, a pfet input pair and its tail need more than 1.62 V. The cause is the kit's pfet_01v8 threshold of about 1.0 V, against the 0.5 to 0.6 V that the first budget assumed. The fix lowers vrect and vrep to about 0.32 V (0.29 V at ss_m20C_1v62) with R_set, uses wide, short input pairs, and moves VG down to about 1.10 V, which also widens the margin of the pfet sources that feed VG.

## False dc at the rf gate from the Newton tolerance

With ngspice's default reltol of 1e-3, 100 mV peak at 2 GHz pumped about 70 nA of false dc through the 50 kOhm gate resistor. It moved the rectifier gate by 7.8 mV and VG by 4 mV, and the rectified signal came out 30% high. The error shrank with the time step but did not vanish (26 nA at 5 ps). With reltol = 1e-5 it fell to 0.2 nA and the signal at 100 mV agreed within 0.1% between 5 ps and 20 ps steps. Every bench with rf sets reltol = 1e-5.

## Transient stepped over the rf

A transient with tstep 1 us took 115 points over 3 us of 2 GHz drive and found no rectified output. Its largest step was a whole number of rf periods, so every accepted point fell on a zero crossing and the truncation error saw no signal. The fix starts each rf source with a delay, which sets a breakpoint, and uses a 9.7 ns step so that the maximum step is no multiple of the rf period. Over 0.6 us of drive at 100 mV this gave 26,000 points and an output 1.4% below a run with a 5 ps maximum step.

## Rf ripple in the bias lines

The tail cascodes couple rf ripple from the source nodes into vbc, and the iref node is high impedance. With no decoupling the replica level moved by a few millivolts when rf was applied (part of this was the numerical dc above). Both nodes now carry a 1 pF MIM capacitor.

## Tap capacitance over the limit with the first wire estimate

The first estimate of 10 fF on the tap pin gave 42.1 fF at tt_27C_1v80 (tap bench), over the 40 fF limit. The top plate of Cc is shielded from the substrate by its own bottom plate, so the pin estimate was cut to 4 fF, a 20 um stub on metal 4. The bench then gave 36.1 fF. The drawn core must confirm it.

## Controller bench plant polarity

The first behavioural plant added the half-LSB cell to the code. The cell sinks current from VGD, which lowers vrect and vout, so it subtracts. With the wrong sign every search truncated one LSB low (a null at 63.98 gave 63). The plant now uses code - 0.5 half - null, and each search rounds.

## Icarus and ngspice traps met in the controller bench

Icarus 13 returns 1 from `$isunknown` on any concatenation, known or not, so the plant's filter stalled. The bench tests `(^{...}) === 1'bx` instead. Reading cal_done at a clock edge before the nonblocking update counted one cycle too many, so the bench waits 1 ns after each edge. In an ngspice control block `>` in a `let` is taken as a redirect, so `gt` is used.
