# Transimpedance bench

The bench tz trims the column once at 27 C and 1.2 V at the corner's process, then measures the held-output transimpedance at the trimmed code at the row's temperature and supply. It is a command bench (benches/tz.py). It writes six decks into its run folder and runs each one in its own ngspice process with the transient as the first analysis, because the Icarus shim of the co-simulated sequencer serves only the first analysis of a process.

| run | conditions | simulated | result |
|---|---|---|---|
| trim_search | 27 C, VDD and VDET 1.2 V | line 1's search window | VGI and VGS with no current at CAL |
| trim | as trim_search, code 16 | 3 lines | held outputs at 2 nA (line 1) and 8 nA (line 3) through CAL |
| search | the row's temperature, VDD and VDET at the row's supply | line 1's search window | VGI and VGS |
| measure | as search, trimmed code | 2 lines | held outputs at 2 nA (line 1) and 8 nA (line 2) from the bench source at S |
| dark | as measure, bench source at zero | 2 lines | each line's dark output |
| rout | as measure, DC | none | output resistance at S |

Each run after a search starts its servos at the pins that the search found and searches again in line 1's window. The pins are then held. The calibration sink is on from the operating point at 2 nA and steps to 8 nA in line 2's reset. The code comes from `pick_code` with the bank read from the cbank netlist. A code outside 0 to 31 stops the bench with the code that the slope would need. The bench source at S is the frame bench's (1 GOhm and 20 fF returning to VS) and steps in line 2's reset. The slope is taken from each held output less the dark run's output of the same line, because at 125 C the pair heats from line to line with its pins held and the dark output moves by about 1 mV a line.

The bench fails when ngspice reports an error or a failed measure, when a figure is missing, or when one of its checks fails.

| check | limit |
|---|---|
| active bolometer at the end of a search window | 50 mV within 0.5 mV |
| pair current left at S at the end of a search window | 5 nA in the first search, 50 pA in the runs that read lines |
| pins moved by a run's own search | 1 mV |
| window from CLAMP falling to the hold | 50 us within 0.2 us |
| OUT at the end of each line that is read | 0.15 to 0.55 V |
| current that reached S | within 0.5 % of 2 or 8 nA, and below 10 pA in the dark run |

## Printed figures

| figure | meaning |
|---|---|
| trim_code, trim_slope_mv_per_na, trim_expected_mv_per_na | chosen code, slope at code 16, slope expected at the chosen code |
| trim_low_na, trim_high_na | current that reached S through CAL in the two read lines |
| tz_mv_per_na | held-output slope at the row's conditions, dark run subtracted |
| out_tz_mv_per_na | the same slope of OUT 200 ns before the hold |
| dark_slope_mv_per_na | the dark run's held outputs against the measure run's currents |
| low_na, high_na | current that reached S from the bench source |
| held_low_v, held_high_v, dark_low_v, dark_high_v | held outputs of the measure and dark runs, read 2 us after each hold |
| s_low_mv, s_high_mv, s_dark_mv | V(S) less VS in the middle of each window, at 2 nA, 8 nA and dark |
| rout_s_mohm | DC output resistance at S from a run of its own: the column held integrating on the searched pins, resistors for the bolometers, OUT shorted to X, S forced to VS and 10 mV above it |
| vgi_v, vgs_v, active_bolometer_mv, blind_bolometer_mv, pair_residual_pa | pins and pair at the end of the measure run's search window |

## Failures found

### Calibration sink with the pins far from their search

The first trim deck (tt, 27 C, schematic) started the servos at VGI 0.4 V and VGS 0.75 V with the sink on at 2 nA from the operating point. MC's source follows VGI, and the search pulled VGI down by 0.18 V in line 1, so MC turned off and the sink discharged the 2 pF pad at 1 mV/us. CAL fell from 0.281 V to 0.164 V over the first 130 us while almost no calibration current reached S. The VGS servo counts the sink's current as the pair's, so it left the pair drawing 2.0 nA from S. The trim now searches first with no current at CAL and starts from those pins, so that CAL sits at its conducting level from the operating point. CAL then held at 0.1293 V, and two lines at 2 nA read the same held output to 10 uV.

