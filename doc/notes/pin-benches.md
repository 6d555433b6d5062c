# Dark offset and pin sensitivity benches

Two benches without a row show what the camera must supply at VGI, VGS and VDET. Both hold the column in a DC state with the pair connected and its thermal node at the die temperature.

## Dark offset

The bench dark (benches/dark.py) is a command bench with two runs. The first finds the nominal null, VGI and VGS from the bias search on the column without mismatch. It takes the corner's header and replaces every mismatch library by its nominal section, so that it runs the same search at the same corner whatever sample signoff asks for. The second run uses the corner's own header, which carries the sample's mismatch, holds the pins at that null, and prints dark_na, the net current into S while RST holds S at VS, read in the VS pin. A positive figure is current into S.

signoff runs samples of a bench without a row with `signoff sim signoff/throic.toml dark --corner tt --samples 30`. It prints the spread of each figure and writes every sample's value into spec/values.csv of the run folder. The specification's tt and ff_hot corners run at 27 C and 125 C, which are the conditions wanted here.

| corner | temperature (C) | nominal VGI (V) | nominal VGS (V) | mean (nA) | sigma (nA) | lowest (nA) | highest (nA) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 0.2130 | 0.7571 | -0.79 | 2.29 | -5.43 | 3.53 |
| ff_hot | 125 | 0.2327 | 0.8094 | -3.60 | 12.73 | -31.30 | 16.82 |

Thirty samples at each corner, `signoff sim signoff/throic.toml dark --corner CORNER --samples 30`, schematic ref, inj and shf with the drawn core extracted. Each sample's dark_na is in the command.log of its folder, and the sigma is taken over the 30 with n - 1. The Review of the built column gives 1.95 nA at tt over 16 draws (row B-3). A sigma from 16 draws has a standard error of about 18 %, so the two agree. The figures are those of the injection cell with MIB's series pair and the follower MSF (Leakage of the open injection cell at low supply).

The bias search of the first run reads the net current into S from a bench-only DC path from S to VS, which the dark deck lacked after the search moved to that path. The search then found no current to read and every run stopped. benches/dark.py now adds the path and the one from OUT to X to the search deck only, because in the held deck they would take part of the current that VS carries.

## Sensitivity

The deck sensitivity (benches/sensitivity.sp, post script benches/sensitivity_post.py) runs the bias search at the corner and then steps each pin by 1 mV either way in the reset state. The slope of the current into S is printed in nA per mV. It then holds the column integrating, as the noise bench does, and runs an AC sweep from 1 Hz to 100 MHz from a probe current at S and from each pin in turn. Each pin's output at AOUT over the probe's transimpedance is its current at S per volt over frequency. The bench stops when that transfer at 10 Hz differs from the DC slope by more than 5 %.

The noise limit of a pin is the white noise density at the pin whose charge on the 50 us window, weighted as the readout noise is weighted, makes up 10 % of the variance of the readout noise. Three pins at their limits then add 14 % to the readout noise in rms. The readout noise taken is the noise row's limit, 30000 e- rms. The limit is printed as a density and as an rms value over the window's noise bandwidth of 10 kHz, in which a pin's rms noise and the charge it leaves are related by the DC slope times the window.

## Results

Schematic ref, inj and shf with the drawn op-amp, bank, clamp capacitor and switches extracted, each run through `signoff sim signoff/throic.toml BENCH --corner CORNER`.

| corner | temperature (C) | VGI (nA/mV) | VGS (nA/mV) | VDET (nA/mV) | VGI limit (uV rms) | VGS limit (uV rms) | VDET limit (uV rms) |
|---|---|---|---|---|---|---|---|
| tt | 27 | -5.202 | -4.779 | 4.776 | 5.85 | 6.37 | 6.37 |
| ss_cold | -40 | -1.581 | -1.593 | 1.592 | 19.3 | 19.1 | 19.1 |
| ff_hot | 125 | -24.67 | -19.11 | 19.07 | 1.23 | 1.59 | 1.59 |

VGI and VGS agree with the DC run at tt in the Review of the built column (row B-3). The three pins are hardest at ff_hot, where the bolometers carry the most current, and VDET needs as quiet a source as VGS because it reaches S through the blind bolometer with the same conductance.
