Design review
=============

The column plan was reviewed before design work, again after the first landing, when the injection stage and the reset were changed, and a third time when the op-amp's compensation and the budget for the movement of S were changed with the core drawn. Each fault below was shown with a worked case and fixed in the plan or the circuit. The last column names the bench or test that covers it, with its figure from a schematic run through `signoff sim` or `signoff run`. A row still listed in signoff/pending has not met its limit.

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
     - RST falls at count 135, RSTD rises at 138 and CLAMP falls at 140. The movement of S at 8 nA, velocity error and finite gain included, must stay below 2.5 mV.
     - frame prints s_shift_8na_mv: -2.40 mV at tt, -2.57 at ss_cold, -2.42 at ff_hot (op-amp, bank, clamp capacitor and switches extracted). The share was resized in the third review. tz at every corner.
   * - DR-2
     - The integrating state has no DC path around Cint and CC, so .ac and .noise found the op-amp at a rail.
     - major
     - The loop and noise benches add very large inductors, from S to VS and around the op-amp, print OUT and S at the operating point and stop where either is off.
     - loop and noise print OUT at 0.401 to 0.405 V and S equal to VS in every state. tests/test_noise.py reads 12,700 e- for 100 kOhm at S at 27 C.
   * - DR-3
     - A scene step cannot reach the column within a line because of the 10 ms thermal time constant.
     - major
     - Signal lines come from a bench current source at S with its own source impedance (1 GOhm and 20 fF to VS), stepped during a reset.
     - frame prints bench_current_na, 8.001 nA at tt, and the pair's mean current in the signal line.
   * - DR-4
     - Steady self-heating left 282 nA of dark current at 125 C, so the null and the 50 mV bias could not both hold.
     - major
     - The pair model starts a fresh row each line. A bench bias search sets VGI for 50 mV on the active bolometer and VGS for no net current at S during reset, then holds both.
     - frame prints both bolometer voltages and the residual: 50.000 and 50.001 mV, -1.3 pA at tt.
   * - DR-5
     - Current into X counts 2.2 to 2.3 times at the output, and a fixed 1.3 pF misreads the leakage by 11 % at the capacitor corners.
     - major
     - X-side budget allocated after its weight. The leakage is scaled by Cint measured with a 1 nA line in the same run, and reported as a magnitude with its sign printed apart.
     - leak prints cint_pf, s_side_leak_pa and x_side_leak_pa. tests/test_leakage.py.
   * - DR-6
     - The offset budget had no line for the column's own reference.
     - major
     - Reference devices of at least 60 um2 and a 0.5 mV line in the budget.
     - offset, 30 samples at tt, prints follower_bias_ua.
   * - DR-7
     - With every clock edge a breakpoint, one line cost 25 to 60 s.
     - major
     - The clock is a digital stimulus inside the co-simulated sequencer, so the solver meets only the phase edges.
     - the cost of one line in the README.
   * - DR-8
     - The S/H leaks at ff_hot, and a short transmission gate has a dead zone at ss_cold, so an overranged line could set the next held value.
     - major
     - The ADC samples 1 to 3 us after the hold and every bench reads 2 us after it. The S/H relies on a long-channel NMOS with a PMOS beside it.
     - overrange at ss_cold: a 10 nA line after a saturated line holds 0.16 mV above the same line after a dark line (schematic).
   * - DR-9
     - A trim step at cap wcs is 1.07 % and the perimeter bends the bank.
     - minor
     - The trim picks the code from each code's drawn capacitance with its perimeter.
     - tests/test_trim.py with a table that is not linear. tz prints trim_code.
   * - DR-10
     - The integration window was 501 periods.
     - minor
     - CLAMP falls at 140 and INTG rises at 141.
     - sequencer_check prints the window length.
   * - DR-11
     - The slew target needed a unity-gain frequency outside the planned range.
     - minor
     - SR of at least 0.2 V/us and a unity-gain frequency of 1 to 2 MHz. The loop bench runs codes 0 and 31.
     - loop: the integrating unity-gain frequency at code 0 was 0.68 to 0.88 MHz, below the plan (runs before the regulated cascodes). The clean-clone sign-off run gives 84 to 94 degrees integrating and 70 to 84 degrees clamped.
   * - DR-12
     - A start-up leg that never turns off would pass the start-up ratio.
     - minor
     - The reference value comes from the operating point with the leg cut, and the bench prints the leg's current.
     - startup at -40 C prints startup_leg_a, 1e-17 A at ss_cold.
   * - DR-13
     - About 2,900 um2 of MIM per column limits a chip to about 60 columns under the kit's recommended total.
     - minor
     - The datasheet states the MIM area and the column count it allows.
     - datasheet, not written yet (signoff/pending).
   * - DR-14
     - At 125 C a plain cascode under S at 0.40 V gives 56 to 75 MOhm, so S movement costs 0.42 to 2.2 % of the signal.
     - blocker
     - S resets to its own pin VS = 0.60 V. MI and MS have regulated cascodes fed from the reference, each path at least 250 MOhm at 125 C at ss and ff with 1.08 V.
     - inj_rout at 125 C and 1.08 V: the S node reads 544 MOhm at tt, 423 at ss, 457 at ff. tz prints V(S) - VS.
   * - DR-15
     - With MS's cascode in a well at VDD its p+ drain on S leaks 1 nA at ff_hot.
     - major
     - MS and its cascode share one n-well tied to BOLS.
     - leak at ff_hot prints the floating pads and the S-side part.
   * - DR-16
     - MS's gate current into its floating well grows with its area, against its 1/f noise.
     - major
     - MS at 40 um2.
     - leak at ff_hot, noise at 125 C.
   * - DR-17
     - An NMOS dummy closed through integration passes 99 pA of gate current into S at ff_hot.
     - major
     - RSTD is a PMOS in a well at VS, on during reset and off from count 138.
     - frame prints s_after_clamp_mv, 1.8 mV at tt. leak at ff_hot.
   * - DR-18
     - Bench paths at S that return to ground or VREF draw hundreds of picoamperes from S at 0.60 V.
     - major
     - Every bench path at S returns to VS.
     - frame, inl, leak, tz, loop and noise, each printing the current that reached S or V(S) at its operating point.

