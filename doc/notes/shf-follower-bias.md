# Follower bias from the reference

## Failing case

With PB from the column's own reference, the PMOS follower in shf ran far below the 1.5 uA that Throic column architecture gives it (section Budgets). The shf_track bench, schematic view, gives the columns marked before in the table below. At ss_cold, an OUT step from 0.18 V to 0.49 V that reached H just before the hold was still far from settled at AOUT 1 us after the hold, where the ADC takes its first sample (late step in the table).

## Cause

MB (30 um / 20 um) was sized as 7.5 times a 4 um / 20 um bench diode carrying 200 nA. The column has no such diode. PB is the gate of the reference's Mpb_diode, 8 um / 8 um at 154 nA at tt on this bench, and MB at a different length copied it with a ratio of about 1.5 instead of 7.5.

## Fix

MB is now ten copies of the reference's unit, 80 um / 8 um in ten fingers of 8 um at the diode's length, so that the ratio is set by the width alone and the pair matches. Ten units give 1.55 uA at tt. The schematic was redrawn with wires, a label on each group and a reason beside each size.

## Results

shf_track runs the cell with PB from an instance of ref and a 0.5 pF cap_cmim on AOUT, schematic view. The transfer comes from a second copy with SH high, swept from 0.1 to 0.65 V. The column step has OUT rise from 0.18 V to 0.49 V 0.1 us into a 5 us track, as when a full-scale line follows a dark one. The late step rises 0.2 us before the hold, so that the follower slews after it. A settling error is AOUT less the static transfer at the voltage then on H, so that it holds only what is still moving. The held error of the late step is H 1 us after the hold less 0.49 V.

| figure | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| follower current at OUT 0.335 V (uA) | 0.239 | 1.551 | 0.163 | 1.053 | 0.402 | 2.581 |
| gain, OUT 0.18 to 0.49 V | 0.9994 | 0.9988 | 0.9993 | 0.9986 | 0.9963 | 0.9980 |
| follower VSG at OUT 0.49 V (V) | 0.224 | 0.284 | 0.327 | 0.372 | 0.076 | 0.160 |
| AOUT at OUT 0.49 V (V) | 0.714 | 0.774 | 0.817 | 0.862 | 0.566 | 0.650 |
| VDD less AOUT at OUT 0.49 V (V) | 0.486 | 0.426 | 0.263 | 0.218 | 0.754 | 0.670 |
| VDD less AOUT at OUT 0.55 V (V) | 0.426 | 0.366 | 0.203 | 0.158 | 0.694 | 0.611 |
| column step, settling error 1 us after the hold (mV) | -0.034 | -0.084 | -0.047 | -0.106 | -0.018 | -0.038 |
| column step, settling error 3 us after the hold (mV) | -0.011 | -0.033 | -0.018 | -0.043 | -0.008 | -0.014 |
| late step, settling error 1 us after the hold (mV) | -8.54 | -0.766 | -29.9 | -0.947 | -2.04 | -0.598 |
| late step, settling error 3 us after the hold (mV) | -0.184 | -0.295 | -0.302 | -0.380 | -0.106 | -0.186 |
| late step, held error (mV) | 67.4 | 4.73 | 57.5 | 23.4 | 62.7 | 1.35 |

1 us after the hold, the column step is within 0.1 % of full scale (0.3 mV) at every corner. The larger current costs MB 45 mV of headroom at ss_cold, and the limits of Throic column architecture still hold there (section Signal levels, H plus the follower's VSG at most 0.90 V, and at least 0.15 V across the current source at 1.08 V).

The reference current into the follower has a 0.5 mV share of the offset budget. From the kit's mismatch parameters for the lv PMOS (2.2 mV um for the threshold and 0.33 % um for the mobility factor), MB's 640 um2 against the diode's 64 um2 give a current sigma of 0.61 % at tt. With gm/ID of 21.1 /V for MB and 30.1 /V for MF from the bench, that moves AOUT by 0.20 mV sigma (computed), about the same at ss_cold and ff_hot. The spread of the reference's own unit current between columns comes on top of it and is not part of this figure. The whole column's offset bench, 30 samples at tt on the schematic with the new MB, read a sigma of 0.27 mV at AOUT against the specification's 2 mV.

## Open points

The late step did not settle to 0.3 mV 1 us after the hold at any corner (table above). The AOUT step couples through MB's gate-drain capacitance onto PB. In the waveforms of a scratch copy of the bench at ss_cold (not kept), PB rose by 2.2 mV and recovered with a time constant of about 2.2 us through the reference diode's transconductance. A second scratch copy with a 9.6 pF cap_cmim from PB to VDD cut the error at 1 us to -0.27 mV at ss_cold and raised the column step's to -0.17 mV. In the column, PB also carries the op-amp's gates, which lowers the step on PB and slows its recovery.

H is not a stiff node once SH falls. MF's gate sits over a well tied to AOUT, so its gate capacitance couples AOUT back onto H, and in the same scratch waveforms H followed about half of what AOUT still had to move after the late hold. A hold that lands while AOUT is still slewing therefore moves the held value. The sequencer tracks for 5 us, so the follower has settled when SH falls, but a phase change that stepped OUT shortly before the hold would move the held value.

Three things outside this cell follow MB. The offset bench prints the current of its own copy of MB, still drawn at 30 um / 20 um, and the shf cell's design note still describes the old MB. The column's supply current rises by 1.31 uA at tt.

## Local bias

MB's gate-drain capacitance moved PB by about 2 mV at each AOUT step, and PB also sets the injection cell's boosters. In the tz bench at tt, 125 C and 1.08 V, with the waveforms written out, the injection cell's net current at S moved by about 400 pA while the follower tracked the 8 nA line, against the dark run of the same lines. That current reaches Cint and depends on the signal. MB now takes its gate from a local copy of the reference unit: MBU (gate on PB) feeds the diode MBN, MBM mirrors it into the diode MBD, and MB copies MBD. PB carries only MBU's gate. Each copy runs at a larger drain voltage than its diode, which gains about 20 % a mirror in weak inversion, so MB has seven fingers instead of ten.

| figure (shf_track, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| cell supply current with the local bias (uA) | 1.85 | 1.17 | 3.68 |
| column step, settling error 1 us after the hold (mV) | -0.001 | -0.001 | -0.003 |
| late step, settling error 1 us after the hold (mV) | -0.33 | -0.49 | -0.18 |
| VDD less AOUT at OUT 0.55 V (V) | 0.368 | 0.161 | 0.604 |
