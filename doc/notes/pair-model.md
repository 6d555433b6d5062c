# Bolometer pair model

## Design

The module bolometer_pair in benches/parts/bolometer_pair.va is a bench part. It holds a blind bolometer from vdet to bols and an active bolometer from bola to vss, each of resistance R0 exp(TCR (T - 300.15 K)). The blind bolometer sits at the die temperature, which is the simulator temperature. The active bolometer adds the rise of two thermal nodes, each with the conductance gth to the die and the capacitance cth. The node scene carries the absorbed scene power and the node heat carries the bias power V^2/R of the active bolometer. While v(row) is above 0.5 V a conductance of 1 W/K also ties heat to the die, so every line starts without self-heating and the scene rise stays. The hold is a tanh step 20 mV wide, so the Newton solver never sees a jump.

Absorbed scene power is absorbance x area x sigma (Tscene^4 - Tdie^4) / (4 F^2 + 1). A tscene of zero or less means no scene power. Each bolometer has the white current noise 4kT/R at its own temperature.

| terminal | function |
|---|---|
| vdet | detector supply, blind bolometer top |
| bols | blind bolometer bottom, to the skimming device |
| bola | active bolometer top, from the injection device |
| vss | active bolometer bottom |
| row | row select, high clears self-heating |

| parameter | default | function |
|---|---|---|
| r0 | 100e3 | resistance at 300.15 K (Ohm) |
| tcr | -0.02 | temperature coefficient (1/K) |
| absorbance | 0.9 | optical absorbance |
| area | 2.89e-10 | pixel area (m2) |
| fnumber | 1 | optics f-number |
| tscene | 0 | scene temperature (K) |
| gth | 0.5e-7 | thermal conductance (W/K) |
| cth | 0.5e-9 | thermal capacitance (J/K) |
| hold_r0 | 0 | 1 holds both resistances at r0 |
| noiseless | 0 | 1 removes Johnson noise |

Operating-point variables, read as @N[name]: rise, scene_rise, heating_rise (K), active_resistance, blind_resistance (Ohm), scene_power, bias_power (W). The internal nodes appear as N#scene and N#heat.

## Use

`make pair` compiles build/osdi/bolometer_pair.osdi. The block runner loads every file there from the run folder's .spiceinit. A deck that runs without it loads the model before the netlist is parsed.

    .control
    pre_osdi $ROOT/build/osdi/bolometer_pair.osdi
    .endc
    .model pair_model bolometer_pair
    npair vdet bols bola vss row pair_model

The `osdi` command inside .control comes after parsing and leaves the model type unknown. Loading the same file twice, once from .spiceinit and once by pre_osdi, gives no message.

## Results

The testbench pair_check.sp biases both bolometers with 50 mV, takes the Johnson noise at 1 kHz with 0.5 uA into each bolometer, releases row 10 ns into a 50 us transient, and starts a 10 K scene step from zero rise.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| die temperature (C) | 27 | -40 | 125 |
| blind and active resistance (kOhm) | 100.0 | 381.9 | 14.09 |
| resistance with hold_r0 (kOhm) | 100.0 | 100.0 | 100.0 |
| self-heating rise at the operating point, row high (uK) | 0.025 | 0.007 | 0.177 |
| self-heating rise with row low, steady (mK) | 500 | 131 | 3550 |
| current drift over 50 us after row falls (nA) | 0.025 | 0.002 | 1.257 |
| noise density of each bolometer (nV/rtHz) | 40.71 | 70.12 | 17.60 |
| noise density with noiseless (nV/rtHz) | 0 | 0 | 0 |
| scene rise, scene 10 K above the die (mK) | 67.07 | 31.89 | 154.6 |
| scene time constant (ms) | 10.00 | 10.00 | 10.00 |

Resistances, noise densities and scene rises agree with the closed forms to all printed digits.
