# Bias search of the transient benches

## Design

The camera sets VGI for 50 mV across the active bolometer and VGS for no net dark current at S, and then holds both as its bias DACs would. The transient benches do the same with two integrating servos in benches/parts/pair.sp. Each drives a 1 pF node from a current that is bounded so that the node stays between 0 V and VDD, and each starts from `.ic`. The VGI servo integrates 50 mV less V(BOLA). The VGS servo integrates the current in the VS pin while RST holds S there, plus the current of the calibration sink, so that a calibration current that is on from the operating point is not nulled away. Its gain follows the blind bolometer's resistance with temperature, which gives a loop time constant near 0.5 us at every corner. Both servos act only in a window from 3 us to 12.1 us into each reset until the search ends, usually at the end of line 2, and are held after it.

## Failures

### Charge of RST in the search

The first window was RST itself, delayed by 100 ns. When RST opened, the charge it returned to VS passed through the VS pin in that 100 ns, and the VGS servo integrated it. At tt the pins then left the pair drawing 0.36 nA more than at the null, which showed as a dark ramp of 12 mV in a line (frame, tt, schematic). The window now closes 1.4 us before RST opens, and the residual at tt is -1.3 pA.

### Ringing at ss_cold

At ss_cold the VGS servo rang through the whole search (156 nA, 55 nA, -97 nA in successive microseconds) and line 1 ran OUT into the rail (frame, ss_cold, schematic). S sat 40 mV off VS while RST carried 0.37 uA, so RST had about 300 kOhm of on-resistance with the 2.6 pF on S, a pole at 0.8 us inside the servo's loop. The cause was the reset switch, not the servo (column switches note). With RST at 1 um by 1 um the search settles to -0.16 pA at ss_cold.

### Residual at 125 C

At 125 C the residual stays near -25 pA at every corner (frame, tz and leak, schematic). The active bolometer's self-heating drifts its current through each line, and the servos trail it. The drift is the same in every line, so it drops out of the difference between a dark line and a signal line.
