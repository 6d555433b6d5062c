# Loop and noise bench failures

The figures below are schematic runs of the loop and noise benches through `signoff sim`. The runs with other path inductances and the check of the closed column's impedance at X were trial copies of these benches, run in ngspice under the same corner header.

## Loop opened without the op-amp's input load

The loop bench opened the loop at X with a large inductor and drove the op-amp's input through a large capacitor, so the clamp side saw no op-amp input capacitance. The input pair puts a capacitance on X that is a sizeable fraction of CC, so the loop gain read too high. The column is now built from a core subcircuit whose X is two ports, the clamp side and the op-amp's input, and throic_column joins them. The loop bench breaks the loop there with a series voltage run and a shunt current run. The two runs give the admittance matrix of the break, and the loop gain is (y21 - y12) / (y11 + 2 y12 + y22), which keeps the loading of both sides. On the tt run this admittance matrix predicted the closed column's impedance at X to within 1e-6.

| state at ff_hot | series injection alone | double injection |
|---|---|---|
| integrating, code 0 | 1.084 MHz, 98.1 deg | 882 kHz, 86.0 deg |
| integrating, code 31 | 1.459 MHz, 96.1 deg | 1.213 MHz, 83.6 deg |
| clamped, codes 0 and 31 | 1.507 MHz, 69.8 deg | 1.529 MHz, 67.5 deg |

## Noise spectrum integrated on a coarse grid

The window weighting in throic/noise.py used a linear grid of 16,001 points up to 8 MHz, so the first grid step ran from 1 Hz to 500 Hz. A flicker current integrated on Cint climbs as 1/f^3 at the output, and each decade below 1/window adds the same charge variance, so one trapezoid across the lowest decades misjudged it. At ff_hot and 125 C the same spectrum read 10,670 e- on the old grid and 12,120 e- on a grid that is also logarithmic (100 points a decade). A test now checks that a decade of 1/f current adds K T^2 ln 10 to the charge variance, which the old grid fails.

## Probe current through CAL

The noise bench took Cint from a probe at CAL, whose device carries no DC current, and read 48.1 pF. The probe now enters S directly and returns to VS. At code 16 it reads 1.304 pF at tt, 27 C, 1.435 pF at ss and 1.174 pF at ff (cap corners wcs and bcs). The measurement stops when the transimpedance does not fall as 1/f between 1 and 10 kHz within 2 %, and the bench stops outside 1.0 to 1.7 pF.

## Low-frequency bend of the transimpedance

With the bench paths at 1e9 H the transimpedance resonated near 20 Hz (3.0e6 Ohm at 1 Hz against 1.2e11 Ohm for an integrator, tt, 27 C). The paths are now 1e15 H in the noise bench, which puts their resonance near 5 mHz, and 1e12 H in the loop bench, whose sweep starts at 1 kHz. A residual bend below about 30 Hz stayed the same with 1e18 H, so it comes from the leakage conductances of the open switches and junctions at X and S. At ff_hot and 125 C the transimpedance reads 1.4e9 Ohm at 1 Hz and 2.9e10 Ohm at 10 Hz, against 1.35e11 and 1.35e10 Ohm for the measured Cint. These time constants are milliseconds long and cannot act within a 50 us window, so below 10 kHz the output noise is referred through the measured transimpedance to an ideal integrator. This moves the figure from 11,224 to 10,905 e- at tt, 27 C and from 12,124 to 12,445 e- at ff_hot, 125 C.

## Sampled noise of CLAMP

The CLAMP term took the kT/C of CC alone. When CLAMP opens, X sees CC in series with Cint, and the loop then moves that error onto Cint, so the term is now the kT/C of that series capacitance times Cint over it. It is 694 e- at ff_hot, 125 C, where CC alone gave 528 e-.
