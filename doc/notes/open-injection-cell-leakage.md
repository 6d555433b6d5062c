# Leakage of the open injection cell at low supply

## Failing case

The leakage row is held at ff, 125 C and best-case passives at 1.08 V as well as 1.32 V. The leak bench (`signoff sim signoff/throic.toml leak --corner ff_hot`, extracted core, the injection cell from its schematic) read 28.11 pA at 1.08 V, of which 29.04 pA was drawn out of S and 0.94 pA went into X, against 8.07 pA at 1.32 V.

## Cause

With the pair disconnected, BOLA and BOLS float, and each side of the injection cell becomes an island that reaches S only through its cascode. A scratch copy of inj_rout's deck held S at 0.60 V, set VGI and VGS to inj_rout's null at each supply, and placed each island where a swept bench source on it carries no current (ff, 125 C, schematic). It split the current at S of the earlier cell as follows.

| current (pA) | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| out of S through MIC | 39.5 | 40.0 | 40.6 |
| MIB's gate, on MI's drain | 19.6 | 20.0 | 20.4 |
| MI's gate and junctions | 19.0 | 19.2 | 19.4 |
| into S from the skimming side | 10.6 | 27.9 | 45.7 |
| MSB's gate, on MS's drain | 7.5 | 13.1 | 20.8 |
| MSC's gate, railed to VDET | 9.4 | 12.5 | 16.2 |
| MS's gate, at VGS | -4.0 | 4.6 | 11.0 |
| net out of S | 28.9 | 12.1 | -5.1 |

The injection island sat at 0.39 V at every supply, and MIB, 0.15 / 4 um in strong inversion with its gate on that island, drew half of its current. The skimming island, BOLS with MS's drain, stays within 70 mV of S, because MSC's p+ drain on S lies in the BOLS well and its gate edge conducts about 110 pS per um of width at ff and 125 C whatever the drain's area. MSB's source is VDET, so its gate on that island tunnelled more as VDET rose, and so do MSC's gate, which the open booster drives to VDET, and MS's gate at VGS, which the null puts about 0.51 V below VDET. The two sides cancelled near 1.32 V only.

## Fix

Both boosters lose the gate that loaded an island, and keep MI's and MS's drains where the output resistance at S needs them.

| change | reason |
|---|---|
| MIB is two NMOS of 1 / 0.13 um in series, both gates on MI's drain | At minimum length the threshold is high, so the channel stays weak and the two gates draw 0.3 pA with the pair open. The pair holds MI's drain at 0.27 V at ff and 125 C and 0.49 V at ss and -40 C. |
| MSF, an NMOS follower of 0.5 / 1 um from MS's drain, with MSFN (3 / 8 um from NB) as its sink, drives MSB's gate | MSB's gate current lands on MSF's source. MSF's own gate passes 0.1 to 0.5 pA between VDET and MS's drain. |
| MSB is 0.4 / 3 um | With MSF's shift it leaves MS 263 to 285 mV at 125 C and MSC 284 to 289 mV at -40 C, against 223 and 45 mV before. |

With the pair open the same deck now finds the injection island at 0.32 V drawing 17.3 to 17.5 pA, most of it MI's own gate and junctions, and the skimming side returning 1.2, 14.2 and 24.7 pA at 1.08, 1.20 and 1.32 V. MSC's gate still rails to VDET and MS's gate still follows the null, so the net current still swings with VDET, from 16.0 pA out of S at 1.08 V to 7.2 pA into it at 1.32 V, now within the row at both ends.

## Changes tried and not kept

Leakage figures marked bench come from the leak bench at ff_hot, those marked deck from the scratch deck with the X side that the leak bench found added. Output resistances and inner levels come from inj_rout on the schematic.

| change | leakage at 1.08 / 1.32 V (pA) | what it broke |
|---|---|---|
| MIB 0.15 / 1 um and MSC 2 / 0.25 um | 14.26 / 13.45, bench | MI's drain fell to 0.19 V at ff, 125 C, 1.08 V, the MI path to 217 MOhm and S to 134 MOhm, and the tz bench read 38.83 mV/nA there, above 38.06 |
| MIB 0.15 / 0.5 um over an NMOS diode of 1 / 1 um, MSB 0.5 / 0.25 um | 14.7 / 13.9, deck | MI's drain reached 0.60 V and MSC kept 18 mV at ss_cold, and inj_rout stopped on an inner node out of range |
| MIB 0.15 / 1 um with four times the booster current | 19.4 / 7.2, deck | the injection island rose to 0.41 V and MI's own leakage grew |
| a single MIB of 0.15 / 0.13 um with MSF | 15.10 / 10.32, bench | MI's drain sat at 0.52 V at ss and -40 C, and 2 of 21 mismatch draws of the cell (mos_ss_mismatch, scratch deck) put it above inj_rout's limit of 0.55 V |
| a PMOS and an NMOS follower in front of MIB | about 15 to 17, deck | the booster loop oscillated at ff and -40 C with 0.5 V on MI's drain, and a 100 um2 gate capacitor on MIC's gate left it ringing |

A narrower MSC lowered the MS path at 125 C and 1.08 V (354 MOhm at 2 um), and a smaller MSB on VDET took MS's or MSC's room.

## Results

The leakage figures are from the leak bench on the extracted core with the cell's schematic. The path figures are from `signoff sim signoff/throic.toml inj_rout --schematic` at 125 C and 1.08 V on each corner's process. The transimpedance is the tz bench at the three corners over -40 and 125 C and 1.08 and 1.32 V. The leakage at 1.08 V before and at 1.20 V after come from `signoff sim` of the leak bench. The other leakage and transimpedance figures and the rows below them come from the clean-clone signoff runs at fe75991 (before) and 42f71bf (after).

| figure | before | after |
|---|---|---|
| leakage at ff_hot, 1.08 V (pA) | 28.11 | 15.26 |
| leakage at ff_hot, 1.20 V (pA) | | 1.28 |
| leakage at ff_hot, 1.32 V (pA) | 8.07 | 10.17 |
| MI path at ss and ff (MOhm) | 1,232 and 1,647 | 1,871 and 1,253 |
| MS path at ss and ff (MOhm) | 650 and 481 | 288 and 378 |
| at S at ss and ff (MOhm) | 424 and 369 | 249 and 288 |
| transimpedance, lowest (mV/nA) | 36.991 at ff_hot | 36.994 at ss_cold, 125 C, 1.32 V |
| offset sigma at tt, 30 samples (mV) | 0.50 | 0.85 |
| supply rejection, worst corner (nA/V) | 1.56 at tt | 1.15 at ss_cold |
| noise at 125 C (e- rms) | 18,629 to 19,446 | 18,517 to 19,339 |
| power at tt (uW) | 6.85 | 6.92 |

The offset row's sigma rose from 0.50 to 0.85 mV. The same bench with MIB back at 0.15 / 4 um and the new skimming booster reads 0.73 mV (`signoff sim signoff/throic.toml offset --corner tt --samples 30` with the netlist edited), so both changes add to it, and the row keeps 57 % of its 2 mV. The cause within the cell was not traced.

Twenty-one mismatch draws of the cell at ss (scratch deck on mos_ss_mismatch) put MI's drain at -40 C between 0.470 and 0.503 V. After a 10 mV step of S, MI's and MS's drains settle to within 5 uV in at most 0.21 us at the three corners at 125 and -40 C and 1.08 V (scratch transient).
