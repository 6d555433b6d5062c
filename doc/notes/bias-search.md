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

## DC search of the loop and noise benches

The loop and noise benches are DC and AC runs, so they take their pins from benches/parts/bias_search.sp in place of the servos. It first bisected each pin over 40 separate operating points in the reset state.

### Unconverged step at tt and 0 C

The noise bench at tt and 0 C stopped with no figure (`signoff sim signoff/throic.toml noise --corner tt --at temp=0`, drawn core extracted). The 21st step of the VGI bisection, at 0.2339476 V, failed dynamic and true gmin stepping, source stepping and the transient fallback. The same operating point alone converged in under a second, so the failure came from the run's history. Every operating point of the column needs gmin stepping and starts it afresh, so each of the 85 in the run was a new chance to fail. The loop bench at ss_cold also fell back to a transient operating point in its first step, which read the supply with every phase low and S floating.

Each pin is now swept from 0 V to the supply in 5 mV steps and across the crossing step in 25 uV steps, and the crossing is interpolated. A sweep point starts from the point before it. The supply is read from the source's parameter, and the first operating point is in the reset state. The run now has five fresh operating points where it had 85. The noise bench at tt and 0 C gives 20,228 e- rms with VGI 0.23395 V and 0.16 pA left at S, in 10 s where it took 98 s. The loop bench at ss_cold gives the same margins as the bisection, 91.56 and 75.47 deg, with no transient fallback.
