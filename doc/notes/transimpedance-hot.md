# Transimpedance at 125 C

## Failing case

After the 27 C trim the held-output transimpedance read 37.48 to 37.73 mV/nA at -40 C at every corner, and 36.53 to 36.81 mV/nA at 125 C at tt and ss_cold against at least 36.94 (tz, schematic, first clean-clone sign-off). At tt, 125 C and 1.08 V it read 36.78 mV/nA at code 18 (tz with 2 and 6 nA, schematic), and 37.46 mV/nA at 27 C and 1.2 V in the same bench.

## What was ruled out

| candidate | finding | run |
|---|---|---|
| MIM temperature coefficient | 3.6 ppm/K and 2 ppb/K2 in the kit's model, 0.04 % from 27 to 125 C | device deck, 26.9 um square, tt |
| follower gain | OUT's slope 200 ns before the hold is 0.15 mV/nA below AOUT's at both temperatures, the charge of the last 200 ns | tz, tt, 27 C and 125 C, schematic |
| op-amp gain | S and X move 0.25 mV while OUT ramps 0.29 V in the 8 nA line, which loses 0.2 % on the capacitance at S | tz measure run with V(S), V(X) and V(OUT) written out, tt, 125 C, 1.08 V |
| off devices on S | MRST 0.6 pA, MRSTD 0.1 pA and MC 0.9 pA through the window, the same in the dark and 8 nA lines | the same run with a 0 V probe in each drain at S |

## Cause

The column's large current sources disturb the shared bias lines, and the injection cell turns a disturbance of PB or NB into a current at S. The booster holds MI's drain where MIB sinks MIP's current, MIP copies PB, and MI's own output resistance (about 2.4 MOhm at 125 C) turns a shift of its drain into a change of the bolometer current that reaches S. About 1 uS of PB or NB at S.

In the tz bench at tt, 125 C and 1.08 V, with the waveforms of the measure and dark runs written out and a 0 V probe in each drain at S, the injection cell's net current was 100 pA lower in the 8 nA line than in the dark line at the end of the window, 25 MOhm seen from S where the cell's own output-resistance bench gives 891 MOhm at the same corner (inj_rout, schematic). PB sat 109 uV higher and NB 74 uV lower in the 8 nA line, and MI's drain 242 uV lower. With the injection cell's PB and NB fed through a 10 ms bench filter the change fell to 5 pA, with only the op-amp's PB filtered to 10 pA, and with only the follower's PB filtered it stayed at 100 pA through the window but lost the 400 pA step that followed the follower's track.

Two devices couple their drain swings into PB through their gate-drain capacitance: the op-amp's output current source (Msource, drain on OUT, gate on PB), which moves PB in proportion to the output ramp through the whole window, and the follower's current source (MB, drain on AOUT), which kicks PB at each AOUT step. Both depend on the signal, so the trim at 27 C does not remove them, and they grow as the weak-inversion devices' gains change with temperature.

## Attempts

| attempt | change | tz at tt, 125 C, 1.08 V | dark slope | run |
|---|---|---|---|---|
| 0 | none | 36.78 mV/nA, 2 and 6 nA | not taken | tz, schematic |
| 1 | bench: dark run of the same lines subtracted, 2 and 8 nA | 37.01 mV/nA | -0.174 mV/nA | tz, schematic |
| 2 | follower's MB on a local copy of the reference unit (Follower bias, Local bias) | 37.13 mV/nA against 37.56 expected by the trim | -0.012 mV/nA | tz, schematic |
| 3 | op-amp's Msource and Mfeed on a local PMOS diode fed from NB, Msource at 11 units to keep its current, in a netlist edited outside the repository | 37.39 mV/nA against 37.50 expected | -0.002 mV/nA | tz, schematic |

| 4 | redrawn op-amp (Op-amp): OUT driven by a PMOS stage with an NMOS sink on NB | 37.41 mV/nA against 37.53 expected | -0.003 mV/nA | tz, schematic |

Attempt 3 was a trial on the first op-amp. The redrawn op-amp's output sink still has its drain on OUT and its gate on NB, and its coupling reached S at less than 0.3 % (attempt 4), so it keeps NB.

## Result

With the drawn core extracted the row reads 37.17 to 37.65 mV/nA over the three corners, both supplies and both temperatures, the lowest at ff_hot and 125 C (`signoff run signoff/throic.toml`).