Faults of the first landing
---------------------------

R-1 to R-6 kept the benches from measuring the column. R-7 to R-12 are faults of the circuit and its drawings.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - d_cosim with a 1 ps delay voided every transient with a time reversal in the Icarus shim.
     - d_cosim delay of 25 ns, at least the largest step of 20 ns.
     - frame, inl, leak, offset and power run to their end with no ngspice error at every corner they run.
   * - R-2
     - The VGS servo of the bias search had no bound and settled at kilovolts.
     - Bounded integrating servos on 1 pF, started by .ic, active in the middle of each reset until the search ends and held after it. The VGS servo's gain follows the blind bolometer's resistance.
     - frame residual -1.3 pA at tt, -0.16 pA at ss_cold, -25 pA at ff_hot (self-heating drift of the active bolometer).
   * - R-3
     - The bench current entered through CAL and its 2 pF and needed about 80 us to reach S at 8 nA.
     - A bench current source at S through 1 GOhm and 20 fF to VS, stepped in a reset. The trim's CAL current is on from the operating point.
     - frame bench_current_na 8.001 at tt. tz prints the current that reached S.
   * - R-4
     - The noise bench read Cint through CAL, 37 times too large, and left the follower outside the output.
     - AC probe at S returning to VS, noise read at AOUT.
     - noise prints cint_f, 1.304 pF at tt and 27 C.
   * - R-5
     - The loop bench's clamp state had RST open and SH holding, dropped the op-amp's input load at the break and passed a state that printed nothing.
     - Both states as the sequence has them at codes 0 and 31, broken at X by double injection, a state that prints nothing fails.
     - loop pm_deg and pm_clamp_deg at every corner.
   * - R-6
     - The leak bench left BOLA and BOLS floating with guessed pins, and its figure moved from 35 pA to 8 nA with them.
     - Pins from a bias search with the pair connected, in a run of its own, then a run on those pins with the pair disconnected from its operating point, the pins printed.
     - leak at ff_hot prints vgi_v, vgs_v and both open pads.
   * - R-7
     - The output resistance at S was 5.3 MOhm at 125 C, and the transimpedance fell 4.2 % from tt to ff_hot after a 27 C trim.
     - Regulated cascodes (DR-14). The remaining loss at 125 C came from the bias lines: the op-amp's output source and the follower's current source coupled their drain swings into PB and NB, which move the injection cell's current at S with the signal (Transimpedance at 125 C). The follower's source now takes a local copy of the reference unit, and the redrawn op-amp drives OUT from a PMOS stage. MCLX is halved and its driver slowed, so CLAMP leaves less charge at X (Switches, charge on S).
     - tz at every corner, supply and temperature with the drawn core extracted, which prints the output resistance at S (720 MOhm at ss_cold, 125 C, 1.32 V). frame s_after_clamp_mv -0.14 mV at tt (schematic switches).
   * - R-8
     - 7.4 nA leaked into S at ff_hot with the pair disconnected.
     - MS in a well at BOLS, a PMOS dummy off through integration (DR-15 to DR-17).
     - leak at ff_hot with the drawn core extracted, 10.7 pA.
   * - R-9
     - The follower ran at 0.24 uA at tt.
     - MB is seven copies of a local copy of the reference's 8 um / 8 um unit (Follower bias).
     - shf_track, 1.54 uA in MB at tt, and AOUT within 0.003 mV of its final value 1 us after the hold at every corner.
   * - R-10
     - The op-amp gain was 52 to 66 dB.
     - Folded-cascode first stage into a PMOS mirror, PMOS driver and NMOS sink, NB now used (Op-amp).
     - opamp_ac, 74.8 to 96.1 dB over OUT 0.15 to 0.55 V at the three corners (schematic). The compensation was changed in the third review.
   * - R-11
     - At code 0, 0.40 pF of parked trim capacitors put VRST noise on OUT with no budget line.
     - Unselected trim units park on VSS. A filtered VRST node was tried first and added its own noise and a leak from P (Bank failures).
     - cbank_codes: 0.84 fF from VRST to S at every code on the extracted bank, under 1 e- for 100 uV rms on VRST. The noise budget has a VRST line (Budgets).
   * - R-12
     - Schematics placed devices with label stubs, and sizes carried no or wrong reasons.
     - Every schematic is wired, with group labels and a reason beside each size. The drawn blocks lost their estimated wire loads.
     - reading the schematics. `make netlists` fails on any xschem warning.

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - A tester cannot inject its trim currents into S, because MI's source divides a current forced at BOLA.
     - Fixed. The injection cell has a calibration device MC from S to the new port CAL, common gate on VGI and permanently connected. inj_rout finds that 0.9995 to 0.9998 of a 1 nA sink at CAL reaches S at the three corners. The trim in tz uses CAL. The signal lines of frame, inl and tz enter S through a bench source of their own.
   * - The leakage figure was signed, so 45 pA into S would pass a maximum of 20 pA.
     - Fixed. dark_pa is the magnitude and leak_sign the direction. tests/test_leakage.py runs a rising and a falling ramp.
   * - Rows that need extracted transistors are run on the schematic column.
     - Fixed. opamp, cbank, cclamp and switches are drawn in Magic Tcl, and signoff/throic.toml gives each its layout, so every column bench simulates their extracted netlists. Each has a configuration of kind analog of its own with its locked row.

