# Sample-and-hold and follower

## Design

The cell tracks OUT onto the 1 pF hold capacitor CH while SH is high and drives AOUT with a PMOS source follower. The switch is an NMOS with a PMOS in parallel, and both have half-size dummies on the H side. The NMOS and the PMOS dummy are driven from SH, and the PMOS and the NMOS dummy from its local complement. CH has its Metal5 bottom plate on VSS.

The follower MF sits in its own n-well tied to its source AOUT, with its gate on H and its drain on VSS. It is wide and at L = 2 um, so it runs in weak inversion and keeps |VGS| below 0.40 V at ss_cold. MB mirrors the reference's diode-connected PMOS at PB, ten copies of its 8 um by 8 um unit (follower bias note).

| port | function |
|---|---|
| OUT | op-amp output |
| AOUT | follower output to the ADC (0.5 pF) |
| SH | track when high |
| PB | reference PMOS gate |
| VDD, VSS | supplies |

| device | W / L (um) | fingers | reason |
|---|---|---|---|
| MSHN | 0.5 / 0.5 | 1 | small gate area, see Design failures |
| MSHP | 1 / 0.5 | 1 | conducts near 0.55 V at tt and ff |
| MDN | 0.25 / 0.5 | 1 | half-size dummy |
| MDP | 0.5 / 0.5 | 1 | half-size dummy |
| CH | 25.765 um x 25.77 um | | 1 pF with perimeter |
| CWH | 10 fF | | wire load on H |
| MF | 200 / 2 | 20 | weak inversion, |VGS| below 0.40 V at ss_cold |
| MB | 80 / 8 | 10 | ten copies of the reference's unit |
| MNISH, MPISH | 0.5 / 0.2 and 1 / 0.2 | 1 | local complement of SH |

## Results

The figures below are from the first cell, whose bench biased PB from a kit PMOS of 4 um by 20 um with 200 nA that the column does not have. The figures of the present cell, biased from the ref cell, are in the follower bias note and in doc/blocks.md. That first bench drives SH and OUT through 1 kOhm and loads AOUT with a 0.5 pF cap_cmim. The transient holds 0.18 V, then tracks a 6 mV/us ramp to 0.49 V, and reads H 2 us after each falling edge of SH. A second copy with SH high is swept from 0.15 to 0.55 V for the transfer. Early voltages are ids over gds at 0.30 V.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower current (uA) | 1.476 | 1.476 | 1.467 |
| cell supply current (uA) | 1.471 | 1.464 | 1.475 |
| follower |VGS| at most (V) | 0.283 | 0.381 | 0.135 |
| MB headroom at OUT = 0.55 V (V) | 0.368 | 0.150 | 0.636 |
| gain from 0.18 to 0.49 V | 0.9991 | 0.9988 | 0.9982 |
| Early voltage of MF (V) | 57.8 | 48.7 | 31.0 |
| Early voltage of MB (V) | 98.9 | 49.4 | 129 |
| held error at 0.18 V (mV) | 0.06 | -0.01 | 1.42 |
| held error at 0.49 V (mV) | 0.06 | -0.04 | 0.30 |
| tracking lag on the ramp (mV) | 0.05 | 0.13 | 0.04 |
| droop after hold (mV/us) | 0.009 | 0.011 | 0.108 |

## Design failures

The first switch (NMOS 2 um by 2 um, PMOS 4 um by 2 um) held 11 mV high at 0.18 V at ff_hot and drifted up by 1.7 mV/us. The NMOS dummy is on throughout the hold, and its gate current of about 1 nA per um2 at 125 C charges H, helped by the PMOS drains' junction leakage. The devices were cut to 0.5 um by 0.5 um and 1 um by 0.5 um, which keeps tracking within 0.2 mV at ss_cold. The channel is shorter than the long channel that the column plan names for this switch.

The first follower (40 um by 4 um) had |VGS| of 0.449 V at ss_cold and left MB 0.09 V at OUT = 0.55 V. Widening it to 200 um at L = 2 um gave 0.381 V.
