# Column model

## Design

The real-number model of one column (rtl/throic_column_model.sv, module throic_column_model) computes OUT and AOUT from the sequencer's phases, the trim code and the current drawn out of S. It compiles with Icarus 13 (`iverilog -g2012`) and takes real ports as declared below.

| port | direction | type | meaning |
|---|---|---|---|
| rst, rstd, clamp, intg, sh | input | logic | phases at the levels that rtl/throic_seq.sv drives (rst high resets S, rstd high turns the dummy off, clamp high clamps, intg high joins P to OUT, sh high tracks) |
| trim | input | logic [4:0] | trim code |
| current_a | input | real | current drawn out of S in amperes, positive makes OUT ramp up |
| out_v | output | real | OUT in volts |
| aout_v | output | real | AOUT in volts |

CLAMP rising resets the line (OUT at RESET_V, the charge cleared), so a reset in the middle of a line abandons it. From CLAMP falling the charge of the current, the leakage and the output conductance at S accumulates while RST is open. OUT sits at START_V until INTG joins P to OUT and then follows

OUT = START_V + (Q / Cint) / (1 + 1 / (A0 beta)) - (dOUT/dt) tau (1 - exp(-t / tau)),

where Cint = CINT_BASE_F plus the weight of every set bit, tau = 1 / (2 pi beta GBW) is the loop's velocity error per unit slope and t runs from INTG rising. S moves by S_OFFSET_V, by the loop's static error (OUT - START_V) / A0 and by its velocity error (dOUT/dt) / (2 pi GBW), and that movement over ROUT_S_OHM adds to the current. H tracks OUT while SH is high, steps by HOLD_STEP_V when SH falls and then droops at HOLD_DROOP_V_PER_S + HOLD_DROOP_SLOPE_PER_S H, and AOUT = FOLLOWER_GAIN H + FOLLOWER_OFFSET_V. The defaults are the figures of the `model_figures` run at tt (extracted core). The model reevaluates on every phase edge, on every change of the current and every 100 ns.

## Figures

The command bench benches/model.py (signoff bench `model`) runs four block simulations at signoff's corner on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the op-amp, the bank, the clamp capacitor and the switches extracted and the reference, the injection cell and the follower as schematics. throic/model.py reads each run's printed figures into the model's parameters.

| parameter | figure | run | how |
|---|---|---|---|
| CINT_BASE_F, CINT_BIT0_F to CINT_BIT4_F | cint_base_f, cint_bit0_f to cint_bit4_f | bank | AC at 100 kHz, one bank for each of codes 0, 1, 2, 4, 8, 16 and 31, S at 0.60 V and P at 0.33 V, the base at code 0 and each weight the single-bit code less code 0; code 31 must equal the sum within 0.5 % |
| OPAMP_GAIN | opamp_gain | static | gain from the op-amp's input to OUT at 1 Hz, loop opened at X by a series source |
| OPAMP_UNITY_HZ | gain_bandwidth_hz | static | gain at 20 kHz times 20 kHz |
| FEEDBACK | feedback | static | X over OUT at 20 kHz |
| ROUT_S_OHM | rout_s_ohm | static | DC step of 10 mV on S's bench path |
| START_V, LEAKAGE_A | start_v, leakage_a | start | line 2 of the column after two search windows, no bench current: OUT 10, 12 and 44 us after CLAMP falls less the pair's charge since its null, the line through the first and last readings taken back to the edge, and its slope times Cint less S_OFFSET_V over ROUT_S_OHM; the reading at 12 us must lie within 0.5 mV of the line |
| RESET_V, S_OFFSET_V | reset_v, s_offset_v | start | OUT 1 us before CLAMP falls, and S less VS 10 us after |
| HOLD_STEP_V, HOLD_DROOP_V_PER_S, HOLD_DROOP_SLOPE_PER_S | hold_step_v, hold_droop_v_per_s, hold_droop_slope_per_s | follower | three followers on references of their own holding OUT at 0.18, 0.335 and 0.49 V, SH from a kit inverter, OUT back at 0.40 V 200 ns after the hold as in the column, H 1 and 3 us after the hold; the droop is a line in H |
| FOLLOWER_GAIN, FOLLOWER_OFFSET_V | follower_gain, follower_offset_v | follower | least-squares line of AOUT against H 2 us after the hold |

The static run also prints the capacitance that the column shows at S (column_cint_f, OUT per ampere of an AC probe at S at 20 kHz), which must lie within 2 % of the bank's code 16, and a DC estimate of the leakage (static_leakage_pa), the current that S's bench path carries while integrating less what the VS pin carried in reset on the same pins, plus what X loses times the ratio of the two AC probes (about 2.2). It is not used by the model. The start run also gives the pins for the static run and for the compared run. The bench checks each run before its figures are used: the search's pair bias and residual, OUT on its dark ramp at 12 us, OUT in its reset and start windows, H tracking OUT before the hold, OUT between 0.15 and 0.55 V in the static integrating state with S on VS, and no ngspice error in any log. A run or a figure that is missing or not a number fails the bench.