Third review
------------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - The op-amp's open-loop unity-gain frequency was 2.07 to 2.78 MHz at the corners and 3.33 MHz at ss with best-case passives, against 1 to 2 MHz, because the nulling resistor at about 8 / gm of the driver put its zero below the crossover.
     - Fixed. Mnull is 3 / 2 um (about 5 / gm) and the Miller capacitor 26 um square, 1.02 pF (Op-amp failures, unity-gain frequency). opamp_ac gives 1.14 to 1.87 MHz at the corners and crossings (doc/blocks.md, doc/crossings.md, schematic). `signoff run signoff/opamp.toml` gives 80 to 92 deg integrating and 65 to 76 deg clamped with the op-amp extracted.
   * - The movement of S at 8 nA was 2.57 mV at ss_cold against its 2.5 mV share. The plan's own terms (0.5 us of float on about 3 pF, the velocity error over a gain-bandwidth near 1 MHz, RST's on-resistance) sum to about 2.6 mV, so the share was never met by the plan.
     - The share is resized, not the limit it serves. The plan sets 2.5 mV against 125 MOhm at S for at most 20 pA of error current (Architecture, Operation). The budget now holds that error current, the movement over the measured output resistance at S at 125 C. A 1.8 pF clamp capacitor met 2.5 mV and lowered the leakage, and was not taken for its 333 um2 more MIM a column (Summing-node movement).


