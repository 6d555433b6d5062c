# Integration capacitor bank

## Design

The bank is a base capacitor CBASE of 1.092 pF between S and P and a trim array of 31 identical unit capacitors of 12.99 fF. Bit k is 2^k units in parallel, so code 16 gives 1.300 pF and one step is 1.0 % of code 16. Every top plate is on S. The Metal5 bottom plates of a bit share one plate net, which a transmission gate joins to P when the TRIM bit is 1 and an NMOS parks on VSS when it is 0. A local inverter per bit makes the complement. The bits are static.

The unit is 2.89 um square, sized with the kit's 1.5 fF/um2 area term and 40 aF/um perimeter term, so that the perimeter is part of every step. Units of one size make the steps match to the edge and the etch, which separate squares of 13 to 208 fF do not.

The unselected plates park on VSS. The column's ground is the reference of S, X and OUT, so no pin noise reaches S through the parked capacitors, the plates sit at their level at all times, and whatever the off switches leak from P goes to ground and not onto S. VRST then carries only the 23 dummy units, whose Metal5 bottom plates are on VRST and whose top plates are on VSS: they give the edge units the same neighbours as the inner ones and add about 0.3 pF of local decoupling to VRST. A parking node fed from VRST through a high-resistance device was simulated first and is recorded in cbank-failures.md.

| port | function |
|---|---|
| S | summing node, top plates of the base and the units |
| P | integrating plate, joined to OUT while integrating |
| VRST | bottom plates of the dummy units |
| TRIM4 to TRIM0 | static trim code, 0 or VDD |
| VDD, VSS | supplies, VSS also the parking level |

| device | size | reason |
|---|---|---|
| CBASE | 26.93 x 26.925 um | 1.092 pF with perimeter, Metal5 bottom plate on P and off S |
| CT0_0 to CT4_15 | 31 units of 2.89 x 2.89 um | 12.99 fF with perimeter, 1 % of code 16 |
| CDUMMY0 to CDUMMY22 | 2.89 x 2.89 um | edge surroundings of the array, top on VSS, bottom on VRST |
| MNP0 to MNP4 | 0.5 / 0.13 um NMOS | static switch to P, narrowest with gate and drain contacts side by side |
| MPP0 to MPP4 | 0.5 / 0.5 um PMOS | conducts near 0.55 V at ss_cold, where the NMOS does not |
| MNR0 to MNR4 | 0.5 / 0.13 um NMOS | parks the plate on VSS, carries no current |
| MNIT, MPIT | 0.5 / 0.13 um | inverter of a static bit, minimum length |

## Layout

layout/cbank.tcl draws the units in eight columns of four rows, with the base capacitor to their right at 0.8 um from the last column. Dummy units close the left, top and bottom sides, so each unit has a MIM neighbour at the same spacing on every side. The rows read, from the bottom:

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| row 3 | 4 | 3 | 4 | 0 | 1 | 4 | 3 | 4 |
| row 2 | 4 | 3 | 4 | 2 | 2 | 4 | 3 | 4 |
| row 1 | 4 | 3 | 4 | 2 | 2 | 4 | 3 | 4 |
| row 0 | dummy | 3 | 4 | 1 | 4 | 4 | 3 | 4 |

Bits 1 to 3 are centred on the array. Bit 4 is off by a quarter of a column, where the spare position of the 32-place array sits, and bit 0 is a single unit. TopMetal1 straps join each row's top plates into the base's top plate. Units of one bit that are stacked in a column share their Metal5, and each group drops through a Via4 to a Metal4 track and a Metal3 bus under the array. The switches and inverters stand in five slices below the buses, with their bodies on a substrate tap under VSS and an n-well tap under VDD. The cell is 2,842 um2 in signoff's figure.

## Results

