# Integration capacitor bank and clamp capacitor

## Design

The bank is a base capacitor CBASE of 1.092 pF and five binary trim capacitors CT0 to CT4 of 13, 26, 52, 104 and 208 fF. Every top plate is on S. The bottom plate of each trim capacitor goes to P through a transmission gate when its TRIM bit is 1 and to VRST through an NMOS when it is 0. A local inverter per bit makes the complement. The bits are static, so the switches are sized only to conduct across the swing of P (0.15 to 0.55 V) at ss_cold.

Each capacitor is close to square and sized with the kit's 1.5 fF/um2 area term and 40 aF/um perimeter term. The cap_cmim PLUS pin is the top plate and MINUS the Metal5 bottom plate, which carries the substrate parasitic. MINUS is on P or VRST throughout, so the parasitic loads the op-amp output and never the summing node.

| port | function |
|---|---|
| S | summing node, top plates |
| P | integrating plate, joined to OUT while integrating |
| VRST | parking level for unselected trim capacitors |
| TRIM4 to TRIM0 | static trim code, 0 or VDD |
| VDD, VSS | supplies |

| device | size | reason |
|---|---|---|
| CBASE | 26.93 um x 26.925 um | 1.092 pF with perimeter |
| CT0 | 2.89 um x 2.89 um | 13 fF with perimeter |
| CT1 | 4.11 um x 4.11 um | 26 fF |
| CT2 | 5.835 um x 5.835 um | 52 fF |
| CT3 | 8.275 um x 8.27 um | 104 fF |
| CT4 | 11.72 um x 11.725 um | 208 fF |
| MNP0 to MNP4 | 1 / 0.5 um NMOS | plate to P |
| MPP0 to MPP4 | 2 / 0.5 um PMOS | plate to P near 0.55 V |
| MNR0 to MNR4 | 1 / 0.5 um NMOS | plate to VRST at 0.18 V |
| MNIT, MPIT | 0.5 / 0.2 um and 1 / 0.2 um | local inverters |

The clamp capacitor CC (cell cclamp, ports S and X) is one cap_cmim of 29.385 um x 29.385 um for 1.3 pF. Its top plate is on X and its Metal5 bottom plate on S. X is the op-amp input, where added capacitance lowers the feedback factor about twice as much as the same capacitance on S and where substrate noise would enter at full noise gain. S already carries the injection devices, the bank's top plates and its wire load.

## Results

The testbench cbank_codes.sp drives S with 1 V of AC at 100 kHz and takes the capacitance from the current into P for every code.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0 (fF) | 1091.9 | 1200.4 | 983.6 |
| code 16 (fF) | 1299.9 | 1429.0 | 1171.0 |
| code 31 (fF) | 1494.9 | 1643.1 | 1346.9 |
| code 0 against code 16 (%) | -16.00 | -15.99 | -16.01 |
| code 31 against code 16 (%) | +15.00 | +14.98 | +15.02 |
| S to VRST at code 0 (fF) | 403.0 | 442.6 | 363.3 |

The capacitance moves by about 10 % between the cap corners as the kit specifies. One code step is 12.98 to 13.03 fF at tt, because the perimeter term was included in every size. The testbench does not include the Metal5 substrate parasitic, which the kit leaves to extraction.
