# Op-amp

## Design

The op-amp is a two-stage Miller amplifier with a folded-cascode first stage. A PMOS pair in four halves (Minput_a1, a2 on INP, Minput_b1, b2 on INN) folds into two NMOS sinks (Mfold_a, Mfold_b). NMOS cascodes (Mcascode_a, Mcascode_b) carry the signal current up to a PMOS mirror (Mmirror, Mload), whose output node, first, sits one PMOS gate-source voltage below VDD. A PMOS common-source stage (Mdriver) with an NMOS sink (Msink) drives OUT. The Miller capacitor Ccomp is in series with Mnull, a PMOS in triode whose gate comes from a replica stack (Mreplica_d at the driver's current density over Mreplica_z, fed by Mfeed), so that its resistance follows 1/gm of Mdriver. Mbias_feed and the narrow diode Mbias set the cascode gates.

The kit's NMOS devices have an intrinsic gain of only 20 to 90 in weak inversion, against 300 to 1,500 for PMOS devices of the same size (device decks at 0.3 uA, drain voltages 0.15 to 0.55 V, tt and ff_hot). In the first cut the NMOS mirror load and the NMOS driver each held more than 95 % of the conductance at their node, and the first-stage output sat at the driver's gate voltage (0.10 V at ff_hot), which leaves no room for an NMOS cascode. The folded cascode moves the first-stage output near VDD, where the PMOS mirror has 0.29 to 0.44 V across it, and cascodes the NMOS sinks. At OUT 0.15 V the output NMOS is at its saturation voltage at 125 C, so the margin for R-10 is carried by the first stage (see Results).

NB biases the two folded-cascode sinks, the output sink and the replica feed, each a copy of the reference's NMOS unit (W 8 um, L 8 um). PB biases the tail and the cascode bias feed.

This departs from the plan's block table (Architecture, Blocks), which names an NMOS mirror and an NMOS second stage. The PMOS input pair, the two-stage Miller form and the triode-MOS nulling resistor that tracks 1/gm of the second stage are kept.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| INP | in | non-inverting input, VREF |
| INN | in | inverting input, node X |
| OUT | out | output |
| PB | in | PMOS bias from the reference, tail and cascode bias feed |
| NB | in | NMOS bias from the reference, folded-cascode sinks, output sink and replica feed |
| VDD | inout | supply |
| VSS | inout | ground |

## Devices

Currents are in reference units (156 nA at tt).

| Device | Type | W / L (um) | Fingers | Reason |
| --- | --- | --- | --- | --- |
| Mtail | lv PMOS | 32 / 8 | 4 | four PB units, 0.62 uA at tt |
| Minput_a1, a2, b1, b2 | lv PMOS | 20 / 1.5 | 2 | 30 um2 a half for 1/f noise and offset, short for little gate current into X (Input pair gate current note), bulk on the tail |
| Mdummy_left, right | lv PMOS | 20 / 1.5 | 2 | row ends of the pair, every terminal on the tail |
| Mfold_a, Mfold_b | lv NMOS | 24 / 8 | 3 | three NB units, half the tail plus the cascode current |
| Mcascode_a, b | lv NMOS | 8 / 2 | 1 | one unit in weak inversion |
| Mbias_feed | lv PMOS | 8 / 8 | 1 | one PB unit |
| Mbias | lv NMOS | 0.5 / 8 | 1 | narrow diode, holds the fold nodes at 0.13 to 0.22 V |
| Mmirror, Mload | lv PMOS | 32 / 4 | 4 | one unit each, wide and long for gain at 0.29 V across them at ff_hot |
| Mdriver | lv PMOS | 10 / 1 | 5 | ten units at the mirror's gate voltage, short for little capacitance on first |
| Msink | lv NMOS | 80 / 8 | 10 | ten NB units, 1.56 uA at tt |
| Mreplica_d | lv PMOS | 1 / 1 | 1 | one unit at Mdriver's current density |
| Mreplica_z | lv PMOS | 2 / 2 | 1 | replica of Mnull |
| Mnull | lv PMOS | 3.5 / 2 | 1 | about 4.3 / gm of Mdriver, zero near the crossover |
| Mfeed | lv NMOS | 8 / 8 | 1 | one NB unit into the replica stack |
| Ccomp | cap_cmim | 26 / 26 | | 1.02 pF, open-loop unity gain 1.2 to 1.8 MHz over corners and crossings |

## Layout

layout/opamp.tcl draws every device with the kit's generator and a guard ring. The input pair is one row, dummy A1 B1 B2 A2 dummy, in one n-well at the tail. Mmirror and Mload sit side by side in the same orientation, as do the two fold sinks and the two cascodes. Each terminal leaves its device on Metal3, Metal4 stubs take it to a Metal3 bus beside its row, and every bus ends on its net's Metal4 track at the right of the block, where the ports are labelled. Ccomp stands right of the tracks with its bottom plate on OUT and its top plate on comp. The block is 14,228 um2 (opamp.area_um2 of `signoff run signoff/opamp.toml`, SIGNOFF PASS, in the clean-clone run at fe75991).

## Benches

benches/blocks/opamp_ac.sp biases the op-amp from the reference cell. It measures the open-loop gain at OUT 0.15, 0.35 and 0.55 V with the integrating network and a 1 pF hold capacitor behind 5 kOhm on OUT, and prints gm and gds of every device at OUT 0.15 and 0.55 V and the margin of Msink over its saturation voltage at OUT 0.15 V. It takes the loop gain by Tian's method for two integrating loops and two clamp loops. benches/blocks/opamp_tran.sp runs a 0.2 to 0.5 V follower step into 1 pF, with the follower on a reference of its own as in a column, and the integrator with kit switches.

## Results

Block figures are from `make blocks` (opamp_ac and opamp_tran at each corner, schematic, doc/blocks.md). Column figures are from the loop bench in the clean-clone signoff run at fe75991 (op-amp, bank, clamp capacitor and switches extracted).

| Figure | tt | ss_cold | ff_hot | Run, view |
| --- | --- | --- | --- | --- |
| A0 at OUT 0.15 V (dB) | 90.2 | 94.9 | 75.8 | opamp_ac, schematic |
| A0 at OUT 0.35 V (dB) | 91.6 | 96.0 | 81.3 | opamp_ac, schematic |
| A0 at OUT 0.55 V (dB) | 93.0 | 97.1 | 83.0 | opamp_ac, schematic |
| Msink margin over its saturation voltage at OUT 0.15 V (mV) | 38 | 63 | -1.4 | opamp_ac, schematic |
| open-loop unity-gain frequency (MHz) | 1.28 | 1.39 | 1.60 | opamp_ac, schematic |
| slew rate, slower edge (V/us) | 0.40 | 0.25 | 0.81 | opamp_tran, schematic |
| follower settling to 1 mV (us) | 0.89 | 1.43 | 0.49 | opamp_tran, schematic |
| supply current (uA) | 2.89 | 1.85 | 5.94 | opamp_tran, schematic |
| integrator slope error (%) | -0.09 | 0.02 | -0.02 | opamp_tran, schematic |
| integrating loop unity-gain frequency, code 0 (MHz) | 0.76 | 0.72 | 0.98 | loop, extracted |
| phase margin, integrating (deg) | 80.8 | 89.1 | 75.9 | loop, extracted |
| phase margin, clamped (deg) | 65.4 | 73.7 | 61.2 | loop, extracted |

The open-loop unity-gain frequency stays within 1.20 to 1.84 MHz at the crossings (doc/crossings.md).

## Open points

At ff_hot and OUT 0.15 V the second stage gives only 25 dB because Msink sits at its saturation voltage, which the kit's NMOS model puts at 0.145 to 0.151 V at 125 C for every width and length tried. The first stage gives 50 dB there. A finite gain of 75.8 dB leaves a charge error of 1 / (A0 times the feedback factor), below 0.04 %, against the 0.2 % that the transimpedance budget leaves for other terms (Architecture, Budgets).

The op-amp's share of the readout noise grew by about 3,500 e- in quadrature over the first cut, more than the op-amp's 2,200 e- line (Architecture, Budgets). The fold sinks and the PMOS mirror add their noise to the pair's.
