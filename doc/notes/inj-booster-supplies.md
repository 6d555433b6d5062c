# Injection cell booster supplies

## Failing case

With the skimming booster MSB moved from VDD to VDET and nothing resized, the injection cell's output-resistance bench at ss_cold (1.08 V, -40 C, schematic) put MS's drain at 0.645 V, 45 mV above S. The column's leak bench at ff_hot read 77.3 pA against 20 pA, where it had read 11.2 pA before the move. A supply bench on the same design (AC on VDD in the integrating state) read 1.82 nA/V at ff_hot and 1.64 nA/V at tt between 1 Hz and 10 kHz, with the injection booster's current source MIP still on VDD.

## Cause

MSB holds MS's drain at VDET less its own source-gate voltage, which rises by about 90 mV from 125 C to -40 C at ss. MS needs the most room at 125 C (3.5 uA) and MSC at -40 C, so one PMOS referred to VDET cannot serve both. Sizes of MSB with the same 0.5 um2 of gate moved the split by about 20 mV. A larger MSB gate sits on MS's drain and its gate current reaches S (54.6 pA at ff_hot with 4 um2).

The leak, power and offset benches disconnect the pair through benches/parts/open_pair.sp, which had no VDET source, so MSB's source floated once it moved off VDD.

With MIB fed by MIP from VDD and PB, the injection path carried 1.95 nA/V at ff_hot and the skimming path's NB-fed booster 0.13 nA/V (each found by feeding the cell a copy of one bias held still). The reference's NB moves 5.6 mV per volt of VDD at ff_hot, about 12 % of its current, because the drain of Mratio follows VDD.

## Fix

| change | reason |
|---|---|
| open_pair.sp drives VDET through 2 Ohm | MSB's supply stays in place with the pair open |
| MIP moved to VDET, gate from the diode MID (10 / 8 um on VDET), which MIN (7 / 8 um) feeds from NB | no bias in the cell is referred to VDD, and the cell loses its VDD and PB ports |
| MSB kept at 1 / 0.5 um | see below |

A booster with an NMOS follower in front of MSB (MSF 0.5 / 1 um, sink from NB, MSB 0.4 / 3 um) raised MSC's headroom at ss_cold to 277 mV and kept MS's at 125 C near 0.30 V at ss and ff. It lowered the MS path at 125 C and 1.08 V to 386 MOhm at ss, and moved the leakage into S of the open cell from +4 to -16 pA. It was not adopted. The bench now prints each device's voltage and keeps the earlier floors (100 mV for MS, 20 mV for MSC).

## Result

Schematic view, `signoff sim signoff/throic.toml inj_rout --corner tt,ss_cold,ff_hot --schematic`, and the column benches on the extracted core.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| MS path at 125 C, 1.08 V (MOhm) | 649 | 650 | 481 |
| MI path at 125 C, 1.08 V (MOhm) | 1,686 | 1,232 | 1,647 |
| MS path at -40 C, 1.08 V (MOhm) | 597,332 | 125,036 | 1,194,150 |
| MI path at -40 C, 1.08 V (MOhm) | 88,244 | 87,515 | 89,883 |
| across MSC at -40 C, 1.08 V (mV) | 86 | 45 | 130 |
| across MS at 125 C, 1.08 V (mV) | 259 | 296 | 223 |
| booster current from VDET (uA) | 0.567 | 0.338 | 1.18 |
| supply bench, OUT (nA/V) | 1.46 | 1.25 | 1.46 |
| supply bench, AOUT (nA/V) | 2.65 | 2.22 | 2.10 |

The leak bench reads 10.0 pA at ff_hot and the power bench 6.85 uW at tt, of which 0.74 uW comes from VDET. MSC still has only 45 mV at ss_cold, where the MS path reads 125 GOhm because MS carries 0.13 uA there. The remaining supply figure is the reference's own sensitivity through NB, which both boosters now share.
