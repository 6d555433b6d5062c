# Reference

## Design

The reference is a beta multiplier in weak inversion. Mratio, eight units of Mnb_diode, works against an rppd resistor of about 470 kOhm, and the PMOS pair Mpb_diode and Mnb_mirror closes the loop. The unit current is I = n VT ln 8 / R, 156 nA at tt. It is proportional to absolute temperature, which keeps the transconductance of weak-inversion loads nearly constant. PB is the gate of Mpb_diode and NB the gate of Mnb_diode. Both diodes carry the unit current, and no separate output branch is drawn.

The start-up leg is Mdrop and Mpullup feeding net start, Mpulldown holding start at VSS once NB is up, and Minject from PB to NB with its gate on start. With the core off, NB is at VSS, start rises and Minject draws current through both diodes. Once the core runs, start sits within a few mV of VSS and Minject is reverse biased by NB. Holding start at VSS cuts the leg.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| VDD | inout | supply |
| VSS | inout | ground |
| PB | out | gate of the PMOS unit (W 8 um, L 8 um, source at VDD) |
| NB | out | gate of the NMOS unit (W 8 um, L 8 um, source at VSS) |

## Devices

| Device | Type | W / L (um) | Fingers | Reason |
| --- | --- | --- | --- | --- |
| Mpb_diode | lv PMOS | 8 / 8 | 1 | PMOS unit copied by the op-amp and the follower |
| Mnb_mirror | lv PMOS | 8 / 8 | 1 | matches Mpb_diode |
| Mnb_diode | lv NMOS | 8 / 8 | 1 | weak inversion at the unit current |
| Mratio | lv NMOS | 64 / 8 | 8 | eight units, ratio 8 |
| Rcore1 to Rcore6 | rppd | 0.5 / 150 | | 900 um in series, about 470 kOhm |
| Mdrop | lv PMOS | 1 / 60 | 1 | diode drop that starves the pull-up |
| Mpullup | lv PMOS | 1 / 60 | 1 | weak pull-up of start |
| Mpulldown | lv NMOS | 8 / 8 | 1 | copy of Mnb_diode, overrides the pull-up |
| Minject | lv NMOS | 1 / 60 | 1 | injection from PB to NB, small W/L for low leakage |

Every MOS has at least 60 um2 of gate area.

## Bench

benches/blocks/ref_startup.sp ramps VDD from 0 in 1 ms and reads the current of a PMOS unit copy from PB at 1.29 ms. A second instance on a steady supply has start held at VSS by a bench source on v(xcut.start) and a nodeset at the intended point. Its copy current is the reference for the ratio.

## Results

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| unit current after the ramp (nA) | 155.8 | 106.1 | 258.3 |
| ratio to the cut-leg current | 1.000 | 1.000 | 1.0005 |
| injection current at the end (A) | 1.4e-13 | 1.0e-17 | 3.3e-10 |
| pull-up current at the end (nA) | 17.9 | 0.6 | 68.0 |
| reference supply current (nA) | 329 | 213 | 583 |
| PB (V) | 0.832 | 0.645 | 1.041 |
| VDD less PB (V) | 0.368 | 0.435 | 0.279 |
| NB (V) | 0.152 | 0.223 | 0.070 |
| time to 90 % of the final current (ms) | 0.61 | 0.67 | 0.51 |

## Open points

The unit current spreads from 0.68 to 1.66 times its tt value over the corners, mostly from its proportionality to temperature. NB is only 70 mV at ff_hot, where the long NMOS has a threshold near zero, so a consumer of NB must not rely on saturation of its NMOS copy at low drain voltage.
