Design review
=============

The column plan was reviewed before design work. Each fault below was shown with a worked case and fixed in the plan. The last column names the bench or test that covers it. A bench listed in signoff/pending has not yet produced a passing figure.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - S floated for 5.7 us between RST and CLAMP opening, so 8 nA moved S by up to 19 mV and lost up to 10 % of the signal at 125 C through the output resistance of MI.
     - blocker
     - RST falls at count 135, RSTD rises at 138 and CLAMP falls at 140. VREF is 0.40 V so MI keeps 0.35 V. The total movement of S at 8 nA must stay below 2.5 mV.
     - frame prints s_shift_mv; tz at every corner
   * - DR-2
     - The integrating state has no DC path around Cint and CC, so .ac and .noise found the op-amp at a rail.
     - major
     - The loop and noise benches add very large inductors from OUT to X and from S to VREF, print OUT and S at the operating point, and stop outside 0.15 to 0.55 V.
     - loop, noise; tests/test_noise.py reads 12,700 e- for 100 kOhm at S at 27 C
   * - DR-3
     - A scene step cannot reach the column within a line because of the 10 ms thermal time constant.
     - major
     - Signal lines come from a bench current source, drawn through the calibration port CAL.
     - frame prints pair_mean_na
   * - DR-4
     - Steady self-heating left 282 nA of dark current at 125 C, so the null and the 50 mV bias could not both hold.
     - major
     - The pair model starts a fresh row each line. The benches search VGI for 50 mV on the active bolometer and VGS for no net current at S on a replica at the operating point.
     - frame prints both bolometer voltages and the residual
   * - DR-5
     - Current into X counts 2.2 to 2.3 times at the output, and a fixed 1.3 pF misreads the leakage by 11 % at the capacitor corners.
     - major
     - X-side budget allocated after its weight. The leakage is scaled by Cint measured with a 1 nA line in the same run, and reported as a magnitude with its sign printed apart.
     - leak prints the S-side and X-side parts; tests/test_leakage.py
   * - DR-6
     - The offset budget had no line for the column's own reference, which brought the total near 2 mV.
     - major
     - Reference devices of at least 60 um2 and a 0.5 mV line in the budget.
     - offset, 30 samples, prints follower_bias_ua
   * - DR-7
     - With every clock edge a breakpoint, one line cost 25 to 60 s.
     - major
     - The clock is a digital stimulus inside the co-simulated sequencer, so the solver meets only the phase edges.
     - the cost of one line in the README
   * - DR-8
     - The S/H leaks at ff_hot, and a short transmission gate has a dead zone at ss_cold.
     - major
     - The ADC samples 1 to 3 us after the hold and every bench reads 2 us after it. The S/H relies on an NMOS with a PMOS in parallel.
     - frame reads at the stated instant; the overrange case is listed in signoff/pending
   * - DR-9
     - A trim step at cap wcs is 1.07 % and the perimeter bends the bank.
     - minor
     - The trim picks the code from each code's drawn capacitance with its perimeter.
     - tests/test_trim.py, a table that is not linear
   * - DR-10
     - The integration window was 501 periods.
     - minor
     - CLAMP falls at 140 and INTG rises at 141.
     - benches/blocks/sequencer_check.sp prints window_us
   * - DR-11
     - The slew target needed a unity-gain frequency outside the planned range.
     - minor
     - SR of at least 0.2 V/us and a unity-gain frequency of 1 to 2 MHz. The loop bench runs codes 0 and 31.
     - loop
   * - DR-12
     - A start-up leg that never turns off would pass the start-up ratio.
     - minor
     - The reference value comes from the operating point with the leg cut.
     - startup (listed in signoff/pending)
   * - DR-13
     - About 2,900 um2 of MIM per column limits a chip to about 60 columns under the kit's recommended total.
     - minor
     - The datasheet states the MIM area and the column count it allows.
     - datasheet (listed in signoff/pending)

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - A tester cannot inject its trim currents into S, because MI's source divides a current forced at BOLA.
     - Fixed. The injection cell has a calibration device MC from S to the new port CAL, common gate on VGI and permanently connected. inj_rout.sp finds that 1.000 of a 1 nA sink at CAL reaches S at all three corners. The frame, inl, leak and tz benches use CAL.
   * - The leakage figure was signed, so 45 pA into S would pass a maximum of 20 pA.
     - Fixed. dark_pa is the magnitude and leak_sign the direction. tests/test_leakage.py runs a rising and a falling ramp.
   * - Rows that need extracted transistors are run on the schematic column.
     - Not built yet. No layout exists. The rows inl, transimpedance, leakage and noise stay in signoff/pending until the benches take the extracted netlists of opamp, cbank, cclamp and switches and fail where one is missing.