Fourth review
-------------

The built column was reviewed again for operation in an array of 640 columns, and the plan's sections on the array, the noise bandwidth and the second range were reviewed before design work. Figures are from `signoff sim` at the named corner on the drawn core extracted, with the reference, the injection cell and the follower from their schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - The skimming booster's source was on VDD, so 1 V of VDD ripple read as 15.7 nA at S at tt.
     - blocker
     - Both boosters are fed from VDET, a quiet rail with no bolometer current: MSB's source and well, and MIP as a mirror of a diode fed from NB (Injection booster supplies note).
     - supply_rejection: 1.46, 1.25 and 1.46 nA/V at tt, ss_cold and ff_hot, read at OUT from 1 Hz to 10 kHz (Supply rejection note).
   * - B-2, DR-19
     - With VS, VREF and VRST at 1 kOhm and 1 nF for 640 columns, a dark line after full scale read 0.86 mV high at tt and 1.35 mV at ss_cold, code 31.
     - blocker
     - EMPTY joins P to the column's VS node while RST holds S there, before PRST closes, so every line takes the same charge from VRST. CLAMP rises at count 3 and RSTD falls at count 12 (Line memory note).
     - line_memory at codes 0, 16 and 31: at most 0.049 mV at tt, 0.162 mV at ss_cold, 0.031 mV at ff_hot.
   * - B-3
     - The mismatch of MI and MS leaves each column a dark current of several nA with the pins at the nominal null, and the datasheet gave no VGS range or step.
     - major
     - VGS is each column's own pin, with its range, step and noise limit in the datasheet (Bias pins).
     - dark bench, 30 samples: 2.33 nA sigma at tt and 27 C, 12.0 nA at ff_hot and 125 C. sensitivity bench at every corner.
   * - B-4, DR-23
     - Start-up was shown on the reference alone, and 30 samples bound a column's failure rate only below 10 %.
     - major
     - The whole column starts on the 1 ms ramp with its sequencer. The reference and its leg start with every device 4.5 sigma in its worst direction (Start-up record note). The open CAL pad charged from S after power-up and moved the first lines by 5.4 mV, so CAL is held at VS in use (Calibration pad note).
     - column_start, 30 samples at each corner; 0.012 mV at tt (ngspice trtol 1) and 0.016 mV at ff_hot (trtol 7) without mismatch. make records, start at 4.5 sigma at ss_cold and ff_hot.
   * - B-5, DR-22
     - MS's flicker noise set the noise rows, 21,997 e- at 125 C from 1 Hz, with no margin from 0.1 Hz.
     - major
     - MS is 12.65 / 6.32 um on two fingers, 80 um2 at W/L 2; lower W/L cost its headroom (Noise from a tenth of a hertz note).
     - noise from 0.1 Hz at 125 C: 19,097 to 19,506 e-; noise_stretch met at 17,422 to 18,249 e-; leakage 10.0 pA at ff_hot.
   * - B-6
     - The noise figure started at 1 Hz with no stated reason, where each decade lower adds about 9,600 e- in quadrature.
     - major
     - .noise is integrated from 0.1 Hz, the reciprocal of 10 s of frames, and the records give 1 Hz and 0.01 Hz as well.
     - noise bench; doc/records.md.
   * - B-7
     - Tests compared femtofarads with an absolute tolerance of 1 pF, so doubled bit weights, m= ignored or a doubled area term passed.
     - major
     - Capacitances are compared in fF and currents in pA or nA, with cases for m= and a flat output spectrum.
     - tests/test_trim.py, test_model.py, test_noise.py: each of those mutations fails a test.
   * - B-8
     - The startup and offset rows were labelled with the whole column's view.
     - minor
     - tools/results_table.py gives each row the view of its bench.
     - tests/test_results_table.py.
   * - B-9
     - The bias search nulled the current in the VS pin during reset, and the 10 pA lines carried about 0.2 nA at ff_hot.
     - major
     - The search nulls the dark current into S while integrating, read from the charge on Cint in the middle of the integration (Bias search note). Every column bench prints its dark current, and inl and model stop above 20 pA.
     - inl: 2.0 pA at ss_cold and 14.5 pA at ff_hot; model: -17 pA at ff_hot and 0.9 pA at ss_cold.
   * - B-10
     - No fault entry showed that a figure of the model moves.
     - minor
     - model_function rows on the model's own held output, and a second entry for the follower's well fault that fails model_function.
     - the faults stage of `signoff run signoff/throic.toml`.
   * - B-11
     - The column has no drawn top level, width or abstract.
     - blocker
     - The tile is the next piece of work; it stands in signoff/pending.
     - signoff/pending.
   * - B-12
     - The column's MIM was not stated for an array.
     - minor
     - The datasheet gives 1.08 mm2 for 320 columns and 2.16 mm2 for 640 against the kit's recommended 174,800 um2.
     - doc/datasheet.md, MIM area.
   * - B-13
     - README plot, kit error, stale tables, overrange, power at tt alone and the trim's conditions.
     - minor
     - `make sim` writes doc/frame_tt.png, a missing kit stops the build with its path, and the datasheet gives overrange, power at every corner and the trim's conditions.
     - `make netlists` with PDK_ROOT set to a wrong path.
   * - B-14
     - Line timing offsets and the 50 us window were typed in several benches and scripts.
     - minor
     - benches/parts/timing.sp holds every offset, and throic/timing.py reads it for the scripts.
     - tests/test_timing.py.
   * - DR-20
     - The skimming booster moved to BOLS would put MS's drain below S at ss_cold and send its current through the blind bolometer.
     - blocker
     - The booster sits on VDET. MSC still has only 45 mV across it at ss_cold, where the MS path reads 125 GOhm.
     - inj_rout: each path at least 481 MOhm at 1.08 V and 125 C, above 79 GOhm at -40 C.
   * - DR-21
     - Three bank copies parked on S in the low range would lower the feedback factor to 0.15.
     - major
     - The second range is the next piece of work, with its top plates joined to S through a switch.
     - signoff/pending (range).

After the fourth review
-----------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - The leak fit crossed SH's rise and read 11 pA where the column leaked 34 pA at ff_hot, mostly the pair's gate current into X.
     - Fixed. The fit ends before SH and the pair is 20 / 1.5 um (leak, 8.1 pA).

After the fifth review
----------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - Open pair at ff, 1.08 V, 125 C: MIB's gate drew 20 pA from the injection island, and MSB's gate on the skimming island tunnelled with VDET.
     - Fixed. MIB is two weak minimum-length devices, MSB senses through a follower (leak, 15.3 pA).
