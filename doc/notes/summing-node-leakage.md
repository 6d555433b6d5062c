# Leakage into S at ff_hot

## Failing case

The block benches of the first column at ff_hot, 1.32 V and 125 C found two sources far above the 20 pA budget. MS's drain junction, p+ in an n-well held at VDD, leaked about 0.1 nA per micrometre of width, 7.3 nA into S with the pair open. The NMOS dummy RSTD stayed on through integration, and its gate current put 99 pA into S even at the smallest size.

## Fix

MS and its cascode now share one n-well tied to BOLS, so no well at VDD faces S (injection cell note). RSTD is a PMOS in a well at VS, half the size of RST, on during reset and off from count 138 through integration.

## Result

The leak bench searches the pins with the pair connected in a run of its own, then starts a second run on those pins with the pair disconnected from the operating point, a settling line, a dark line and a 1 nA line. It reads 8.7 pA at ff_hot (schematic), against 55,000 pA with the first cell, and 0.9 pA at tt and 2.1 pA at ss_cold. Its static copy of the column reads 5.8 pA into S and 7.6 pA into X at ff_hot.

## Bench failures on the way

The first leak bench of this column disconnected the pair inside the run, at the end of the search. The pads BOLA and BOLS then held the charge of the connected state and relaxed through the injection devices for milliseconds, so the dark line read 61 pA at tt and 43 pA at ss_cold, where junction and gate leakage is far smaller. Starting the measured run with the pair already disconnected lets the operating point place the pads and the cell's islands at their own equilibrium. The first line after that operating point is not a dark line either: read as one it gave 146 pA and a Cint of 1.53 pF at tt, because the column still settles from the operating point through it. The bench therefore reads lines 2 and 3.

## Booster on VDET

With the skimming booster fed from VDET (commit e763b3a), the leak bench at ff_hot reads 79.9 pA on the schematics, against 7.6 pA at the commit before it. Its static copy of the column splits that into 81.8 pA on the S side and 12.9 pA on the X side (extracted core). The emptying switch of Cint does not touch S and leaves the row where it was, 78.8 pA on the schematics and 77.4 pA on the extracted core. The row stays missed until the injection cell is reworked.
