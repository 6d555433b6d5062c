# Leakage of the open injection cell at low supply

## Failing case

The leakage row is held at ff, 125 C and best-case passives at 1.08 V as well as 1.32 V. The leak bench (`signoff sim signoff/throic.toml leak --corner ff_hot`, extracted core, the injection cell from its schematic) reads 28.11 pA at 1.08 V, of which 29.04 pA is drawn out of S and 0.94 pA goes into X, against 8.07 pA at 1.32 V. The row is not met and stands in signoff/pending.

## Cause

With the pair disconnected, BOLA and BOLS float, and each side of the injection cell becomes an island that reaches S only through its cascode. A scratch copy of inj_rout's deck held S at 0.60 V, set VGI and VGS to inj_rout's null at each supply, and placed each island where a swept bench source on it carries no current (ff, 125 C, schematic). It splits the current at S as follows.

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

The injection island sits at 0.39 V at every supply, so its draw does not change. The skimming island, BOLS with MS's drain, stays within 70 mV of S, because MSC's p+ drain on S lies in the BOLS well and its gate edge conducts about 110 pS per um of width at ff and 125 C whatever the drain's area. MSB's source is VDET, the open booster drives MSC's gate to VDET, and the null puts VGS about 0.51 V below VDET, so all three gates tunnel more into the island as VDET rises. The two sides cancel near 1.32 V only.

## Attempts

Leakage figures marked bench come from the leak bench at ff_hot, those marked deck from the scratch deck above with the X side that the leak bench found added. Output resistances and inner levels come from inj_rout on the schematic.

| change | leakage at 1.08 / 1.32 V (pA) | what it broke |
|---|---|---|
| MIB 0.15 / 1 um and MSC 2 / 0.25 um | 14.26 / 13.45, bench | MI's drain falls to 0.19 V at ff, 125 C, 1.08 V, the MI path to 217 MOhm and S to 134 MOhm (from 1,647 and 369), and the tz bench reads 38.83 mV/nA there, above 38.06 |
| MIB 0.15 / 0.5 um over an NMOS diode of 1 / 1 um, MSB 0.5 / 0.25 um | 14.7 / 13.9, deck | MI's drain reaches 0.60 V and MSC keeps 18 mV at ss_cold, and inj_rout stops on an inner node out of range |
| MIB 0.15 / 1 um with four times the booster current (MIP 40 / 8 um), MSC 2 / 0.25 um | 19.4 / 7.2, deck | the injection island rises to 0.41 V and MI's own leakage grows, and the MI path falls to 361 MOhm at ss, 125 C |

Nine further decks with MIB at 2 to 3 um long and MSC 2 to 3 um wide read at best 17.5 pA at 1.08 V. A narrower MSC lowers the MS path at 125 C and 1.08 V from 481 to 354 MOhm at 2 um. A smaller MSB with less current from MSN keeps MSC's room at ss_cold but leaves MS 188 mV at ff, 125 C, and the MS path 270 MOhm.

## What a fix needs

At 1.08 V the skimming side puts about 10 pA into S, so the injection island must draw not much more. MI's own gate and junctions already draw 15 to 19 pA at 0.31 to 0.39 V, set by the 200 um2 that the noise rows need. MIB needs about 0.6 um2 of gate to hold MI's drain near 0.32 V at ff and 125 C, where MI's room and the transimpedance depend on it. The skimming island's rise of 35 pA over the supply is set by MS's 80 um2 and by MSB and MSC, whose sizes hold MS's room at ff, 125 C and MSC's at ss, -40 C. The same deck with MIB's and MSB's gates driven from ideal unity-gain buffers of MI's and MS's drains, so that no booster gate draws from an island, reads 15.5 pA at 1.08 V and 8.9 pA at 1.32 V. With the buffered MIB four times wider, which pulls MIC's gate down to 0.05 V and holds the injection island at 0.33 V, it reads 13.0 and 11.5 pA. A fix therefore needs boosters that sense MI's and MS's drains through devices whose gates draw little from the islands, with their own level shifts, while keeping the output resistance at S, and even then it leaves only 4.5 to 7 pA of margin at 1.08 V unless MI's own leakage falls. Neither booster is in the cell.
