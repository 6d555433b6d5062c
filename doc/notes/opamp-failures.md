# Op-amp design failures

## Wide single-finger devices

A 112 um PMOS drawn as one finger carried 27 nA where its eight-micron unit predicted 2.1 uA. The kit model does not scale a single finger that wide. Every device now uses fingers of at most 10 um, and the current sources use the 8 um finger of the reference unit.

## Floating capacitor nodes in the benches

With the summing node and the hold capacitor left without a dc path, the operating point failed and the transient fell back to a state with the reference off at tt. Bench-only 1 TOhm resistors now give those nodes a dc level.

## Open-loop gain

The first sizing reached 63 dB at tt and 51 dB at ff_hot near OUT 0.15 V. Sweeps of the load length, the driver length and its width moved the figure by about 3 dB. The limit is the NMOS output conductance, described under Open points in the op-amp design note.
