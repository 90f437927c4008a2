Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was shown with a failing case, and the plan was fixed. The last column names the test or run that covers the finding now. A finding that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A plain binary search truncates and leaves 0 to 1 LSB. One LSB at the source node was as large as the output for 20 mV peak, so the calibrated zero failed on the sign of a small systematic offset.
     - high
     - A half-LSB cell is on during both searches, so each search rounds.
     - chain at every corner (calibrated_zero); controller bench cases with nulls at 0.02 and 0.98 of an LSB
   * - DR2
     - The rounded mean of two swapped searches still reaches one LSB when the codes differ by an odd number.
     - medium
     - The LSB is kept about 20% below the 20 mV output at ss_m20C_1v62. The seven-bit DAC is kept.
     - offset, 30 samples (residual_offset); the controller bench prints both codes
   * - DR3
     - The trim span covered only 2.2 to 2.7 sigma of the offset once the tail sinks and the op-amp were counted.
     - high
     - Tail sinks of 60 um2, detector devices of 4.5 um2, op-amp pair sized for about 1 mV.
     - offset prints raw_offset_mv and the code of each sample (raw_offset)
   * - DR4
     - A current trim into the source node steps by I/gm, which follows the overdrive and temperature.
     - high
     - The DAC sinks its current through Rt from the replica gate, with a matched half-scale current on the rectifier side.
     - chain at ss_85C_1v62 (calibrated_zero); drift at tt
   * - DR5
     - A fixed reference sets the overdrive, which follows mobility, so the output drifts by about 0.7 dB at each end of the temperature range.
     - medium, stretch row
     - None within the plain mirror. The drift row stays printed.
     - drift (stretch row drift)
   * - DR6
     - The bare replica node inside the loop was loaded by the reader and kicked by a sampling ADC.
     - medium
     - A unity-gain buffer drives vrep_out, and the comparator compares vout with vrep_out.
     - every whole-circuit bench loads vout and vrep_out with 1 pF switched at 1 MHz; loop prints buffer_phase_margin_deg
   * - DR7
     - The distributed capacitance of R2 cost 22 to 25 degrees at the crossover and took the margin below 60 degrees.
     - medium
     - C2 across each R2.
     - loop at every corner (amplifier_phase_margin)
   * - DR8
     - R1 loads the source nodes, so the gain is about 17, and a model that takes its gain from the amplifier alone is 0.6 dB high.
     - medium
     - The model takes its gain from a run of the core and the amplifier together.
     - model at every corner (model_agreement): the gain and Vov are fitted from the whole front end at 0.5 GHz, and the model is judged at 2 GHz
   * - DR9
     - The decision waits were counted at the typical low-pass and left half an LSB unsettled at the slowest corner.
     - medium
     - Waits are sized for the slowest low-pass at any corner (645 ns in the first cut, 300 ns since the low-pass was shortened to 284 ns at most).
     - comparator at every corner (comparator_lowpass, at most 300 ns); chain at ss_85C_1v62; the controller bench checks the calibration length against the wait formula
   * - DR10
     - A global 17 ps maximum step over the calibration would put CI far past its time.
     - low
     - The rf source stays idle during calibration and no global maximum step is set.
     - CI wall time in the README
   * - DR11
     - The pfet_01v8 threshold is about 1.0 V, so a pfet input pair at a 0.40 V common mode does not fit in 1.62 V at ss_m20C_1v62.
     - high
     - The source nodes are lowered to about 0.32 V and the input pairs are wide and short.
     - loop and chain at ss_m20C_1v62
   * - DR12
     - With the half-LSB cell on VGR, a higher code also raising VGR, each search ends 0.5 to 1.5 LSB low, and with no mismatch the residual is one LSB.
     - high
     - The half-LSB cell sinks from VGD during searches. A higher code lowers VGR, and a bit is kept while vout is below vrep_out (with the inputs swapped, while the comparator says the opposite).
     - controller bench; chain (calibrated_zero)
   * - DR13
     - The budget treated the DAC mismatch as an offset. The 63-to-64 carry swaps 64 units for 63 others, so its step error has about the same sigma, nearly 2 LSB.
     - high
     - The step error is budgeted apart: the largest step plus the search error must stay below the 20 mV output at three sigma. The unit sources are sized for it.
     - dac, 30 samples at ss_m20C_1v62 (dac_carry_step, 0.375 LSB at three sigma); the planted fault dac_bit5_copy_missing
   * - DR14
     - A stale cal_done lets the user turn rf on during a recalibration, and a cal pulse shorter than a clock can be missed.
     - medium
     - The user holds cal high until cal_done falls, which takes at most three clock cycles, then keeps rf idle until cal_done rises.
     - controller bench (second calibration, restart during a search)
   * - DR15
     - The detector devices (W 2.5 / L 1.8 um at 7.5 uA) had an ft of 0.44 GHz at tt_27C_1v80, so the 0.5 to 3 GHz band lay 1.1 to 7 times above it. The kit's BSIM4 transport current is quasi-static, so no transient shows the loss.
     - high
     - W 6.4 / L 0.7 um at 50 uA keeps the gate area and the overdrive. The tails are 200 um wide, the VG diode keeps the current density, and the op-amp output stage was halved to hold the supply current.
     - loop prints rectifier_ft_ghz at every corner; tap, supply, chain and offset rows
   * - DR16
     - A 1 pF ADC input reset to ground before each sample left vout - vrep_out 3.3 mV low at the end of the window with no RF (tt_27C_1v80), against 3.74 mV for 20 mV peak, and calibration could not null it.
     - high
     - vout is driven by a copy of the vrep_out follower, with the feedback closed at the op-amp output ahead of it, so the two ADC inputs recover alike. The network's reference is vrep, not the kicked vrep_out, and the follower's input sits on 5 pF fed through 8 kOhm, as vrep sits on its hold capacitor.
     - chain and offset print the held readings (held_zero at every corner, held_residual_offset over 30 samples); loop prints follower_phase_margin_deg
   * - DR17
     - The ADC windows fell on the amplitude steps, so some levels were held 100 ns after a step and others never.
     - high
     - Each level has its own ADC period and changes at least 500 ns before the window closes.
     - chain and offset timing; held_zero and held_residual_offset
   * - DR18
     - The ADC sampled during calibration, and the outputs recovering at different speeds left 0.5 to 1.5 LSB at the comparator, depending on the strobe phase.
     - medium
     - The ADC does not sample while cal_done is low. The rule stands beside the RF-idle rule in the integration rules, and the bench ADC starts after calibration.
     - README integration rules; every whole-circuit bench starts its ADC at 49 us, after cal_done
   * - DR19
     - The settling bench took its final level 0.86 to 0.99 us after each step, so a 400 ns tail read -0.74 dB and passed the 1 dB row.
     - medium
     - The final level is held 3.5 us after each step, and the settling measurement refuses a final taken earlier than 3 us.
     - settle at every corner; tests of the settling measurement with a 400 ns first-order step that must fail

