# Column switches

## Design

The cell holds the reset switch and its dummy on S, the clamp T-switch from X to OUT, PRST and INT on P, and the phase drivers. Each phase input passes two inverters, which give its complement and a buffered true drive. PRST has its own inverter from the complement of CLAMP, so it follows CLAMP.

RST is an NMOS from S to VS. RSTD is a PMOS half the width of RST with source and drain on S and its own n-well tied to VS. It is on during reset and off from count 138 through integration, so the holes it returns to S when it turns off cancel the electrons that RST leaves there. CLAMP is two NMOS sections in series. The X-side section MCLX is small, because the charge it leaves on X when it opens shifts S by that charge over CC (charge note). The OUT-side section is wider to keep the pole of the clamp loop high, and MCLM ties the middle node to VREF while CLAMP is low so that MCLX sees only the op-amp offset. MCLM turns on before the series sections open, which holds the middle node while MCLX's channel empties. The buffer that drives both sections pulls down through a 4 um channel, so that the opening edge is slow enough for most of MCLX's channel charge to leave towards the middle node. INT is a transmission gate because OUT spans 0.15 to 0.55 V.

The cell is drawn (layout/switches.tcl). The three estimated wire loads of 10 fF on S, X and OUT are removed from the schematic, since the extracted layout carries the cell's own wiring. The wiring between blocks in the column is not represented until the column is drawn.

## Ports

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

## Devices

| device | W / L (um) | reason |
|---|---|---|
| MRST | 1 / 1 | 37.6 kOhm at ss_cold with S at 0.60 V, against 50 kOhm |
| MRSTD | 0.5 / 1 | half of MRST, PMOS in its own n-well at VS |
| MCLX | 0.5 / 0.25 | a quarter of the gate area of the first 1 / 0.5, for less charge on X |
| MCLO | 2 / 0.5 | OUT-side clamp section, keeps the clamp loop's pole high |
| MCLM | 0.5 / 0.5 | middle node to VREF while open |
| MPRST | 1 / 0.5 | P to VRST |
| MINTN, MINTP | 4 / 0.5 and 8 / 0.5 | transmission gate from P to OUT |
| MNICLAMPB | 0.5 / 4 | weak pull-down, slow opening edge of the clamp |
| other inverters | 0.5 / 0.2 NMOS, 1 / 0.2 PMOS | phase drivers, small load on the phase lines |

## Layout

The NMOS devices stand in one row and the PMOS devices in a row above it, each device in its own guard ring. The NMOS rings form VSS and the driver PMOS rings, in one n-well, form VDD, both joined by Metal1 rails along the ring lines that face the channel between the rows. The nine inverters stand in a row, NMOS under PMOS, with their gates joined on Metal2 and their drains on Metal3 across the channel. Seven Metal4 tracks in the channel carry the buffered phases to the switch gates. P, OUT and the clamp's middle node run on Metal3 below the NMOS row.

MRSTD stands over MRST in its own n-well, whose ring is tied to VS. S is MRST's drain, one Metal3 wire up to MRSTD and a Metal2 loop that joins MRSTD's source and drain, on the side away from the gate tracks. X is MCLX's drain alone. Every device has one finger, so the S and X devices have the least junction area the generator draws (0.34 um of diffusion each side of the gate). MINTP stands over MINTN and joins it with two Metal3 wires. The cell measures 39.2 um by 21.6 um. The script's failures on the way are in the layout note.

## Results

The checks and the leakage row come from signoff/switches.toml, with the extracted cell. The other figures come from signoff/throic.toml on the schematic. The schematic figures before and after this cell's changes are in the charge note.

| run | figure |
|---|---|
| `signoff run signoff/switches.toml --only drc,lvs,pex -v` | drc no violation, lvs 26 devices and 13 ports match, 845.7 um2, 64.8 fF of wiring, of which 1.4 fF on S, 0.3 fF on X and 6.2 fF on OUT |
| `signoff sim signoff/switches.toml leak --corner ff_hot`, extracted | leak.dark_pa 7.7 pA (at most 20), S side 5.4 pA, X side 14.0 pA |
| `signoff sim signoff/throic.toml leak --corner ff_hot`, schematic, same tree | leak.dark_pa 9.0 pA |
| `signoff sim signoff/switches.toml frame --corner tt`, extracted | signal_v 0.30623 V, s_after_clamp_mv 0.34, s_dark_mv 0.17 |
| `signoff sim signoff/throic.toml frame --corner tt`, schematic, same tree | signal_v 0.30622 V, s_after_clamp_mv -0.19, s_dark_mv -0.36 |

The extracted and schematic runs above share one state of the other blocks, which were being changed in the same tree at the time (the op-amp among them). The X-side part of the leakage rose from 7.9 pA to 14.0 pA with those changes and not with this cell, whose own leakage into X is 0.36 pA at ff_hot (switches_ron).

The on-resistances of switches_ron (`signoff sim signoff/throic.toml switches_ron --corner CORNER`, schematic) are in the block table (doc/blocks.md). The clamp's on-resistance rose with the smaller MCLX to 5.97 kOhm at tt, 11.69 kOhm at ss_cold and 5.59 kOhm at ff_hot. The offset row (CLAMP injection at X in its budget) was not rerun.

## Reset switch at the raised reset level

With S reset to 0.60 V, the first RST (0.3 um by 0.5 um) had only 0.48 V of gate drive at ss_cold and about 300 kOhm of on-resistance with the column's 2.6 pF on S (frame, ss_cold, schematic). S then settled with a time constant near 0.8 us, the bias search's VGS servo rang on it, and the dark line ran into the rail. A device deck at ss, -40 C and 1.08 V gave 169 kOhm for 0.3 / 0.5, 38 kOhm for 1 / 1 and 22 kOhm for 2 / 2, because the threshold falls with channel length. RST is now 1 um by 1 um, and the frame bench at ss_cold settles the search to -0.16 pA.
