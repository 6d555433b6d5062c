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

## Causes

Two effects make up the loss.

1. The pair heats from line to line. With the pins held after line 1's search the dark output falls by 1.04 mV from line 1 to line 2 at tt, 125 C and 1.08 V, which reads as -0.26 mV/nA between 2 and 6 nA. This is the bench's, not the column's. The bench now subtracts a dark run of the same lines (Transimpedance bench). With 2 and 8 nA and the dark run the same case reads 37.01 mV/nA.
2. The op-amp disturbs the shared bias lines. The net current of the injection cell at S changes with the signal: 100 pA less in the 8 nA line than in the dark line at the end of the window, growing with a time constant of about 5 us after CLAMP opens. It is 25 MOhm seen from S, where the cell's own output-resistance bench gives 891 MOhm at the same corner (inj_rout, tt, 125 C, 1.08 V, schematic). PB sits 109 uV higher and NB 74 uV lower in the 8 nA line, and MI's drain, which the booster holds at the level where MIB sinks MIP's current, 242 uV lower. With the injection cell's PB and NB fed through a 10 ms bench filter the change fell to 5 pA, and with only the op-amp's PB filtered it fell to 10 pA. Filtering only the follower's PB left it at 100 pA. The op-amp's devices on PB whose drains follow OUT couple the output ramp into PB, and PB's own resistance turns that current into a level.

## Attempts

| attempt | change | tt, 125 C, 1.08 V | run |
|---|---|---|---|
| 1 | bench: dark run subtracted, 2 and 8 nA | 37.01 mV/nA, from 36.78 | tz, schematic |

The fix for the second cause belongs to the op-amp: its output stage must not load PB with a drain that follows OUT.
