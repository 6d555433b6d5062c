# Noise from 0.1 Hz and the skimming device's size

## Failing case

The noise bench integrated .noise from 1 Hz. From 0.1 Hz, with MS at 10 / 4 um, the noise row at 125 C read 23,989 e- at tt, 24,581 e- at ss_cold and 23,391 e- at ff_hot, so ss_cold missed the 24,000 e- that a 20 % margin allows (noise bench, schematic of ref, inj, shf with the core extracted).

## Cause

The current at S is MS's flicker noise, and an integrator with reset passes it without suppression. A camera's temporal noise is recorded over about 10 s of frames, so the figure starts at 0.1 Hz.

## Fix

The bench sweeps from 10 mHz and the post script integrates from 0.1 Hz, printing the figures from 1 Hz and from 0.01 Hz beside it. The bench paths are now 1e17 H. With 1e15 H the transimpedance at 0.1 Hz differed from that with 1e17, 1e19 and 1e21 H, which agreed with one another. The bend below 1 Hz that remains is the leakage resonance near 0.2 Hz, which the post script refers out as before; the input-referred current reads 20.2 pA rtHz times the square root of the frequency from 10 mHz to 10 Hz at tt and 125 C.

MS's gm/ID was lowered first at 40 um2. The output-resistance bench at 125 C and 1.08 V held MS's path to the figures below, because MS gets only the booster's 0.22 to 0.30 V there.

| attempt | MS W / L (um) | MS path at 125 C, 1.08 V, ss / ff (MOhm) | noise at ss_cold, 125 C (e-) |
|---|---|---|---|
| 1 | 6.32 / 6.32 | 183 / 182 | 22,572 |
| 2 | 5 / 8 | 79 / 119 | not run |
| 3 | 4 / 10 | 48 / 93 | 20,340 |
| 4 | 14.14 / 5.66, two fingers | 828 / 658 | 19,709 |
| 5 | 12.65 / 6.32, two fingers | 650 / 481 | 19,432 |

Attempt 5 is kept: 80 um2 at W/L = 2, the lowest ratio that keeps both paths above 250 MOhm. Its gate current into the BOLS well brings the leak bench to 12.5 pA at ff_hot. The stretch row holds with it, so no further attempt was made for it.

## Result

Noise bench with the cell of the booster-supplies note, `signoff sim signoff/throic.toml noise --corner tt,ss_cold,ff_hot --at temp=27,125`.

| corner | 27 C (e-) | 125 C (e-) | margin at 125 C |
|---|---|---|---|
| tt | 17,830 | 19,097 | 36 % |
| ss_cold | 18,249 | 19,506 | 35 % |
| ff_hot | 17,422 | 18,684 | 38 % |

The figures from 1 Hz and from 0.01 Hz are in the records.
