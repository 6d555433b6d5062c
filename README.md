# Throic

Throic is a column readout macro for uncooled microbolometer arrays on IHP SG13G2. Each column is a capacitive transimpedance amplifier with single-capacitor correlated double sampling. It integrates 10 pA to 8 nA of skimmed bolometer current for 50 us on a trimmed 1.3 pF capacitor and hands a held 0.3 V full scale to the column ADC through a PMOS source follower. A shared SystemVerilog sequencer makes the switch phases from a 10 MHz clock.

```
   VDET                       +------------------ INT ------------------+
    |                         |                                         |
  Rblind                      P --- PRST --- VRST                       |
    |                         |                                         |
 VGS -| MS               Cint and trim bank (TRIM[4:0])                 |
    |                         |                                         |
    +------------------------ S ------ CC ------ X ---(-)\               |
    |                         |                  |        >------------ OUT --- SH --- H --- follower --- AOUT
 VGI -| MI    CAL -| MC  RST, RSTD to VREF  CLAMP to OUT  VREF ---(+)/                   |                   |
    |                                                                              C_H 1 pF          ADC 0.5 pF
  Ractive                ref: beta multiplier, bias PB and NB to the op-amp and follower
```

## Results

No row of the specification is met yet. The whole column builds, but the co-simulated sequencer stops its transient after the first line, and every row stands in signoff/pending with its reason. The block figures below come from the block benches in benches/blocks, run with tools/blocksim.py on the schematic netlists at the three corners.

| figure | tt | ss_cold | ff_hot | run | view |
|---|---|---|---|---|---|
| trim bank, code 0 and 31 against code 16 | -16.0 %, +15.0 % | same | same | cbank_codes.sp | schematic |
| share of a 1 nA sink at CAL that reaches S | 1.000 | 1.000 | 1.000 | inj_rout.sp | schematic |
| output resistance at S at 125 C (MOhm) | 5.07 | 4.83 | 5.30 | inj_rout.sp | schematic |
| RST on-resistance (kOhm) | 10.8 | 17.7 | 11.1 | switches_ron.sp | schematic |
| follower current (uA) | 1.476 | 1.476 | 1.467 | shf_track.sp | schematic |
| follower gain, 0.18 to 0.49 V | 0.9991 | 0.9988 | 0.9982 | shf_track.sp | schematic |

## Use

```
make sim     # the column at the typical corner, three lines
make test    # measurement and trim tests
```

`make sim` runs the frame bench through signoff at tt and plots OUT and AOUT. The cost of one simulated line of the whole column has not been measured yet. The sequencer alone costs 0.31 s of CPU a line at tt (sequencer_check.sp).

## Tools

ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog 13, OpenVAF, xschem, Python 3.11 with NumPy and pytest, and the IHP SG13G2 kit under PDK_ROOT. The project is signed off by `signoff`, which runs every bench at the corners of signoff/throic.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
