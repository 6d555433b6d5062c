# Column switches

## Design

The cell holds the reset switch and its dummy on S, the clamp T-switch from X to OUT, PRST and INT on P, and the phase drivers. Each phase input passes two inverters, which give its complement and a buffered true drive. PRST has its own inverter from the complement of CLAMP, so it follows CLAMP.

RST is an NMOS from S to VS. RSTD is a PMOS half the width of RST with source and drain on S and its well at VS. It is on during reset and off from count 138 through integration, so the holes it returns to S when it turns off cancel the electrons that RST leaves there. CLAMP is two NMOS sections in series. The X-side section is narrow for little charge and leakage at X, the OUT-side section is wider to keep the pole of the clamp loop high, and MCLM ties the middle node to VREF while CLAMP is low so that the X-side section sees only the op-amp offset. INT is a transmission gate because OUT spans 0.15 to 0.55 V.

| port | function |
|---|---|
| S | summing node |
| X | op-amp inverting input |
| P | integrating plate |
| OUT | op-amp output |
| VS | 0.60 V reset level of S |
| VREF | 0.40 V reference |
| VRST | 0.18 V start level |
| RST, RSTD, CLAMP, INTG | phase inputs, 0 or VDD |
| VDD, VSS | supplies |

| device | W / L (um) | reason |
|---|---|---|
| MRST | 1 / 1 | 38 kOhm at ss_cold with S at 0.60 V, against 50 kOhm |
| MRSTD | 0.5 / 1 | half of MRST, PMOS |
| MCLX | 1 / 0.5 | X-side clamp section |
| MCLO | 2 / 0.5 | OUT-side clamp section |
| MCLM | 0.5 / 0.5 | middle node to VREF while open |
| MPRST | 1 / 0.5 | P to VRST |
| MINTN, MINTP | 4 / 0.5 and 8 / 0.5 | transmission gate from P to OUT |
| inverters | 0.5 / 0.2 NMOS, 1 / 0.2 PMOS | phase drivers |
| CWX, CWS, CWOUT | 10 fF each | wire loads |

## Reset switch at the raised reset level

With S reset to 0.60 V, the first RST (0.3 um by 0.5 um) had only 0.48 V of gate drive at ss_cold and about 300 kOhm of on-resistance with the column's 2.6 pF on S (frame, ss_cold, schematic). S then settled with a time constant near 0.8 us, the bias search's VGS servo rang on it, and the dark line ran into the rail. A device deck at ss, -40 C and 1.08 V gave 169 kOhm for 0.3 / 0.5, 38 kOhm for 1 / 1 and 22 kOhm for 2 / 2, because the threshold falls with channel length. RST is now 1 um by 1 um, and the frame bench at ss_cold settles the search to -0.16 pA.

## Results

The figures of switches_ron at each corner are in the block table (doc/blocks.md). The dummy is now off through integration, and the leakage into S that switches_ron reads with the dummy closed (-13.9 pA at ff_hot) no longer flows while the column integrates.
