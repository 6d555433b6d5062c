# Start-up record at 4.5 sigma

Every column has its own reference, and 640 columns on 99 % of chips need a failure rate below 1.6e-5 a column, about 4.2 sigma. Thirty clean samples in CI bound it only below 10 %. The record start runs the reference and its start-up leg with every device moved by 4.5 sigma of the kit's mismatch in its worst direction, in the whole column with its sequencer on the 1 ms ramp at -40 C, at ss_cold and at ff_hot with the temperature set to -40 C (bench start_shifted, `make records`).

## Kit's mismatch

The kit's mismatch sections (mos_ss_mismatch and the like in cornerMOSlv.lib) load sg13g2_moslv_mismatch.lib and wrap each device in a subcircuit that draws its PSP instance parameters with agauss.

| parameter | NMOS | PMOS | scaled by |
|---|---|---|---|
| delvto (threshold shift) | 3.9 mV | 2.2 mV | 1 / sqrt(W L m) in um |
| factuo (current factor) | 0.5 % | 0.33 % | 1 / sqrt(W L m) in um |
| w | 4 nm | 4 nm | none |
| l | 2 nm | 2 nm | none |

A draw cannot be set device by device, so the bench rewrites the reference's subcircuit onto a shifted model of each device type. It loads the same PSP model card through sg13g2_moslv_parm.lib with the instance parameters given, and with no shift it gave the kit device's current to all ten digits. A positive delvto weakens both types (a 1/1 um PMOS at 0.4 V of gate drive fell from 295 nA to 101 nA at 50 mV). The rppd resistor's mismatch is drawn inside its model, and 200 draws of one 150 um segment gave a sigma of 0.26 %. Each of the six segments is lengthened by 4.5 of those sigmas instead, which raises the resistor by 1.2 %.

## Worst direction

The reference fails to start when its leg lets go before the core's positive feedback can carry it to the intended point, or when that feedback is too weak to leave a state below it. Each device is moved the way that helps such a failure.

| device | role | direction | reason |
|---|---|---|---|
| Minject | injects from PB into NB | weaker | less start-up current |
| Mpullup | pulls start up | weaker | start rises later and less |
| Mdrop | diode that feeds Mpullup | weaker | its larger drop starves Mpullup |
| Mpulldown | pulls start down as NB rises | stronger | shuts the leg at a lower NB |
| Mratio | eight units against the resistor | weaker | smaller difference of gate voltages, lower current |
| Mnb_diode | NMOS unit, sets NB | stronger | lower NB for a current, less margin over the leg's shut-off |
| Mpb_diode | PMOS diode of the core | stronger | with a weaker mirror, less current returns to NB |
| Mnb_mirror | PMOS copy into Mnb_diode | weaker | as above |
| Rcore1 to Rcore6 | core resistor | higher | lower intended current and NB |

All shifts together take the intended unit current at ss_cold from 105.7 nA to 94.8 nA. The opposite shifts would only strengthen the leg and the loop.

## Result

The record was run with `make records` stages limited to start (`python3 tools/records.py --only start --jobs 2`) at commit 9868d6c on the extracted core, and its section Start-up at 4.5 sigma is in the records. The reference started at both corners. Its loop in the whole column had one operating point at each, and NB after the ramp sat within 0.2 mV of it. The held lines missed column_start by the same 5 mV as the nominal column, which is the calibration pad's failure (Calibration pad after power-up note), not the reference's. The column's loads on PB and NB are the gates of the op-amp, the follower and the injection cell's boosters, present in the column itself.
