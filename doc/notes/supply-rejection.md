# Supply rejection bench

## Design

The supply bench (benches/supply.sp) searches the pins like the noise bench, holds the integrating state with the sample-and-hold tracking, and runs two AC sweeps from 1 Hz to 1 MHz. The first puts 1 V of AC on the column's VDD alone (VDET, the phases, the pins and the trim levels stay still), and the second a 1 A probe at S. throic/supply.py divides the output per volt by the output per ampere and takes the worst value from 1 Hz to 10 kHz.

| band edge | reason |
|---|---|
| 1 Hz | below it the AC solution follows the leakage conductances at X and S, with a resonance near 0.2 Hz at 125 C that a column reset every line never reaches, and a slower ripple is a constant through one window |
| 10 kHz | the weight 4 sin^2(pi f T) of a ripple on two samples 50 us apart peaks at 1 / (2 T), and above it a ripple current at S averages out within the window |

The row reads OUT. AOUT adds the follower's own feedthrough of VDD, rising with frequency above a few kilohertz, which does not pass through S. The bench prints it as aout_na_per_v.

## Failing case

The first version read AOUT from 0.1 Hz to 20 kHz and gave 4.07 nA/V at tt (at 20 kHz) and 2.48 nA/V at ff_hot (at 0.1 Hz, schematic of ref, inj, shf with the core extracted). With every bias of the injection cell held still, the same bench still read 1.67 nA/V at 0.1 Hz and 0.013 nA/V at 100 Hz, so the 0.1 Hz point comes from the bench's slow leakage dynamics and not from the cell.

## Result

`signoff sim signoff/throic.toml supply --corner tt,ss_cold,ff_hot`, extracted core.

| corner | na_per_v | aout_na_per_v |
|---|---|---|
| tt | 1.46 | 2.65 |
| ss_cold | 1.25 | 2.22 |
| ff_hot | 1.46 | 2.10 |

The cause and the circuit change are in the note on the injection cell's booster supplies.
