# Capacitor bank failures

## Parking node fed from VRST

The first parking node was VRST through a diode-connected PMOS (0.15 / 1 um, well on the node) into a 0.5 pF MIM to VSS, with the unselected plates on that node. The transfer from VRST fell as intended, from 363 fF to 4.6 fF at 100 kHz at ff_hot, but two effects of the node itself were larger than the VRST noise it removed.

| figure at ff_hot | VRST direct | filtered node |
|---|---|---|
| VRST noise at code 0, 100 nV/rtHz (e- rms) | 321 | 8 |
| noise of the bank's own devices at code 0 (e- rms) | 57 | 214 |
| charge error on a 0.31 V ramp of P, code 0 (%) | 0 | +0.47 |
| charge error on a 0.31 V ramp of P, code 16 (%) | 0 | +0.22 |

Cause: at 125 C the off transmission gates of the unselected bits conduct from P onto the node with about a quarter of the pseudo-resistor's conductance, so the node follows the ramp of P and moves charge onto S. The pseudo-resistor's time constant at ff_hot is near the 50 us window, so the node's own kT/C reaches S instead of being held. A longer time constant needs a resistance that the switch leakage then moves by volts.

The figures come from hand-written decks run by ngspice at the corner headers that signoff writes, in build/cbank_study, which are not part of the project. Fix: the unselected plates park on VSS (cbank-design.md).

## Layout script

| failing case | cause | fix |
|---|---|---|
| units 2.045 um off their TopMetal1 straps (54 MIM.e and 54 TM1.b errors), and LVS found P shorted to every TRIM port and to VDD | `getcell` puts the cell's lower-left corner at the box, not its origin | `getcell CELL child 0 0 parent X Y` |
| every instance twice, 133 MIM.a and 174 TM1.a errors | Magic loaded the cbank.mag that the previous run had saved in build/layout and drew over it | the script deletes cbank.mag before it loads the cell |
| 495 M2.b and 40 V1.a errors around the switches | the MOS generator puts a Via1 and Metal2 on every terminal by default, and a 0.15 or 0.3 um device has its gate pad within 0.17 um of its drain pad | devices drawn with `viasrc 0 viadrn 0 viagate 0`, widths of 0.5 um, and the script's own Metal1 pads and vias |