The whole specification was then reviewed on a clean clone, with the core drawn and extracted, and five more findings came out of checks that no row made: a .noise run, an AC run from the supply, an overload step and a model of the search with noise.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR20
     - The reading carried 1.85 mV rms of noise (vout - vrep_out, 10 kHz to 1 GHz, fixed code, no RF), half the output for 20 mV peak. The two R1 resistors of about 50 kOhm gave 47% of the power, the core 42% (detector flicker, then the gate-bias resistors), the op-amp's mirror 10%. Every transient is noiseless, so no row saw it.
     - high
     - A reading is the mean of four ADC samples 1 us apart, and its noise is held to 1.0 mV rms at every corner. R1 and Rg are now 10 kOhm.
     - noise at every corner (reading_noise, a row of the project's own); tests of the averaging weight with white, narrow-band and flicker spectra
   * - DR21
     - gloss_top had no code port, though the specification lists a seven-bit offset code among the outputs.
     - medium
     - code[6:0] are ports of gloss_top, driven from the controller's outputs like cal_done.
     - chain and offset print the final code from the ports
   * - DR22
     - The supply row had no controller current, because the controller runs in d_cosim and its cell netlist beside a 2 GHz drive did not finish.
     - medium
     - The supply bench is a command bench. The analog top runs with d_cosim and the controller's cell netlist runs alone, and each state's total is the sum of the two. The row is the larger total.
     - supply at tt_27C_1v80 (supply_current); tests of the bench's parsing and sums
   * - DR23
     - The vout follower leaves its input range at high amplitude, so the held output stops rising near 250 mV peak at ss_m20C_1v62. The output never fell.
     - low
     - The datasheet gives the output range by corner and the overload behaviour. The monotonic check runs to 700 mV peak once outside CI.
     - overload in make crossings (overload_monotonic) at ss_m20C_1v62 and tt_27C_1v80
   * - DR24
     - With the noise of DR20 at the comparator, two searches put one of 30 samples past a residual bar with a probability of 0.09 to 0.47.
     - high
     - The controller applies the rounded mean of four searches, in the input order straight, swapped, swapped, straight (423 clock cycles). The offset bench calibrates with seeded noise at the comparator input, sized by a .noise run at the same corner and sample.
     - offset, 30 samples with decision noise (residual_offset, held_residual_offset); the controller bench's cases for the four searches
   * - DR25
     - With one gain per corner, dies at ss_m20C_1v62 read up to 0.84 dB off, because the tail bias amplified errors of the reference and its copies.
     - high
     - R_ov moved into the reference's path.
     - offset, 30 samples (die_spread_error_db)