### Calibration step between two conducting levels

A step of the sink between two conducting levels does not settle within a line. CAL must move by n UT ln(I2/I1) and follows with a time constant of n UT Cpad / I, about 12 us at 6 nA. In the line after a 2 to 6 nA step (trim, tt, 27 C, schematic) the pad fell by 10.5 mV through the window and only 5.580 nA reached S. The slope read 34.24 mV/nA with the sink's current, 38.275 mV/nA with the pad's charge counted, and 38.239 mV/nA from the next line, in which CAL had settled. The trim now leaves line 2 to settle and reads line 3, still counting the pad's charge (0.4 pA there). At the trim's own conditions the measure run then read 37.451 mV/nA at code 18 against 37.446 mV/nA expected from the trim.

### Pair current at 125 C

From the servos' start values the first search window ended with 268 pA at S (search, tt, 125 C, 1.08 V, schematic), because the VGI loop settles more slowly at 125 C. A second window, started from those pins, ended with -22.9 pA, which changed by 0.4 pA over its last 2 us while the pins kept moving by about 1 uV/us. That residual is the servos trailing the active bolometer's self-heating, not an unsettled search. The first search is therefore held to 1 nA and the runs that read lines to 50 pA. The residual is the same in both read lines, so it drops out of the slope.

### Bench current read through the source capacitance

Two measure runs with identical waveforms in their 6 nA line (ff_hot, 125 C, 1.32 V, schematic) read 6.0018 and 6.0085 nA as the mean of the source's current over the window. The 20 fF of the source carries S's steps at the phase edges (S dips by 14 mV just after CLAMP falls), and a window that starts inside such a step counts part of it. The bench now averages the source's current less its capacitor's current.

### Line 1 as a read line

With the pins taken from a search, line 1 reads as a later line does. Lines 1 and 2 at 2 nA differed by 12.5 uV at ff_hot (125 C, 1.32 V), 39 uV at tt (125 C, 1.08 V) and 14 uV at ss_cold (-40 C, 1.08 V), all on the schematic. The frame bench, whose servos start at fixed values, read 10 mV between its first two dark lines at ff_hot.

## Results

Schematic view. VDET follows VDD.

| corner | code | slope at code 16, 27 C (mV/nA) | -40 C, 1.08 V | -40 C, 1.32 V | 125 C, 1.08 V | 125 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 18 | 38.195 | 37.621 | 37.633 | 35.538 | 35.836 |
| ss_cold | 9 | 34.714 | 37.479 | 37.502 | 35.274 | 35.642 |
| ff_hot | 29 | 42.410 | 37.737 | 37.730 | 35.605 | 35.850 |

The row holds at -40 C at every corner and fails at 125 C at every corner, by 4.4 to 5.9 % below 37.5 mV/nA. That is the loss through the output resistance at S (Review of the first landing, R-7), and the injection cell simulated here still has no regulated cascodes. One run of the bench takes 43 to 59 s of CPU, of which the trim takes about 30 s.

### First search with the regulated cascodes

With the regulated cascodes in the injection cell, the first search window ended with 1,144 to 1,488 pA at S at 125 C (tz at tt and ff_hot, 125 C, schematic), because the boosters settle in about 4 us of the 9 us window. The first search only gives the start pins, so it is now held to 5 nA. The read run's own search is still held to 50 pA.

### Output-resistance columns in the measure run

The first form of rout_s_mohm added two more columns to the measure run, held integrating with S forced by sources and OUT returned to X through 1 MOhm, on the same pins as the measured column. At ss_cold, 125 C and 1.32 V the measure run then read 28.87 mV/nA against 37.60 expected (tz, drawn core extracted, `signoff run`). The same deck with 0 V probes added at S read 37.6, and a copy with a 10 ns step stopped on a time step too small at the added columns' S source. The added columns shared the pins and the solver's steps with the measured one and were not settled. The output resistance now comes from a DC run of its own, with OUT shorted to X, and the same case reads 37.64 mV/nA with 720 MOhm at S.
