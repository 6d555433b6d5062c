# Op-amp

## Design

The op-amp is a two-stage Miller amplifier. A PMOS pair in four halves (A1 B1 B2 A2 for a later common-centroid layout) drives an NMOS mirror. An NMOS common-source stage with a PMOS current source follows. The Miller capacitor Ccomp sits in series with Mnull, an NMOS in triode whose gate is set by a replica stack (Mfeed into Mreplica_z over Mreplica_d). Mreplica_d is one finger of Mdriver at 1/14 of its current, so the gate of Mnull tracks the gate-source voltage of Mdriver and the nulling resistance tracks 1/gm of Mdriver. All currents are copies of the reference unit (one PMOS of W 8 um, L 8 um at PB). NB is a spare input and is not used in this cut.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| INP | in | non-inverting input, VREF |
| INN | in | inverting input, node X |
| OUT | out | output |
| PB | in | PMOS bias from the reference |
| NB | in | NMOS bias from the reference, unused |
| VDD | inout | supply |
| VSS | inout | ground |

## Devices

| Device | Type | W / L (um) | Fingers | Reason |
| --- | --- | --- | --- | --- |
| Minput_a1, a2, b1, b2 | lv PMOS | 10 / 3 | 1 | 30 um2 per half for 1/f noise and offset, bulk to the common source |
| Mtail | lv PMOS | 32 / 8 | 4 | four units, 620 nA at tt |
| Mmirror, Mload | lv NMOS | 8 / 8 | 1 | long load for gain and 1/f noise |
| Mdriver | lv NMOS | 8.4 / 2 | 14 | puts the first-stage output near 0.25 V at tt |
| Msource | lv PMOS | 112 / 8 | 14 | 14 units, 2.2 uA at tt |
| Mfeed | lv PMOS | 8 / 8 | 1 | one unit into the replica stack |
| Mreplica_z | lv NMOS | 1 / 2 | 1 | replica of Mnull at half its width |
| Mreplica_d | lv NMOS | 0.6 / 2 | 1 | one finger of Mdriver |
| Mnull | lv NMOS | 2 / 2 | 1 | about 130 kOhm at tt, chosen by a phase-margin sweep |
| Ccomp | cap_cmim | 25 / 25 | | 0.94 pF, unity-gain frequency near 1.5 MHz |
| Cwire_out | cparasitic | 20 fF | | wire estimate on OUT |
| Cwire_inn | cparasitic | 10 fF | | wire estimate on INN |

## Benches

benches/blocks/opamp_ac.sp biases the op-amp from the reference cell. It measures the open-loop gain at OUT 0.15, 0.35 and 0.55 V with the integrating network and a 1 pF hold capacitor behind 5 kOhm on OUT. It takes the loop gain by Tian's method at INN for the integrating loops (Cint 1.3 pF, feedback factor 0.57 and 0.78, hold capacitor tracking) and for the clamp loop through 10 kOhm and 50 kOhm. benches/blocks/opamp_tran.sp runs a 0.2 to 0.5 V follower step into 1 pF and the integrator with kit switches (clamp, reset, 8 nA for 50 us, hold tracking in the last 5 us).

## Results

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| A0 at OUT 0.15 V (dB) | 62.2 | 65.5 | 51.9 |
| A0 at OUT 0.35 V (dB) | 64.3 | 67.2 | 57.5 |
| A0 at OUT 0.55 V (dB) | 66.2 | 69.1 | 58.1 |
| unity-gain frequency (MHz) | 1.53 | 1.39 | 1.70 |
| phase margin, integrating, 0.57 (deg) | 90.4 | 94.1 | 85.1 |
| phase margin, integrating, 0.78 (deg) | 91.9 | 96.6 | 85.4 |
| phase margin, clamp 10 kOhm (deg) | 92.0 | 98.3 | 83.4 |
| phase margin, clamp 50 kOhm (deg) | 77.8 | 85.0 | 68.2 |
| slew rate, slower edge (V/us) | 0.49 | 0.31 | 0.76 |
| follower settling to 1 mV (us) | 0.85 | 1.22 | 0.44 |
| supply current (uA) | 2.95 | 2.01 | 4.89 |
| integrator slope error (%) | -0.17 | 0.03 | -0.40 |

## Open points

The open-loop gain misses 70 dB at every corner. The NMOS devices of the kit have an intrinsic gain of only 30 to 35 dB at these drain voltages, and Mload works at the gate voltage of Mdriver (0.19 to 0.34 V). At ff_hot Mdriver leaves saturation near OUT 0.15 V. A cascoded mirror does not fit under that gate voltage, so 70 dB needs a change of topology or of the output range.

The phase margins above 80 degrees come from a nulling zero below the crossover. A pole-zero doublet of this kind slows the final settling, and the integrator bench should be watched for it.
