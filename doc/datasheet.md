# Throic column readout macro datasheet

Throic is one column of a readout for uncooled microbolometer arrays on IHP SG13G2. The column is a capacitive transimpedance amplifier (CTIA) with single-capacitor correlated double sampling. A clamp capacitor CC in series with the op-amp input stores the reset level of the summing node, the op-amp offset and the reset kT/C noise, so that only the charge integrated after reset reaches the integration capacitor. The column integrates the skimmed bolometer current on a trimmed capacitor and presents the held result to the column ADC through a PMOS source follower. A sequencer shared by all columns makes the switch phases, and a Python procedure sets the 5-bit gain trim once at 27 C.

The column contains a beta-multiplier current reference with start-up, an NMOS injection device and a PMOS skimming device with regulated cascodes, a two-stage Miller op-amp with a folded-cascode first stage, the integration capacitor bank with its 5-bit trim, the clamp capacitor with the reset, clamp and integration switches, and a transmission-gate sample-and-hold with the follower. The op-amp, the bank, the clamp capacitor and the switches are drawn. The reference, the injection cell and the follower are schematics.

## Block diagram

```
   VDET                        +------------------ INT ------------------+
    |                          |                                         |
  Rblind                       P --- PRST --- VRST                       |
    |                          |                                         |
 VGS -| MS (regulated        Cint and trim bank (TRIM[4:0])              |
    |       cascode)           |                                         |
    +------------------------- S ------ CC ------ X ---(-)\               |
    |                          |                  |        >------------ OUT --- SH --- H --- follower --- AOUT
 VGI -| MI (regulated     RST, RSTD to VS   CLAMP to OUT  VREF ---(+)/                   |                   |
    |       cascode)     MC to CAL                                                  C_H 1 pF          ADC 0.5 pF
  Ractive                 ref: beta multiplier, bias PB and NB to the cascodes, op-amp and follower
```

The bolometers, VDET and the ADC input capacitance are outside the macro. A warmer scene lowers the active bolometer's resistance, so MI draws more current out of S and OUT ramps up from VRST. OUT = VRST + Q/Cint at the end of integration.

## Ports

Port names are those of the subcircuit throic_column in spice/throic_column.sp, in its order.

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | column supply |
| VSS | supply | 0 V | ground |
| VDET | supply | VDD | detector supply, the blind bolometer's far end and the skimming booster's source, carries no column current but the booster's |
| VS | bias input | 0.60 V | reset level of the summing node S |
| VREF | bias input | 0.40 V | op-amp reference, level of X |
| VRST | bias input | 0.18 V | start level of OUT, held on the bottom plate P through reset |
| VGI | bias input | set by the camera | gate of the injection device MI and of the calibration device MC |
| VGS | bias input | set by the camera for each column | gate of the skimming device MS, the column's own offset correction |
| BOLA | analog | 0.05 V | active bolometer, whose other end is at ground |
| BOLS | analog | VDET less 0.05 V | blind bolometer, whose other end is at VDET |
| CAL | analog input | held at VS in use, sinks the trim current in the trim | calibration current from S through MC |
| RST | digital input | 0 V or VDD | reset switch on S, high closes |
| RSTD | digital input | 0 V or VDD | dummy of RST, high turns it off; with RST high it also closes EMPTY from P to VS |
| CLAMP | digital input | 0 V or VDD | CLAMP switch from X to OUT, high closes; PRST from P to VRST closes with CLAMP once EMPTY is open |
| INTG | digital input | 0 V or VDD | INT switch from P to OUT, high closes |
| SH | digital input | 0 V or VDD | sample-and-hold, high tracks, the falling edge holds |
| TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 | digital input | 0 V or VDD, static | gain trim, TRIM4 the most significant bit |
| AOUT | analog output | 0.2 to 0.9 V | held output to the column ADC |

