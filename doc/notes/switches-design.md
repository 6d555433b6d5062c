# Column switches

## Design

The cell holds the reset switch and its dummy on S, the clamp T-switch from X to OUT, PRST and INT on P, and the phase drivers. Each phase input passes two inverters, which give its complement and a buffered true drive. PRST has its own inverter from the complement of CLAMP, so it follows CLAMP.

RST is an NMOS from S to VREF. Its on-resistance at ss_cold sets the width over length, and the dummy's gate current sets the area (see Open problems), so both are as small as the 50 kOhm limit allows. RSTD is half of RST in width with source and drain on S. CLAMP is two NMOS sections in series. The X-side section is narrow for little charge and leakage at X, the OUT-side section is wider to keep the pole of the clamp loop high, and MCLM ties the middle node to VREF while CLAMP is low so that the X-side section sees only the op-amp offset. INT is a transmission gate because OUT spans 0.15 to 0.55 V.

| port | function |
|---|---|
| S | summing node |
| X | op-amp inverting input |
| P | integrating plate |
| OUT | op-amp output |
| VREF | 0.40 V reference |
| VRST | 0.18 V start level |
| RST, RSTD, CLAMP, INTG | phase inputs, 0 or VDD |
| VDD, VSS | supplies |

| device | W / L (um) | reason |
|---|---|---|
| MRST | 0.3 / 0.5 | W/L = 0.6 meets 50 kOhm at ss_cold with the least gate area |
| MRSTD | 0.15 / 0.5 | half of MRST |
| MCLX | 1 / 0.5 | X-side clamp section |
| MCLO | 2 / 0.5 | OUT-side clamp section |
| MCLM | 0.5 / 0.5 | middle node to VREF while open |
| MPRST | 1 / 0.5 | P to VRST |
| MINTN, MINTP | 4 / 0.5 and 8 / 0.5 | transmission gate from P to OUT |
| inverters | 0.5 / 0.2 NMOS, 1 / 0.2 PMOS | phase drivers |
| CWX, CWS, CWOUT | 10 fF each | wire loads |

## Results

The testbench switches_ron.sp places one copy in the reset state with 1 mV across each closed switch and one in the integrating state with X at VREF + 3 mV. INT is swept over OUT from 0.15 to 0.55 V and S over VREF +-5 mV. A third copy in the integrating state holds RSTD low to separate the dummy's share of the leakage.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| RST (kOhm) | 10.8 | 17.7 | 11.1 |
| CLAMP, both sections (kOhm) | 4.7 | 6.8 | 5.0 |
| PRST (kOhm) | 2.1 | 2.1 | 2.6 |
| INT, highest over OUT (kOhm) | 1.05 | 2.62 | 0.90 |
| leakage into X (pA) | -0.03 | -0.003 | -0.67 |
| leakage into S (pA) | 7.0 | 0.43 | 99 |
| leakage into S, RSTD open (pA) | -0.02 | -0.002 | -0.54 |

Negative leakage flows out of the node. Leakage into X is within its 1.5 pA budget at ff_hot, and RST alone is within its 2 pA.

## Open problems

The dummy is closed throughout integration, and the gate current of an lv NMOS with VDD on its gate is about 1.1 nA per um2 at ff_hot. RSTD at 0.15 um by 0.5 um therefore puts 99 pA into S, against a budget of 2 pA for RST. The first cut (RST 0.6 um by 1 um) gave 333 pA. Meeting the budget needs the dummy open during integration, for example by opening it again before CLAMP falls so that its charge is stored on CC, or no dummy at all, since the pedestal on S is stored on CC while X is still held. The sequence is outside this cell.

The charge injection of RST and its cancellation by RSTD was not simulated.
