# Calibration pad after power-up

## Failing case

On the start-up bench the first held lines after the 1 ms ramp differ from the same lines taken four lines later by about 5 mV at -40 C, where the row column_start allows 0.3 mV. The reference starts cleanly at every corner, and the whole difference is a dark current at S that decays over milliseconds.

| corner at -40 C | first dark line (V) | settled dark line (V) | start_mv (mV) |
|---|---|---|---|
| tt | 0.51991 | 0.51453 | 5.38 |
| ss_cold | 0.56009 | 0.55465 | 5.44 |
| ff_hot | 0.48115 | 0.47551 | 5.64 |

These are runs of the start bench without mismatch on the extracted core, `signoff sim signoff/throic.toml start --corner CORNER --samples 0 --at temp=-40`. At tt and 27 C the same run gave 10.7 mV.

## Cause

CAL is open in use, and the calibration device MC joins it to S with its gate on VGI. The pad's 2 pF starts at 0 V with the supply. As VGI comes up, MC conducts in weak inversion from S into the pad until the pad reaches the level at which MC is off. In a mismatch sample at tt and -40 C the pad stood at 87 mV at the end of the ramp and at 119 mV 340 us later, still rising, so MC drew 0.24 nA from S in the first dark line and 0.12 nA in the settled one. The frame and transimpedance benches do not show it because their operating point starts the pad at that level.

A trial copy of the bench in which CAL is driven from a source on the ramp at 0.2 V, in place of the pad's capacitor, takes the pad out and leaves the rest of the column as it is. It ran through signoff as a bench start_cal_held of a trial configuration that includes signoff/throic.toml, with `--corner CORNER --at temp=-40`.

| corner at -40 C | first dark line (V) | settled dark line (V) | start_mv (mV) |
|---|---|---|---|
| tt | 0.51006 | 0.51006 | 0.0005 |
| ss_cold | 0.55039 | 0.55040 | 0.0048 |
| ff_hot | 0.47078 | 0.47078 | 0.0019 |

## Fix

CAL is held at VS in use, through the calibration bus that carries the trim's sink, where it was open. MC then has no voltage from S to CAL and its gate below both, so it carries nothing into the pad at power-up or after. In the trim the sink drives CAL as before. A calibration enable on MC's gate would do the same inside the column, but the tile has no rail for it, and an open pin tied to the summing node through a device is what failed.

Every bench that runs the column in use ties CAL to the VS source through 10 kOhm (rcal_idle). The start bench with that tie gives start_mv 0.0118 mV at tt and -40 C (`signoff sim signoff/throic.toml start --corner tt --samples 0 --at temp=-40`, extracted core), with the reference at NB 196.58 mV after the ramp against its one operating point at 196.44 mV.