VDET, VS, VREF, VRST and VGI are shared by all columns, and VGS, BOLA, BOLS and CAL belong to one column. VS, VREF and VRST are each driven from at most 1 kOhm with at least 1 nF of decoupling for 640 columns, the load under which the line_memory row is met. Each column takes the same charge from VRST in every line, Cint times VS less VRST (0.55 pC at code 16), because Cint is emptied into the column's own VS node before PRST closes. The other benches drive these pins through 1 kOhm with 10 pF, and VGI and VGS through 10 kOhm with 10 pF. VGI is set at each temperature for the active bolometer's bias and VGS for no dark current into S while integrating. CAL must not float in use: an open pad charges from S through MC for milliseconds after power-up. The phase inputs are buffered inside the column. Code 0 of the trim gives 16 % less capacitance than code 16 and code 31 gives 15 % more, in steps of 1 %.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| die temperature | -40 to 125 C |
| clock | 10 MHz |
| line | 640 clock periods (64 us) |
| integration window | 500 clock periods (50 us), from CLAMP falling to SH falling |
| input current drawn out of S | 10 pA to 8 nA |
| integration capacitance at trim code 16 | 1.300 pF |
| held full scale | 0.3 V above the dark output |
| transimpedance after trim | 37.5 mV/nA |
| bias across each bolometer | 50 mV |
| load on AOUT | 0.5 pF |

## Bias pins

