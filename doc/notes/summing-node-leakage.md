# Leakage into S at ff_hot

## Failing case

The block benches of the first column at ff_hot, 1.32 V and 125 C found two sources far above the 20 pA budget. MS's drain junction, p+ in an n-well held at VDD, leaked about 0.1 nA per micrometre of width, 7.3 nA into S with the pair open. The NMOS dummy RSTD stayed on through integration, and its gate current put 99 pA into S even at the smallest size.

## Fix

MS and its cascode now share one n-well tied to BOLS, so no well at VDD faces S (injection cell note). RSTD is a PMOS in a well at VS, half the size of RST, on during reset and off from count 138 through integration.

## Result

The leak bench (schematic, ff_hot) now reads 51 pA, against 55,000 pA with the first cell. Its static copy of the column splits the leakage into 2.5 pA on the S side and -7.6 pA on the X side at the operating point, which sums to far less than the transient figure. With the pair disconnected, the pads BOLA and BOLS hold the charge of the connected state and relax over milliseconds, so the transient line still sees the islands moving. The row stays in signoff/pending.
