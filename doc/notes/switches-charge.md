# Charge on S at the phase edges

## Failing case

After the phase edges that start integration, dark S sat above VS by the figures below (frame bench, schematic, first cell). Through the output resistance at S that offset becomes a dark current for the whole window, which the review of the first landing names in R-7.

| figure (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| s_after_clamp_mv | 1.77 | 1.32 | 2.67 |
| s_dark_mv | 1.74 | 1.13 | 2.62 |

## Cause

A copy of the frame deck that stops after line 2 and samples S, X, OUT and P around each edge of line 2 split the offset at tt. The copy sits in build and is not part of the project.

| edge | S moves (mV) |
|---|---|
| RST opens (count 135) | -0.67 |
| RSTD turns off (count 138) | +0.56 |
| CLAMP and PRST open, INT closes, loop settled | +1.88 |

Of the last step, 0.22 mV is X itself, which ends higher than during reset by OUT's move from 0.40 V to VRST over the op-amp's gain. The other 1.67 mV is the charge that MCLX leaves on X when it opens, about 2.2 fC. The loop brings X back to its level, so that charge can only leave X through CC and shifts S by the charge over CC. PRST and INT put their charge on P and OUT. The loop again brings X back, and S keeps its level, so their charge moves only the start level of OUT. Halving MPRST moved S by +0.08 mV at tt and halving MINTN and MINTP by less than 0.01 mV, so neither was kept.

## Fix

MCLX is 0.5 um by 0.25 um instead of 1 um by 0.5 um, a quarter of the gate area at the same W / L. The clamp's on-resistance at ss_cold still rose from 6.8 kOhm to 11.7 kOhm, because the NMOS threshold rises at short channel. The clamp buffer's pull-down MNICLAMPB is 0.5 um by 4 um instead of 0.5 um by 0.2 um. It stretches the opening edge of MCLX and MCLO (80 % to 20 % of VDD) from under 0.1 ns to 0.4 ns at ss_cold and 0.9 ns at ff_hot, while MCLM already holds the middle node at VREF, so most of MCLX's channel charge leaves towards the middle node instead of X.

The table gives S - VS 2 us after CLAMP opens, from the copy of the frame deck, for what was tried (mV). Pull-down means MNICLAMPB, and every row after the first keeps MCLX at 0.5 / 0.25 unless it says otherwise.

| cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cell | 1.77 | 1.32 | 2.67 |
| MCLX 0.5 / 0.5 | 0.88 | | |
| MCLX 0.5 / 0.25 | 0.59 | 0.67 | 0.83 |
| pull-down 0.3 / 2 | 0.31 | 0.52 | 0.65 |
| pull-down 0.3 / 4 | 0.03 | 0.19 | 0.68 |
| pull-down 0.3 / 8 | 0.02 | | 1.05 |
| pull-down 0.5 / 4, kept | -0.12 | 0.07 | 0.43 |
| pull-down 0.5 / 5 | -0.26 | | |
| pull-down 0.5 / 6.7 | -0.35 | | 0.59 |
| MCLX 0.3 / 0.15, pull-down 0.3 / 8 | | | 0.15 |
| MCLM driven after MCLX opens | | | 1.28 |
| MCLM driven after MCLX opens, pull-down 0.3 / 8 | | | 2.91 |

MCLX at 0.3 / 0.15 gave the least charge, but a clamp of 31 kOhm at ss_cold (switches_ron deck at ss_cold), where the threshold of the shortest channel leaves little gate drive at X = 0.40 V and VDD = 1.08 V. Driving MCLM from a third inverter on clamp_buf, so that it turns on only after the series sections open, leaves the middle node floating while MCLX opens, and MCLX's charge then lands on X. Pull-downs longer than 4 um took the tt figure past zero or raised the ff_hot figure. The 0.3 / 4 pull-down was kept first. In the layout its 0.3 um drain left no room for a Metal1 landing of the minimum area between the gate contact and the guard ring, so the pull-down became 0.5 / 4, which is also better at ff_hot.

## Result

Frame, loop and leak benches on the schematic, `signoff sim signoff/throic.toml BENCH --corner CORNER`, with the other leaf blocks at their committed state. The runs after the change also drop the three estimated wire loads of 10 fF.

| figure | corner | first cell | this cell |
|---|---|---|---|
| s_after_clamp_mv | tt | 1.77 | -0.14 |
| s_after_clamp_mv | ss_cold | 1.32 | 0.02 |
| s_after_clamp_mv | ff_hot | 2.67 | 0.43 |
| s_dark_mv | tt | 1.74 | -0.17 |
| s_dark_mv | ss_cold | 1.13 | -0.15 |
| s_dark_mv | ff_hot | 2.62 | 0.37 |
| signal_v (V), function_typical | tt | 0.30588 | 0.30590 |
| signal_v (V) | ss_cold | 0.27890 | 0.27892 |
| signal_v (V) | ff_hot | 0.33440 | 0.33440 |
| leak.dark_pa (pA) | ff_hot | 8.69 | 4.99 |
| phase_margin_clamp (deg) | tt | 76.57 | 76.18 |
| phase_margin_clamp (deg) | ss_cold | 83.87 | 82.26 |
| phase_margin_clamp (deg) | ff_hot | 69.52 | 69.45 |

The dark leakage halves because less offset at S drives less current through the output resistance of the injection cell. The peak of S while the loop takes OUT to VRST (s_peak_after_clamp_mv, 149 mV at tt) is set by INT joining P at VRST to OUT at 0.40 V and did not change.