Figures come from `signoff sim` on the bench benches/blocks/cbank_codes.sp, which drives S with 1 V of AC at 100 kHz and takes the capacitance from the current into P for every code. The schematic view runs on signoff/throic.toml (`--out build/cbank_codes_CORNER`), the extracted view on signoff/cbank.toml (`--out build/cbank_extracted_codes_CORNER`).

| figure | tt | ss_cold | ff_hot | tt, extracted | ss_cold, extracted | ff_hot, extracted |
|---|---|---|---|---|---|---|
| code 0 (fF) | 1091.9 | 1200.4 | 983.6 | 1094.5 | 1203.0 | 986.1 |
| code 16 (fF) | 1299.8 | 1428.3 | 1171.4 | 1308.9 | 1437.4 | 1180.5 |
| code 31 (fF) | 1494.7 | 1641.9 | 1347.6 | 1509.9 | 1657.2 | 1362.8 |
| code 0 against code 16 (%) | -15.99 | -15.95 | -16.04 | -16.38 | -16.31 | -16.47 |
| code 31 against code 16 (%) | +14.99 | +14.96 | +15.03 | +15.36 | +15.29 | +15.44 |
| smallest step (% of code 16) | 0.999 | 0.997 | 1.002 | 1.020 | 1.016 | 1.026 |
| largest step (% of code 16) | 1.000 | 0.997 | 1.003 | 1.038 | 1.032 | 1.045 |

Every step is positive at every corner in both views. The extracted bank is 0.7 % larger at code 16, because the TopMetal1 straps cross the Metal5 margins of the units and add about 0.4 fF from S to each unit's plate. Every bit grows by about 3.2 %, so the steps stay within 3 % of one another, and the trim covers the difference.

The same bench holds S, drives VRST with 1 V of AC and integrates the charge that reaches S over the 50 us window, weighted by 4 sin^2(pi f T), for 100 nV/rtHz of white VRST noise (100 uV rms in a 1 MHz band, about four times the thermal noise of the 30 kOhm that drives the pin at 125 C). The figures before the change come from the same deck run by ngspice on the previous schematic, netlisted into build/cbank_before, at the corner headers that signoff wrote.

| figure | before, tt | after, tt, schematic | after, tt, extracted |
|---|---|---|---|
| VRST to S at code 0 (fF) | 403.0 | 0 | 0.84 |
| VRST to S at code 16 (fF) | 195.0 | 0 | 0.84 |
| VRST noise at code 0 (e- rms) | 356 | 0 | 0.7 |
| VRST noise at code 16 (e- rms) | 172 | 0 | 0.7 |

Before the change the VRST line scaled with the corner capacitance, 391 e- at ss_cold and 321 e- at ff_hot at code 0. After it, the budget line for VRST through the parked trim capacitors is below 1 e- on the extracted bank, and what remains of the line is the bias pins.

The column's frame bench (benches/frame.sp, signal_v at code 16) gives:

| view | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| schematic, signoff/throic.toml | 0.3063 | 0.2785 | 0.3373 |
| extracted bank, signoff/cbank.toml | 0.3042 | 0.2768 | 0.3347 |

All six meet function_corners (0.252 to 0.348 V), and tt meets function_typical (0.285 to 0.315 V) in both views. The runs are `signoff sim CONFIG frame --corner CORNER` with `--out build/cbank_frame_CORNER` for the schematic and `--out build/cbank_extracted_frame_CORNER` for the extracted bank.

`signoff run signoff/cbank.toml --only drc,lvs,pex -v` passes: no DRC violation, 80 devices and 10 ports match, and the extraction holds 137.8 fF of wiring.

## Clamp capacitor

The clamp capacitor CC (cell cclamp, ports S and X) is one cap_cmim of 29.385 um x 29.385 um for 1.3 pF. Its top plate is on X and its Metal5 bottom plate on S. X is the op-amp input, where added capacitance lowers the feedback factor about twice as much as the same capacitance on S and where substrate noise would enter at full noise gain. S already carries the injection devices, the bank's top plates and its wire load.
