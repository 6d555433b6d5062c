# Switches layout script

Each failing case below is from `signoff run signoff/switches.toml --only drc,lvs,pex -v` on the GDS that `make layout` writes from layout/switches.tcl.

| failing case | cause | fix |
|---|---|---|
| 11 pSD.i and 15 pSD.j errors at every device | devices drawn with a gate contact at one end only (`topc 1 botc 0` for NMOS, `topc 0 botc 1` for PMOS), which brings the guard ring's implant too close to the open end of the poly | contacts at both ends, and only the one that faces the channel carries a via |
| 27 CntB.a1, 18 CntB.b, 9 CntB.b2 and 56 CntB.h1 errors along shared ring sides | rings of devices of different heights abutted, so their contact rows overlapped off pitch and merged into bars | rings 0.6 um apart, joined by the Metal1 rails |
| 36 M2.b and 21 M2.d errors | the generator puts a Via1 and a Metal2 landing on every terminal, and a 0.2 um or 0.25 um device has its gate landing within 0.14 um of its drain landing | `viasrc 0 viadrn 0 viagate 0`, and the script's own contacts with their Metal2 stretched away from the gate where no wire leaves them |
| 47 M1.d errors | without vias the gate contacts are 0.26 um by 0.16 um of Metal1 | gate contacts widened to 0.58 um |
| no Metal1 landing of 0.09 um2 fits on the 0.3 um drain of a 0.3 / 4 pull-down between its gate contact and its ring | the stripe is 0.16 um tall | MNICLAMPB at 0.5 / 4 (charge note) |
| the second run stopped on "Cell ... couldn't be read" and wrote an empty GDS | the first run's `save` left switches.mag in build/layout, naming generated cells that were never saved | the script writes only the GDS |

`getcell` places a generated device by the lower-left corner of its abutment box, which runs along the centre lines of its guard ring (half of L plus 0.7 um beside the gate centre, half of W plus 0.59 um above and below it with gate contacts at both ends). The script places each device from those sizes.

## Emptying switch and its logic

The NOR that makes PRST and the NAND and inverter that make EMPTY sit in the driver row, and the transmission gate MEMPTYN and MEMPTYP sits beside MPRST with its PMOS above, as MINT's does. Two gate tracks were added, so the channel grew from 5.2 to 6.2 um, and VS runs from MEMPTY to MRST's source on a lower track of its own. The block is 51.1 by 23.1 um (1,179 um2, signoff figure switches.area_um2) against 39.2 by 21.6 um before.

| failing case | cause | fix |
|---|---|---|
| LVS found PRST's output joined to the NOR's series node, and EMPTY's to the NAND's | the gate pairs were drawn with flip 0, which puts the drain on the left, so each series source landed on its neighbour's output wire | the pairs and the inverter drawn with flip 1, drain to the right, which passes DRC and LVS |
