# Budgets

The design splits each limit of the specification into shares for the blocks. This table holds the shares that the benches and notes check against. The limits themselves are the rows of signoff/throic.limits.toml.

| quantity | share | limit it serves | checked by |
|---|---|---|---|
| supply current at tt | reference 0.5 uA, op-amp 3.0 uA, follower 1.5 uA, cascode boosters 0.4 uA, phase drivers 0.2 uA | power, 15 uW | power, opamp_tran, shf_track, inj_rout |
| op-amp open-loop gain | at least 70 dB over OUT 0.15 to 0.55 V | transimpedance | opamp_ac |
| op-amp unity-gain frequency | 1 to 2 MHz | phase margin, settling | opamp_ac, loop |
| op-amp slew rate | at least 0.2 V/us | frame | opamp_tran |
| feedback factor | 0.57 to 0.78 integrating (codes 0 to 31), 1 in the clamp state | phase margins, 50 deg | loop at codes 0 and 31 |
| error current at S at 8 nA | at most 20 pA, the movement of S (float between RST and CLAMP, velocity error and finite gain) over the output resistance at S at 125 C | transimpedance | frame s_shift_8na_mv, tz s_high_mv and rout_s_mohm |
| output resistance at S at 125 C | at least 250 MOhm a path at ss and ff, 1.08 V | transimpedance | inj_rout |
| INL | follower 0.25 %, op-amp 0.1 %, S/H 0.1 % | inl, 0.5 % FS | inl |
| transimpedance | trim step 0.65 %, follower gain 0.4 %, movement of S 0.25 %, rest 0.2 % | transimpedance, 1.5 % | tz |
| leakage at ff, 125 C | S side: RST and its dummy 2 pA, and the open injection cell, whose injection island draws about 17 pA and whose skimming island returns 1 to 25 pA as VDET rises from 1.08 to 1.32 V. X side, which counts 2.3 times through CC: CLAMP 1.5 pA, op-amp gate 1 pA | leakage, 20 pA | leak, switches_ron, inj_rout |
| offset sigma | follower 1.0 mV, reference current into the follower 0.5 mV, CLAMP injection at X 0.7 mV, S/H 0.5 mV, injection cell with the pair open 0.7 mV | offset, 2 mV | offset |
| noise at 125 C, pair at 100 kOhm | MI and MS white 8,300 e-, their 1/f 20,000 e-, op-amp 2,200 e-, follower 1,000 e-, kT/C of CLAMP, PRST and SH 1,300 e-, bias pins 3,000 e-, VRST 1 e- (the unselected trim capacitors park on VSS, and only the bank's wiring couples VRST to S) | noise, 30,000 e- | noise, cbank_codes for VRST |
| follower settling | a full-scale step within 0.1 % of full scale 1 us after the hold at ss_cold into 0.5 pF | held output at the ADC's first sample | shf_track |
| MIM per column | about 2,900 um2 (bank, CC, hold capacitor, Miller) | the kit's recommended MIM total a chip | layouts |
