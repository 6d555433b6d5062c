# Regulated cascodes in the injection cell

## Failing case

The first injection cell put a self-cascode on MI and a single PMOS on MS, with S reset to 0.40 V. Its output-resistance bench (benches/blocks/inj_rout.sp as it was then, schematic view) was run again at ff_hot outside signoff with signoff's corner header.

| figure at ff_hot, 125 C | value |
|---|---|
| output resistance of the MI path | 6.11 MOhm |
| output resistance of the MS path | 53.5 MOhm |
| output resistance at S | 5.30 MOhm |
| leakage into S, pair disconnected | 7,286 pA |

The halo-implanted lv NMOS keeps an Early voltage of about 4 V even at L = 10 um, so the self-cascode stayed near 6 MOhm. The leakage came from the p+ drain of MS on S in an n-well held at VDD, which the kit's junction model makes leak about 0.1 nA per micrometre of gate width at 125 C whatever the drain area.

## Design

The sizes and ports below are those of today's cell. The results further down are those of the first regulated cell, with MIP on VDD and MSB on VDD. The booster supplies and the open-pair leakage of today's cell are in their own notes.

S now sits at VS = 0.60 V. MI and MS each drive S through a cascode whose gate is set by a one-transistor booster. The booster senses the inner node and holds it at a gate-source voltage of its own, so the cascode's gain is multiplied by the booster's. MIB, two devices in series, is fed from VDET through MIP. MSB senses MS's drain through the NMOS follower MSF and is loaded by MSN from NB. MS and its cascode MSC share one n-well tied to BOLS, so no well at VDD touches S. MC stays as the calibration sink from S to CAL.

| port | function |
|---|---|
| S | summing node |
| BOLA | active bolometer, 50 mV above ground |
| BOLS | blind bolometer, 50 mV below VDET, and the well of MS and MSC |
| VGI, VGS | injection and skimming gate bias from the camera |
| CAL | calibration sink, open in use |
| NB | gate of the reference's NMOS diode |
| VSS | ground |
| VDET | detector supply, which feeds both boosters |

| device | W / L (um) | reason |
|---|---|---|
| MI | 20 / 10, 2 fingers | 200 um2 for 1/f noise |
| MIC | 2 / 1 | narrow drain on S, L = 1 um for gain |
| MIB, MIB2 | 1 / 0.13 each, in series | set MI's drain level, and the high threshold at minimum length keeps their channels weak, so their gates draw little from the island |
| MIP | 10 / 8 | copies MID on VDET |
| MID | 10 / 8 | diode of the booster's mirror, matches MIP |
| MIN | 7 / 8 | 7/8 of a reference unit from NB |
| MS | 12.65 / 6.32, 2 fingers | 80 um2 for 1/f noise, W/L = 2 for its headroom at 125 C |
| MSC | 4 / 0.25 | narrow drain on S, low source-gate voltage despite its back bias |
| MSB | 0.4 / 3 | with MSF's shift, leaves room for MS at 125 C and for MSC at -40 C |
| MSF | 0.5 / 1 | follower from MS's drain, so that MSB's gate current stays off the island |
| MSFN | 3 / 8 | MSF's sink, about 0.07 uA from NB |
| MSN | 9 / 8 | about 0.2 uA from NB |
| MC | 1 / 1 | little capacitance and leakage on S |
| CWS | 30 fF | estimated wire load of S |

Two effects set the sizes beyond the plan. The p+ drain of MSC in the BOLS well behaves like a conductance of about 110 pS per micrometre of width at ff, 125 C, in parallel with the regulated path. An 80 um wide MSC held the MS path to 150 MOhm, so MSC is 4 um wide and short enough to keep its source-gate voltage low under its back bias. The lv devices also leak through their gates at ff, 125 C (about 6 pA/um2 for an NMOS at 0.3 V in inversion), so the only booster gates on the islands are MIB's pair, in weak inversion, and the follower MSF.

The kit's PSP model gives wide single-finger devices a markedly higher threshold than the same width split into fingers of up to 10 um. Keep fingers at or below 10 um when resizing.

The step responses of both paths to a 10 mV step of S settle within about 4 us without ringing at every corner and at 125 C, 1.08 V (scratch transient, schematic view).

## Results

The bench finds VGI and VGS for 50 mV on each bolometer stand-in by bisection, reads the output resistances from a 10 mV step of S in a DC sweep, sinks 1 nA at CAL, and then disconnects the pair. The second line of figures is taken at 125 C and 1.08 V at the corner's process. All figures are from `signoff sim signoff/throic.toml inj_rout` on the schematic view.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| MI path (MOhm) | 15,510 | 82,472 | 1,750 |
| MS path (MOhm) | 195,674 | 103,132 | 1,443 |
| at S (MOhm) | 13,912 | 43,292 | 780 |
| MI path at 125 C, 1.08 V (MOhm) | 1,663 | 987 | 1,670 |
| MS path at 125 C, 1.08 V (MOhm) | 814 | 743 | 637 |
| at S at 125 C, 1.08 V (MOhm) | 544 | 423 | 457 |
| MI's drain (V) | 0.360 | 0.430 | 0.317 |
| MS's drain (V) | 0.834 | 0.645 | 1.041 |
| MS's drain at 125 C, 1.08 V (V) | 0.771 | 0.734 | 0.807 |
| booster currents, MI and MS side (nA) | 192, 222 | 130, 128 | 319, 465 |
| supply current of both boosters (uA) | 0.414 | 0.258 | 0.784 |
| share of 1 nA at CAL reaching S | 0.9998 | 0.9998 | 0.9995 |
| leakage into S, pair disconnected (pA) | -1.83 | -0.79 | 4.34 |

Every path is above 250 MOhm at 125 C and 1.08 V at ss and ff. At ss_cold MS's drain sits only 45 mV above S, which leaves MSC at the edge of saturation at 0.13 uA, and the MS path still reads above 100 GOhm.

## Leakage

A plain operating point of the floating islands moved the leakage at ff_hot between 4 and 19 pA with the solver's tolerances. The bench therefore holds each island with a bench source swept across its range and places it where that source first carries no current, which is where the island floats. The figure is repeatable to about 1 pA.

The net 4.34 pA at ff_hot is the difference of two larger currents, read with device current probes in a scratch copy of the bench on the same netlist. With the pair disconnected both boosters rail. The skimming side puts 46.7 pA into S, mostly the gate currents of MSB (20.8 pA), of MSC with its gate pulled to VDD (16.2 pA) and of MS (9.7 pA). The injection side takes 40.5 pA out of S through MIC to feed MIB's gate (19.2 pA), MI's gate (9.6 pA) and MI's junctions (9.3 pA). MC takes 1.8 pA. The plan allocates about 9 pA to these parts, which the net figure meets but neither side does. The balance depends on the gate and junction models at one corner and will move with VGI, VGS and the reference current, so the column's leak bench must confirm it.