## Comparison

The compared run is the whole column with the co-simulated sequencer, trim code 16 and the pair's servo searching in line 1, then 10 pA, 0.5, 2, 5 and 8 nA from the bench source (1 GOhm in parallel with 20 fF, returning to VS) in lines 2 to 6. The model's input for each line is the current that reached S over the integration window: the bench source's current less its capacitor's, plus the pair's change since its null (the sum of its two supply currents) less the search's residual, less S's average offset over ROUT_S_OHM, which the model adds back through its own S movement. The self-heating of the active bolometer (about 0.3 nA through the window at 125 C) reaches S this way. The model runs in Icarus in the run folder (icarus/) from rtl/, driven by rtl/throic_seq.sv with the same line timing, and AOUT of both is read 2 us after SH falls. The bench prints error_pct_fs, the largest difference in % of the 0.3 V full scale, with each figure and its run, both held outputs per current and the pair's bias lines.

`benches/model.py --figures` (signoff bench `model_figures`) runs the block simulations alone, prints the figures and writes figures.json to $SIGNOFF_DIR. throic.model.run_model(figures, currents, code, folder) runs the model in Icarus in a folder and returns the held outputs, one line a current.

## Results

`signoff sim signoff/throic.toml model --corner CORNER --out build/model_CORNER -j 1`, extracted op-amp, bank, clamp capacitor and switches, schematic reference, injection cell and follower.

| corner | error_pct_fs | model at 10 pA, V | transistors at 10 pA, V | model at 8 nA, V | transistors at 8 nA, V | CPU of the simulations |
|---|---|---|---|---|---|---|
| tt | 0.134 | 0.46429 | 0.46469 | 0.76822 | 0.76793 | 126 s |
| ss_cold | 0.129 | 0.55023 | 0.55062 | 0.82665 | 0.82639 | 122 s |
| ff_hot | 0.103 | 0.37226 | 0.37257 | 0.70593 | 0.70574 | 119 s |

The compared run takes about 90 s of the CPU and the start run about 27 s. At every corner the model is 0.3 to 0.4 mV low at 10 pA and 0.2 to 0.3 mV high at 8 nA.

## Failures and fixes

| failure | cause | fix |
|---|---|---|
| The model bench in Icarus never finished | the current for the next line is set 1 us into its reset, before the previous line's read, and the bench waited a negative delay | the bench's events are sorted by time |
| `indexing a scalar` in the static run | `ac lin 2 1 20k` gave one point | one single-point analysis for each frequency |
| static run took 66 s of CPU at tt | the DC bisection search of the pins ran 80 operating points on the extracted core | the pins come from the start run's transient search, and the static run's leakage estimate is the difference of the reset and integrating states on the same pins, so the pair cancels without an exact null |
| at ss_cold OUT still moved 4.7 mV from 2 to 3 us after CLAMP fell | the loop recovers from the charge of CLAMP and INT for several microseconds (OUT rises 0.18 V in the first 0.2 us at tt) | the start level is read from 10 us on, with the pair's charge since its null taken off |
| at ff_hot the model read 0.75 % FS high at 8 nA and 0.11 % at 10 pA | the hold's droop follows H (about 720 V/s at 0.2 V and none at 0.54 V at ff_hot, with OUT back at its reset level after the hold), and one mean droop for every level turned that into a gain error; the start level read at 2 us also sat 1 mV high | the droop is a line in H, the follower run returns OUT to 0.40 V after the hold, and the start level is read at 10 us |
| at ff_hot the model read 0.53 % FS low at 8 nA with the base taken from the column's probe at S | the probe read 1.1868 pF where the transient's slope of OUT gives 1.1820 pF and the bank 1.1805 pF | the bank's capacitances are kept and the probe is a check |
| at 125 C and 1.08 V the static run stopped on its own check, X's probe 0.06 to 0.07 rad out of phase with S's (`model_figures` in the records at every process corner) | at 2 kHz the conductances at X and S at 125 C are no longer small beside the capacitances | the probes run at 20 kHz, where the same cases read 2.207 in phase and the column's Cint within 0.2 % of the bank's |
| at ff_hot one search window left 1.5 nA at S in the start run | the injection gate's servo is slow at 125 C from the starting pins | the start run searches in lines 1 and 2 and reads line 2 |

The leakage figure at ff_hot is about 190 pA, from the start run and from the static run's DC estimate alike. A DC check on the static run's pins at ff_hot moved the VS pin's current by 233 pA between RST closed and open (13 pA for RSTD). RST's gate current in reset is nulled by the pair's search together with everything else at S and stops when RST opens, so the pair then draws it out of S through the line, about 8 mV of held output at ff_hot.
