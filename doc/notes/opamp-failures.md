# Op-amp design failures

## Wide single-finger devices

A 112 um PMOS drawn as one finger carried 27 nA where its eight-micron unit predicted 2.1 uA. The kit model does not scale a single finger that wide. Every device now uses fingers of at most 10 um, and the current sources use the 8 um finger of the reference unit.

## Floating capacitor nodes in the benches

With the summing node and the hold capacitor left without a dc path, the operating point failed and the transient fell back to a state with the reference off at tt. Bench-only 1 TOhm resistors now give those nodes a dc level.

## Open-loop gain

The first sizing reached 63 dB at tt and 51 dB at ff_hot near OUT 0.15 V. Sweeps of the load length, the driver length and its width moved the figure by about 3 dB. The limit was the NMOS output conductance, broken down in the next section.

## Conductances that held the gain

An operating-point run of the first cut under the signoff corner headers gave these conductances at OUT 0.15 V (0.55 V in brackets). The NMOS mirror output Mload held 96 % of the first-stage output conductance at every corner, 171 nS against 7 nS for the pair at tt and 332 nS against 12 nS at ff_hot. Mdriver held 98 % of the output conductance, 1.68 uS (1.04 uS) at tt and 3.64 uS (1.31 uS) at ff_hot, where its drain sat at 0.155 V against a saturation voltage of 0.167 V. The first stage gave 33 dB at tt and 29 dB at ff_hot, and the second 29 dB and 23 dB. The NMOS intrinsic gain of the kit is 20 to 90 in weak inversion at these drain voltages, so neither length nor width could lift either stage by the 18 dB that was missing.

## Folded-cascode first stage

The PMOS pair was folded into NMOS sinks with NMOS cascodes and a PMOS mirror, and the second stage became a PMOS driver with an NMOS sink. The first trial, with an 8 um / 2 um driver and a 0.6 pF Miller capacitor, gave 87.7, 92.6 and 73.8 dB at OUT 0.15 V (opamp_ac at tt, ss_cold and ff_hot, schematic), but the clamp loop of the block bench had 43 deg at ss_cold. The driver's 40 um2 of gate on first set a pole with the nulling resistance near the crossover. A 10 um / 1 um driver and a 32 um / 4 um mirror brought the margins of the column loop bench to 82, 81 and 74 deg integrating and 64, 70 and 57 deg clamped (schematic). A 22 um Miller capacitor then lifted the clamped margin at ff_hot to 65 deg with the unity-gain frequency at code 0 still above 1.08 MHz at tt.

## Nulling resistance

Scans of Mnull's width from 2 to 5 um with Ccomp of 20 to 24 um (opamp_ac, schematic) showed that a smaller nulling resistance lowers the margins at tt and ff_hot (from 59 to 39 deg at ff_hot, 20 um capacitor), while a larger one makes the clamp loop at ss_cold fall off a cliff (38 deg with a 1.5 um Mnull), because the loop gain then stays above one through the resistance up to the nondominant poles. Mnull stays at 2 um / 2 um, about 8 / gm of Mdriver at tt.

## Replica density

With the driver redrawn as five 2 um fingers, a replica of one finger (2 um / 1 um at one unit) ran at half the driver's current density. Mnull's gate moved, and the clamp loop at ss_cold fell to 7 deg (opamp_ac, schematic). Mreplica_d is now 1 um / 1 um, the driver's density at one unit.

## Dummies tied to VDD

With the pair's dummies gated by VDD, their gate capacitance on the tail cut the clamp margin of the block bench from 86 to 76 deg at tt (opamp_ac, schematic). The dummies now have every terminal on the tail.

## Layout rules

Generator cells without lower gate contacts (botc 0) left the p+ implant of the guard ring 0.19 um closer to the gate and failed pSD.i and pSD.j. The rings are tapped on their sides instead. The 0.5 um wide Mbias has Metal2 columns below the minimum area (M2.d) and gets a Metal2 extension outwards. Ten 1 um fingers left no room for two Metal3 bars under the gate bar (M3.b), so the driver has five 2 um fingers. TopVia1 needs a 0.62 um square in Magic (a 0.1 um border round the 0.42 um cut), or no cut is written and the top plate stays open, which LVS showed.

## Bias search at ss_cold

The schematic loop run at ss_cold (`signoff sim signoff/throic.toml loop --corner ss_cold`) stopped with the bias search leaving -2,661 pA at S. Two of the operating points in the search failed gmin and source stepping, and the reference was left at PB 0.80 V and NB 0.145 V. The same deck with the first-cut op-amp also had one failed operating point, and other op-amp variants had two to eleven, so the search depends on every operating point converging from scratch. The extracted run at ss_cold completed. The bias search now sweeps its pins, where a sweep point starts from the one before it (Bias search, DC search of the loop and noise benches).

## Noise share

The readout noise at tt and 125 C is 22,131 e- with this op-amp and 21,846 e- with the first cut on the same other blocks (noise bench, schematic), so the op-amp adds about 3,500 e- in quadrature, more than its 2,200 e- line. Longer fold sinks and a smaller mirror current have not been tried.

## Unity-gain frequency

The open-loop unity-gain frequency was 2.07 to 2.78 MHz at the three corners and up to 3.33 MHz at the crossings (opamp_ac, schematic), against the 1 to 2 MHz budget (Architecture, Budgets). Mnull at about 8 / gm of the driver put the nulling zero below the crossover, and the gain curve flattened there. Trials ran opamp_ac on the schematic at ss_bcs and ff_wcs, the two crossings that set the range, and then at the other cases.

| Mnull W / L (um) | Ccomp side (um) | unity gain (MHz) | clamp margin (deg) | result |
| --- | --- | --- | --- | --- |
| 2 / 2 | 28.7 | 1.45 to 3.43 | 61.4 at ss_bcs | a larger capacitor moves the zero down with the crossover, and ss_bcs rose |
| 8 / 2 | 22 | 1.20 to 1.31 | 47.7 at ff_wcs | the zero is far above the crossover and gives no lead |
| 4 / 2 | 22 | 1.23 to 1.69 | 51.2 at ff_hot | too close to the 50 deg row before extraction |
| 3 / 2 | 26 | 1.14 to 1.87 | 69.8 at ff_hot | kept |

With Mnull at 3 / 2 (about 5 / gm of the driver) and Ccomp 26 um square, the zero sits near the crossover. The slower slew edge at ss_cold is 0.246 V/us (opamp_tran, schematic).
