# Bias search of the transient benches

## Design

The camera sets VGI for 50 mV across the active bolometer and VGS for no net dark current at S, and then holds both as its bias DACs would. The transient benches do the same with integrating servos in benches/parts/pair.sp. Each drives a 1 pF node from a current that is bounded so that the node stays between 0 V and VDD, and each starts from `.ic`. The VGI servo integrates 50 mV less V(BOLA) in a window from 3 us to 12.1 us into each reset. VGS has two servos. In line 1's reset window a coarse one integrates the current in the VS pin while RST holds S there, so that OUT stays in range when integration starts. In a window from 28 us to 40 us into each line, in the middle of the integration, the fine one integrates the dark current into S, read from the rate of the charge on Cint (OUT less S, through a bench-only 1 pF copy) less the calibration sink's current, so that a calibration current that is on from the operating point is not nulled away. Each gain follows the blind bolometer's resistance with temperature. All act until the search ends, usually at the end of line 2, and are held after it. The windows are parameters of benches/parts/timing.sp.

Every transient bench with the pair connected prints the dark current of a line from the charge on Cint between 20 us and 58 us into the line, a span centred on the integration. The 10 pA lines of the inl and model benches stop the run where it exceeds 20 pA.

## Failures

### Charge of RST in the search

The first window was RST itself, delayed by 100 ns. When RST opened, the charge it returned to VS passed through the VS pin in that 100 ns, and the VGS servo integrated it. At tt the pins then left the pair drawing 0.36 nA more than at the null, which showed as a dark ramp of 12 mV in a line (frame, tt, schematic). The window now closes 1.4 us before RST opens, and the residual at tt is -1.3 pA.

### Ringing at ss_cold

At ss_cold the VGS servo rang through the whole search (156 nA, 55 nA, -97 nA in successive microseconds) and line 1 ran OUT into the rail (frame, ss_cold, schematic). S sat 40 mV off VS while RST carried 0.37 uA, so RST had about 300 kOhm of on-resistance with the 2.6 pF on S, a pole at 0.8 us inside the servo's loop. The cause was the reset switch, not the servo (column switches note). With RST at 1 um by 1 um the search settles to -0.16 pA at ss_cold.

### Residual at 125 C

At 125 C the residual stays near -25 pA at every corner (frame, tz and leak, schematic). The active bolometer's self-heating drifts its current through each line, and the servos trail it. The drift is the same in every line, so it drops out of the difference between a dark line and a signal line.

### Null on the VS pin

The VGS servo nulled the current in the VS pin during reset. That pin also carries the RST source and the n-well of RSTD, and RSTD is on in reset and off while integrating, so the null was not the dark current that S integrates. At ff_hot the model_figures run read 219.5 pA left at S and the frame bench a pair mean of -0.47 nA, so the 10 pA lines of inl and model integrated about 0.2 nA. The fine servo now nulls the dark current while integrating, from the charge on Cint. The DC search of the loop and noise benches sweeps VGS in the integrating state and reads the current in the bench-only path from S to VS.

### Spikes from ddt() at ff_hot

The first fine servo took the rate of OUT less S from ddt() inside its B-source. At ff_hot it kicked VGS by 0.27 mV at 41.9 us into line 1 while the charge on Cint was flat, which is a spike of about 100 nA in the servo's input, and the dark line then read -178 pA (frame, ff_hot, schematic, line 2's null window 30 to 42 us). The rate now comes from the current of a bench-only 1 pF capacitor driven by a copy of OUT less S, which ngspice integrates with the circuit.

### Null placement

The active bolometer's current ramps through each line at 125 C, so a null at one instant leaves a mean over the window that depends on when it is taken. With the fine window from 30 to 42 us the dark current read -17 pA in the model bench and -17.9 pA in the inl bench over 20 to 64 us, and 15.4 pA in the frame bench over 20 to 58 us (ff_hot, schematic). The servo's value at the window's close follows the current about one time constant earlier, so the window now ends at 40 us, and the span that reads the dark current is centred on the integration, where a linear drift reads as its mean. With both, the frame bench reads -6.7 pA at ff_hot, 1.7 pA at tt and 0.8 pA at ss_cold. At ss_cold the loop takes about 4 us to take back CLAMP's charge, and a span from 16 us read that settling as 36 pA, so the span starts at 20 us.

## DC search of the loop and noise benches

The loop and noise benches are DC and AC runs, so they take their pins from benches/parts/bias_search.sp in place of the servos. It searches VGI in the reset state and VGS in the integrating state, where the bench-only inductor from S to VS carries the dark current that S integrates. It first bisected each pin over 40 separate operating points in the reset state.

### Unconverged step at tt and 0 C

The noise bench at tt and 0 C stopped with no figure (`signoff sim signoff/throic.toml noise --corner tt --at temp=0`, drawn core extracted). The 21st step of the VGI bisection, at 0.2339476 V, failed dynamic and true gmin stepping, source stepping and the transient fallback. The same operating point alone converged in under a second, so the failure came from the run's history. Every operating point of the column needs gmin stepping and starts it afresh, so each of the 85 in the run was a new chance to fail. The loop bench at ss_cold also fell back to a transient operating point in its first step, which read the supply with every phase low and S floating.

Each pin is now swept from 0 V to the supply in 5 mV steps and across the crossing step in 25 uV steps, and the crossing is interpolated. A sweep point starts from the point before it. The supply is read from the source's parameter, and the first operating point is in the reset state. The run now has five fresh operating points where it had 85. The noise bench at tt and 0 C gives 20,228 e- rms with VGI 0.23395 V and 0.16 pA left at S, in 10 s where it took 98 s. The loop bench at ss_cold gives the same margins as the bisection, 91.56 and 75.47 deg, with no transient fallback.