VGS is each column's own pin, because the mismatch of the injection and skimming devices leaves each column a dark current of its own with VGI and VGS at the nominal null. The nominal VGS is the null that the frame bench's bias search prints (vgs_v) in the signoff run of the results table. The dark bench gives the spread of the dark current over 30 mismatch samples, and the sensitivity bench the current that each pin moves at S (`signoff sim signoff/throic.toml dark --corner CORNER --samples 30` and `signoff sim signoff/throic.toml sensitivity --corner CORNER`, extracted core, reference, injection cell and follower from their schematics, runs of 2026-12-24 on the injection cell with MIB's series pair and the follower MSF).

| corner | temperature (C) | nominal VGS (V) | dark current sigma (nA) | VGI, VGS, VDET (nA/mV) | noise limit of VGI, VGS, VDET (uV rms in 10 kHz) |
|---|---|---|---|---|---|
| tt | 27 | 0.757 | 2.29 | -5.20, -4.78, 4.78 | 5.85, 6.37, 6.37 |
| ss_cold | -40 | 0.610 | not run | -1.58, -1.59, 1.59 | 19.3, 19.1, 19.1 |
| ff_hot | 125 | 0.809 | 12.7 | -24.7, -19.1, 19.1 | 1.23, 1.59, 1.59 |

Four sigma of the dark current needs 1.9 mV of VGS either side of the nominal null at tt and 2.7 mV at ff_hot, so the camera's VGS needs 2.7 mV either side of the null for mismatch. The nulls in the table are those of the three corners. The null follows VDET one for one and falls as the die warms, so the camera's VGS range must cover the null over its own supply and temperature range, which is wider than the span of these three corners. A residual within 1 % of full scale (78 pA) needs a VGS step of at most 8.2 uV at 125 C and 33 uV at 27 C. A noise limit is the white noise at the pin that makes up 10 % of the readout noise row's variance. VDET reaches S through the blind bolometer, so it needs as quiet a source as VGS.

## Phase timing

The sequencer rtl/throic_seq.sv counts 640 clock periods a line and changes each phase on the clock edge that starts its count. Every time below is from the falling edge of SH that ends the previous line.

| count | time (us) | event |
|---|---|---|
| 0 | 0 | SH falls and holds the previous line's output, LINE rises |
| 1 | 0.1 | INTG falls, LINE falls |
| 2 | 0.2 | RST rises, and EMPTY joins P to VS while RSTD is still high |
| 3 | 0.3 | CLAMP rises |
| 12 | 1.2 | RSTD falls and turns the dummy on, EMPTY opens and PRST then takes P to VRST |
| 135 | 13.5 | RST falls |
| 138 | 13.8 | RSTD rises and keeps the dummy off until the next reset |
| 140 | 14.0 | CLAMP and PRST fall, integration starts |
| 141 | 14.1 | INTG rises and joins P to OUT |
| 590 | 59.0 | SH rises and tracks OUT |

The column makes EMPTY as RST and RSTD, and PRST as CLAMP and not EMPTY, from the gate of EMPTY's own driver, so that PRST cannot close before EMPTY has opened. Cint is emptied into VS for 1 us at the start of every reset, so that every line takes the same charge from VRST whatever the previous line held.

The ADC samples AOUT between 1 and 3 us after SH falls. Every bench reads the held output 2 us after that edge. The sequencer's reset is asynchronous and active low. It parks the column in its reset phase with SH tracking, and the first clock after release starts line 1 at count 0.

![phases and OUT over one line](phases_tt.png)

doc/phases_tt.png is made by tools/plots.py from the frame bench at tt in `make records` (a copy of the bench's deck that also writes the five phases, extracted core). It shows the 8 nA line.

## Results

The table is rewritten by tools/results_table.py from spec/values.csv of a whole `signoff run signoff/throic.toml` (`python3 tools/results_table.py VALUES --run TEXT --datasheet doc/datasheet.md`). A corner column is blank where the row is not held at that corner. The view extracted core means that the op-amp, the bank, the clamp capacitor and the switches are simulated from their extracted layouts and the reference, the injection cell and the follower from their schematics. A row marked pending stands in signoff/pending. signoff files the sequencer rows under tt. The flow reads its own slow and fast timing corners, and the Icarus benches have no analog corner.

<!-- datasheet results: generated by tools/results_table.py from spec/values.csv of a signoff run -->
Figures from the signoff run of .ci/run on a clean clone on 2026-12-24 at commit 42f71bf (SIGNOFF OPEN: column_start gave no value in 3 of its 90 samples and stands in signoff/pending), which the README's results table also shows.

| row | limit | unit | tt | ss_cold | ff_hot | run | view | status |
|---|---|---|---|---|---|---|---|---|
| function_typical | at least 0.285, at most 0.315 | V | 0.30371 |  |  | frame bench | extracted core | met |
| function_corners | at least 0.252, at most 0.348 | V | 0.30371 | 0.27622 | 0.33411 | frame bench | extracted core | met |
| inl | at most 0.5 | % FS | 0.0019204 | 0.0040778 | 0.039256 | inl bench | extracted core | met |
| transimpedance | at least 36.9375, at most 38.0625 | mV/nA | 37.233 to 37.597 (4 points) | 36.994 to 37.617 (4 points) | 37.234 to 37.492 (4 points) | tz bench, temp -40, 125, vdd 1.08, 1.32 | extracted core | met |
| offset | at most 0.002 | V | 0.00085367 |  |  | offset bench, 30 samples | extracted core with mismatch | met |
| noise | at most 30000 | e- rms | 18929 | 19339 | 18517 | noise bench, temp 125 | extracted core | met |
| noise_stretch | at most 20000 | e- rms | 17699 | 18129 | 17278 | noise bench, temp 27 | extracted core | stretch, met |
| leakage | at most 20 | pA |  |  | 10.17 to 15.258 (2 points) | leak bench, vdd 1.08, 1.32 | extracted core | met |
| phase_margin | at least 50 | deg | 80.74 | 89.1 | 75.92 | loop bench | extracted core | met |
| phase_margin_clamp | at least 50 | deg | 65.4 | 73.69 | 61.19 | loop bench | extracted core | met |
| startup | at least 0.9, at most 1.1 |  | 1 | 1 | 1 | startup bench, temp -40 | reference schematic alone | met |
| power | at most 15 | uW | 6.916 |  |  | power bench | extracted core | met |
| model_agreement | at most 1 | % FS | 0.1162 | 0.1235 | 0.1383 | model bench | model and extracted core | met |
| sequencer_bench | at most 0 |  | 0 |  |  | seq bench | RTL in Icarus | met |
| sequencer_reset | at most 0 |  | 0 |  |  | seq bench | RTL in Icarus | met |
| sequencer_route | at most 0 |  | 0 |  |  | flow bench | routed block | met |
| sequencer_slack_slow | at least 0 | ns | 0.45712 |  |  | flow bench | routed block | met |
| sequencer_slack_fast | at least 0 | ns | 0.19321 |  |  | flow bench | routed block | met |
| sequencer_derate | at least 5 | % | 5 |  |  | flow bench | routed block | met |
| model_function | at least 0.285, at most 0.315 | V | 0.30427 |  |  | model bench | model on block figures of the extracted core | met |
| model_function_corners | at least 0.252, at most 0.348 | V | 0.30427 | 0.27691 | 0.33596 | model bench | model on block figures of the extracted core | met |
| column_start | at most 0.3 | mV |  |  |  | start bench, temp -40, 30 samples |  | not yet run, pending |
| supply_rejection | at most 2 | nA/V | 0.4544 | 1.152 | 0.39995 | supply bench | extracted core | met |
| line_memory | at most 0.3 | mV | 0.0334 to 0.0439 (3 points) | 0.1184 to 0.1511 (3 points) | 0.0319 to 0.0518 (3 points) | memory bench, code 0, 16, 31 | extracted core | met |
<!-- end of datasheet results -->

## Records

Runs too long for CI are made by `make records` (tools/records.py), which writes each figure with its command, view and result in doc/records.md. The plots below are generated from those records by tools/plots.py in the same make target. doc/records.md names the commit that its records were made at.

### Transfer and linearity

![held output against input current](transfer.png)

doc/transfer.png shows the held output at code 16 less its value in the 10 pA line, against the input current. The lines are the real-number model on each corner's block figures (model_figures bench, 60 currents from 10 pA to 8 nA). The circles are the inl bench's seven lines on the extracted core at the same corner. Each curve is referred to its own 10 pA line, because the transistor lines also carry the active bolometer's self-heating current, the same in every line, which the model is not given here. The model agreement row compares the held outputs themselves, with the pair's measured current added to the model's input (Results).

![INL against input current](inl.png)

doc/inl.png shows each held output's distance from its least-squares line in % of the 0.3 V full scale, from the same runs. The transistors' INL at each corner is in doc/records.md. The model's held output is linear in its input current, so its INL stays at the level of its arithmetic and gives no information about the transistors.

### Transimpedance after trim

![transimpedance over temperature after trim](transimpedance_temperature.png)

doc/transimpedance_temperature.png shows the model's transimpedance after the trim at 27 C and 1.2 V at each process corner, on the block figures at each supply and temperature (model_figures bench, model in Icarus). The trim picked code 17 at tt, 8 at ss_cold and 28 at ff_hot, and the 27 conditions lie between 37.38 and 37.71 mV/nA, within the specification's 37.5 mV/nA and 1.5 %. The transistor figure of the same row is the tz bench's in the results table.

### Noise over temperature

![readout noise over temperature](noise_temperature.png)

doc/noise_temperature.png shows the noise bench at each corner at -40, 0, 27, 85 and 125 C on the extracted core. ngspice has no periodic noise analysis, so each point is an estimate from .noise in the integrating state, weighted by the 50 us window, plus the kT/C of the sampling switches. Each estimate integrates .noise from 0.1 Hz, the reciprocal of the 10 s of frames over which a camera's temporal noise is recorded. The estimates lie between 16,160 and 19,340 e- rms, below the 30,000 e- rms limit, and meet the stretch goal of 20,000 e- rms at 27 C at every corner.

## Trim

The trim is set once at 27 C and 1.2 V for each die. With the column at code 16, two currents (2 nA and 8 nA) are drawn through CAL in two lines and the held outputs read. throic/trim.py fits the slope and picks the code whose capacitance, taken from the bank's drawn sizes with their perimeter, brings the slope nearest 37.5 mV/nA:

```
python3 -m throic.trim --bank build/netlist/cbank.spice --reading 2 V2 --reading 8 V8
```

V2 and V8 are the held outputs in volts. It prints the measured slope, the code, and the slope expected at that code. A slope that needs a code outside 0 to 31 stops the procedure with the code it would need. After the trim CAL returns to VS.

TRIM is shared by every column, so the code found on one column serves the whole die. The column-to-column spread of Cint that this leaves has not been simulated.

| trim condition | value | run |
|---|---|---|
| sink on CAL | on from power-up at 2 nA, stepped to 8 nA in a reset | tz bench, trim runs |
| CAL's level at 2 nA and 8 nA | 0.121 V and 0.083 V at tt | tz bench at tt, extracted core |
| settling | the line after the step settles, the next is read | tz bench |
| pad and probe capacitance on CAL | 2 pF, tested; more lengthens the settling, about 10 us for 2 pF | tz bench |

## MIM area

Each column holds 3,380 um2 of MIM: the bank with its dummy ring (1,176 um2), the clamp capacitor (864 um2), the op-amp's Miller capacitor (676 um2) and the hold capacitor (664 um2). The drawn blocks are measured on the MIM layer of their built layouts and the follower from the cap_cmim sizes of its schematic, by the records' MIM stage (tools/records.py, table in doc/records.md). The kit recommends at most 174,800 um2 of MIM a chip (SG13G2 Layout Rules, Rev. 0.4, section 6.11 MIM, rule MIM.gR), which allows 51 columns on a chip with no other MIM. An array of 320 columns holds 1.08 mm2 (6.2 times the recommendation) and one of 640 columns 2.16 mm2 (12.4 times), so either needs the foundry's agreement. The largest single MIM device, the clamp capacitor at 29.4 x 29.4 um, stays below the rule MIM.g maximum of 5,625 um2 a device.

## Power

The column's supply current is budgeted as 0.5 uA for the reference, 3.0 uA for the op-amp, 1.5 uA for the follower, 0.4 uA for the cascode boosters and 0.2 uA for the phase drivers. The power row measures the column's VDD and the boosters' current from VDET over a whole line at tt, with the bolometer pair's own bias current excluded and the kit buffers of the shared phases on their own supply. Its figure is in the results table. The same bench at the other corners (`signoff sim signoff/throic.toml power --corner CORNER`, extracted core) gives the column's power below. The specification holds power at the typical corner only, and at ff, 1.32 V and 125 C the column draws more than its 15 uW.

| corner | power (uW) | of which from VDET (uW) |
|---|---|---|
| ss_cold | 3.97 | 0.46 |
| ff_hot | 15.47 | 1.77 |

## Overrange

A line above full scale drives OUT and AOUT into the supply. The overrange bench runs 10 nA, then 30 nA, then 10 nA again from the bench source (`signoff sim signoff/throic.toml overrange --corner CORNER`, extracted core, pins through 1 kOhm). AOUT clips at VDD, and the 10 nA line after the saturated one reads within 0.2 mV of the one before it, because EMPTY takes P back to VS in every reset.

| corner | AOUT in the 30 nA line (V) | 10 nA line after it less the one before (mV) |
|---|---|---|
| tt | 1.20 | 0.100 |
| ss_cold | 1.08 | 0.161 |
| ff_hot | 1.32 | 0.143 |

With VS, VREF and VRST loaded as by 640 columns, a dark line after a saturated 30 nA line read 3.71 mV high at ss_cold and code 16, most of it the sample-and-hold recovering from the saturated hold (Line memory note). No row holds it.

## Layout

The op-amp, the bank, the clamp capacitor and the switches are drawn by Magic Tcl scripts in layout/ with the kit's device generators (`make layout`). Each has its own signoff configuration of kind analog, which checks DRC and LVS and simulates the extracted netlist. The areas are signoff's CELL.area_um2, the bounding box of each built layout, in the signoff runs of the results table's .ci/run, and the pictures are made by tools/layout_png.py (`make pictures`). The reference, the injection cell and the follower are not drawn, and the column has no drawn top level, so the column's own area is not known.

| block | area (um2) | picture |
|---|---|---|
| opamp | 14,228 | doc/layout_opamp.png |
| cbank | 2,842 | doc/layout_cbank.png |
| cclamp | 936 | doc/layout_cclamp.png |
| switches | 1,179 | doc/layout_switches.png |

![op-amp](layout_opamp.png)
![bank](layout_cbank.png)
![clamp capacitor](layout_cclamp.png)
![switches](layout_switches.png)

## Sequencer

The sequencer is shared by all columns of the macro. It goes through the kit's stock OpenROAD flow for ihp-sg13g2 by flow/run.py.

| quantity | value |
|---|---|
| die | 100 x 100 um, core 60 x 60 um |
| standard cells | 100 |
| standard-cell area | 1,559 um2 |

The cell count and area are the flow's final report (finish__design__instance__count__stdcell and finish__design__instance__area__stdcell), read by the flow bench in the results table's run. The same run routed the block with no violation and met setup and hold at the slow and fast corners with a 5 % derate (Results).

## Not yet built

- Layouts of the reference, the injection cell and the follower, and of the column as one tile with its abstract, so the column's own area, width and pin plan are not known. The switches block is now 51 um wide, wider than the 34 um tile.
- The second capacitor range (RANGE).
- MSC, the skimming cascode, has 45 mV across it at ss_cold; its path still shows 125 GOhm there, and no row misses.
