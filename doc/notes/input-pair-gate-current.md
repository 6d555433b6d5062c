# Gate current of the input pair into X

## Failing case

At ff_hot (1.32 V, 125 C, best-case passives) with the pair disconnected, the whole column's OUT rose in a dark line by the equivalent of 34.0 pA drawn into S, against the 20 pA leakage row. The static copy of the column in the leak bench split it into 5.7 pA into S and 12.9 pA into X.

## Cause

Minput_b1 and Minput_b2, the pair's halves on INN, were 10 / 3 um. Their gate current flows from the channel into X, and it is tunnelling, not junction leakage, because it stays near 9 pA at ff and 27 C. X floats while integrating, so the loop takes the current into X through CC onto S, where it counts (Cint + CC + Cs) / CC, about twice.

In weak inversion the charge in the channel at a given drain current grows with the square of the length (area W L times a density that goes as Id L / W), and the channel's tunnelling follows that charge. A device deck of one half at ff and 125 C, with 0.3 uA, the gate at 0.40 V and the drain at 0.20 V, gave these gate currents:

| W / L (um) | gate current (pA) |
|---|---|
| 10 / 3 | 7.84 |
| 15 / 2 | 3.23 |
| 20 / 1.5 | 1.43 |
| 30 / 1 | 5.47 |

At 30 / 1 the overlap current of the wider gate takes over. The total input-referred noise of one half from 0.1 Hz to 1 MHz in the same deck fell by about 7 % from 10 / 3 to 20 / 1.5 at tt, ff_hot and ss_cold.

## Bench fault

The leak bench fitted OUT from 19 to 63 us into each line on the simulator's own time points. SH rises at 59 us and joins the hold capacitor to OUT. The points crowd at that edge, so its glitch outweighed the 40 us of ramp, and the bench read 11.33 pA on the waveform that gives 33.97 pA over 20 to 58 us on a uniform grid. The static split beside it had already added up to about 34 pA. throic/leakage.py now fits the line timing's dark-current span, from 20 us (after the loop has taken back CLAMP's charge) to 58 us, on a 0.1 us grid, and tests/test_leakage.py holds it to a ramp with a step after the span, where the points crowd.

## Fix

Each half of the pair and each dummy is 20 / 1.5 um on two fingers, which keeps 30 um2 a half. The pair runs deeper in weak inversion, and its gm rose by about 13 % (opamp_ac, schematic). The open-loop unity-gain frequency then reached 2.23 MHz at ss with best-case passives (`make crossings`), against the 1 to 2 MHz budget (Budgets). A 28 um Miller capacitor moved that figure by only 2 %, because the nulling zero lies below the crossover there. Mnull at 3.5 / 2 um, about 4.3 / gm of the driver, lowered it to 1.84 MHz with the 26 um capacitor kept.

The after column is the clean-clone signoff run at fe75991. The before column is the clean-clone run at 339c22c, except the three leak figures, which come from `signoff sim` of the leak bench at 047cd5f (the same circuit) with the new fit.

| figure | before | after | run, view |
|---|---|---|---|
| leakage at ff_hot (pA) | 33.97 | 8.07 | leak, extracted core |
| into S at ff_hot, static copy (pA) | 5.68 | 5.70 | leak, extracted core |
| into X at ff_hot, static copy (pA) | 12.90 | 1.46 | leak, extracted core |
| open-loop unity-gain frequency over corners and crossings (MHz) | 1.14 to 1.87 | 1.20 to 1.84 | opamp_ac, schematic (make blocks, make crossings) |
| phase margin, integrating (deg) | 79.8 to 91.5 | 75.9 to 89.1 | loop, extracted core |
| phase margin, clamped, ff_hot (deg) | 64.9 | 61.2 | loop, extracted core |
| offset sigma at tt, 30 samples (mV) | 0.81 | 0.50 | offset, extracted core with mismatch |

The other rows of the specification are in the results table.

## Transimpedance at ff_hot

The tz bench's trim at 27 C now picks code 29 at ff_hot, one step above the model's code 28 on the same corner (Records, trim on the model), from a slope of 42.19 mV/nA at code 16. The transimpedance there reads 36.99 to 37.17 mV/nA over supply and temperature, about 0.9 % below the run at 339c22c, and stays 0.14 % above the row's minimum of 36.94 mV/nA.
