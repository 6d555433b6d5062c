# Injection and skimming devices

## Design

The cell holds the NMOS injection device, the PMOS skimming device and a calibration sink, all common gate on the summing node S. MI sets 50 mV on the active bolometer from VGI. It is split into a self-cascode because a single long device is far short of the output resistance that the column needs. The upper device MIC shares the gate and has five times the W/L of MI, so MI keeps about 0.16 V at 125 C and MIC takes the rest of the 0.35 V. MS supplies the matching current from the blind bolometer through VGS. MC connects S to CAL with its gate on VGI, so that a tester can sink a known current out of S without the bolometer dividing it. With CAL open it carries only the junction current of its own source.

| port | function |
|---|---|
| S | summing node |
| BOLA | active bolometer, to ground |
| BOLS | blind bolometer, from VDET |
| VGI | injection gate bias |
| VGS | skimming gate bias |
| CAL | calibration sink, open in use |
| VDD, VSS | supplies, VDD is the well of MS |

| device | W / L (um) | fingers | reason |
|---|---|---|---|
| MI | 20 / 10 | 2 | 200 um2 for 1/f noise, L = 10 um for the lowest threshold |
| MIC | 100 / 10 | 10 | self-cascode on MI |
| MS | 50 / 10 | 5 | 500 um2 for 1/f noise |
| MC | 1 / 1 | 1 | little capacitance and leakage at S |
| CWS | 30 fF | | wire load on S |

## Results

The testbench inj_rout.sp replaces the bolometers by resistors of 100 kOhm at 27 C with -2 %/K, finds VGI and VGS for 50 mV on each, and steps S by 10 mV about 0.40 V. Each corner was run at its own temperature and again at 125 C, where both bolometers carry 3.55 uA. Leakage is taken with both bolometers opened and the gates held.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VGI (V) | 0.224 | 0.262 | 0.248 |
| VGS (V) | 0.792 | 0.629 | 0.900 |
| MI path output resistance (MOhm) | 53.2 | 246 | 6.11 |
| MS path output resistance (MOhm) | 447 | 2386 | 53.5 |
| output resistance at S (MOhm) | 47.3 | 221 | 5.30 |
| output resistance at S at 125 C (MOhm) | 5.07 | 4.83 | 5.30 |
| MI and MIC midpoint (V) | 0.109 | 0.093 | 0.160 |
| CAL current reaching S (ratio) | 1.000 | 1.000 | 1.000 |
| leakage into S, pair open (pA) | 6.6 | 0.5 | 7290 |

## Open problems

The output resistance at S is 5.3 MOhm at 125 C against the 125 MOhm that the column plan needs. A single MI of 20 um by 10 um gives 1.8 MOhm, because the halo-implanted lv NMOS keeps an Early voltage of about 4 V even at L = 10 um. The self-cascode triples it. An ideally biased cascode with its own gate voltage reached only 14 MOhm within 0.35 V in a scratch run, so the figure cannot be met at this headroom with these devices.

The leakage into S at ff_hot is dominated by the drain of MS. The kit's p+ to n-well junction leaks about 0.1 nA per um of gate-edge width at 125 C with 0.9 V across it, so MS alone puts about 7 nA into S when the pair is open. With the pair connected this current is part of the dark current that VGS nulls, but the input leakage budget of 4 pA for MI, MS and their junctions is out of reach with any PMOS drain on S.
