# Line-to-line memory through the shared pins

## Bench

The memory bench (benches/memory.sp) loads VS, VREF and VRST as one of 640 columns sees a driver of 1 kOhm with 1 nF, 640 kOhm and 1.56 pF on each pin. The bias search cannot null through 640 kOhm on VS, so a bench switch on v(search) keeps each pin at 1 kOhm until the search ends after line 2. Lines 3 and 4 are dark, line 5 carries 8 nA from the bench current source and line 6 is dark again. The figure memory_mv is the held output of line 6 less that of line 4, as a magnitude, and memory_signed_mv keeps its sign. The row line_memory runs it at codes 0, 16 and 31 through `at` on the deck's code parameter.

The bench current is switched at the start of a line, as a row is selected, and returns to a stiff copy of VS. Returned to the shared pin, as in the first version of the bench, the 8 nA alone lifted the pin by 5 mV through the full-scale line, which the array does not do, since its signal current leaves S through the active bolometer to ground.

## Failing case

A dark line after a full-scale line read up to 1.35 mV high at ss_cold and code 31, against 0.3 mV, and missed at every corner and code (Results). The error follows the previous line and grows with Cint.

## Cause

When PRST closed at count 2, P jumped from the previous line's OUT to VRST, and Cint's charge came from the VRST pin while RST returned it to the VS pin. The two pins then settled together through Cint in a slow mode of about 3 us, and what VRST still lacked when CLAMP fell at count 140 became the next line's start level. At ss_cold and code 31, VRST stood 1.39 mV above its source at CLAMP's fall after a full-scale line and 0.06 mV below it after a dark line. A stronger driver only shortens the mode, and the charge drawn still depends on the previous line.

## Fix

Cint is emptied inside the column at the start of reset. A transmission gate EMPTY joins P to the column's VS node from count 2 to count 12, while RST holds S on the same node, so Cint's charge goes round inside the column and P stands at VS whatever the previous line held. PRST then takes P from VS to VRST, and every line takes the same charge from VRST.

The column has no spare phase input, so EMPTY is made from RST and RSTD, and PRST from CLAMP and not EMPTY. The sequencer moves RSTD's falling edge (dummy on) from count 2 to count 12 and CLAMP's rising edge from count 2 to count 3.

| counts | RST | RSTD | CLAMP | EMPTY | PRST |
|---|---|---|---|---|---|
| 1 to 2 | low | high | low | open | open |
| 2 to 3 | high | high | low | closed | open |
| 3 to 12 | high | high | high | closed | open |
| 12 to 135 | high | low | high | open | closed |
| 135 to 138 | low | low | high | open | closed |
| 138 to 140 | low | high | high | open | closed |

The switches bench gives EMPTY 22 kOhm at ss_cold 10 mV below VS, 4.7 kOhm from VRST and 13 kOhm from an overrange P of 1 V, so Cint empties through EMPTY and RST within a microsecond. MEMPTYP's n-well is at VDD, as MINTP's, because its leakage then lands on P and VS, which are both driven.

## Falling edge of RSTD

What is left is the VS pin's own disturbance when EMPTY closes. X floats until CLAMP closes at count 3, so the step on P through Cint and CC drives the open op-amp away, and CLAMP then draws CC's charge through RST from the VS pin while the op-amp slews back for about 1.5 us. The pin dips by 91 mV in a dark line after a dark line and by 23 mV after a full-scale line (ss_cold, code 31, schematic). Once PRST closes, Cint carries whatever is still moving on VS over to VRST. At count 12 the op-amp still has 42 mV to go in the dark line, and the figure is 0.181 mV with VRST 2.8 mV above its source at CLAMP's fall, the same in every line.

RSTD falling at count 40 was tried. The op-amp has then settled, and the figure fell to 0.087 mV with VRST 6.0 mV above its source, an offset shared by all columns that costs no row. But PRST's step then falls inside the benches' bias-search window (counts 30 to 120 of the bench pair part), and the leak bench's search at ff_hot stopped with 50.6 pA of pair current left at S. Moving that window changes the search of every column bench, so RSTD falls at count 12, which meets the row at every corner and code. Count 40 stays the way to more margin, for example for the second range, which moves four times the charge with the same pins.

## Checks on the arrangement

**Switches on P in one period.** At count 12 EMPTY opens and PRST closes in the same period, so the rule that no two switches on a node change in one period is not met on P, and only the column's logic orders them. PRST's NOR reads the gate of EMPTY's NMOS, which falls one inverter after its PMOS's gate rises, so both halves of EMPTY are off before PRST starts to turn on. Any charge in an overlap would flow between VS and VRST with P at VS, the same in every line. The five phases leave no other order. CLAMP high with RST low occurs from count 135 to 140, where PRST must be closed, so it must not occur at the start of reset, RST must close before CLAMP, and EMPTY can start at the earliest with CLAMP. Giving PRST an edge of its own after EMPTY opens would mean closing CLAMP late, with the op-amp open while the ADC reads the held output.

**CLAMP at count 3.** If CLAMP rose with RST at count 2, CLAMP's single inverter would beat EMPTY's four gates, and PRST would close for a few nanoseconds with P still at the previous OUT.

**Op-amp open loop.** The op-amp now runs open from count 1 to count 3. In the first 3 us of a line that follows a dark line, OUT stays between 0.15 and 0.44 V at every corner, against 0.14 to 0.41 V before, and the held dark output moves by 1.56 mV between counts 1 and 20 at ff_hot, against 1.55 mV before (memory bench, code 16, extracted core).

**RSTD's cancellation.** RST, RSTD and CLAMP still open at counts 135, 138 and 140. The frame bench at tt (extracted core) gives s_after_clamp_mv 0.471 against 0.405 before, because RST's and RSTD's buffers now also drive the NAND and open their switches a little more slowly. signal_v reads 0.30364 V against 0.30363 V, and s_shift_8na_mv -2.405 as before.

**Overrange line.** EMPTY brings P down from the saturated level. The overrange bench at ss_cold, with the pins stiff, reads 0.173 mV for a 10 nA line after a saturated line, against 0.175 mV before (extracted core). With the shared pins, a dark line after a saturated 30 nA line reads 3.71 mV high, against 7.03 mV before (memory bench with signal 30n, ss_cold, code 16, extracted core). VRST's part of it falls from 4.55 to 0.52 mV. The rest is the sample-and-hold's. C_H, left at the saturated level, lifts OUT by 0.35 V when SH starts to track at count 590, and OUT is still 3.8 mV high at the end of the line. That recovery has no row and does not depend on the pins.

A switch from P straight to S would keep Cint's charge off the VS pin, but a 1 / 0.5 NMOS with its gate at 0 V passes 180 pA into S at ff_hot with P at 0.2 V, against the 20 pA leakage row.

## Results

memory_mv in mV from the memory bench on the extracted core (opamp, cbank, cclamp and switches extracted, the rest schematic). Every signed figure is positive, so the dark line after full scale reads high.

| corner | code | before | after | RSTD at count 40, tried |
|---|---|---|---|---|
| tt | 0 | 0.625 | 0.049 | 0.034 |
| tt | 16 | 0.855 | 0.038 | 0.023 |
| tt | 31 | 1.063 | 0.039 | 0.021 |
| ss_cold | 0 | 0.844 | 0.143 | 0.096 |
| ss_cold | 16 | 1.112 | 0.141 | 0.077 |
| ss_cold | 31 | 1.352 | 0.162 | 0.074 |
| ff_hot | 0 | 0.341 | 0.031 | 0.027 |
| ff_hot | 16 | 0.519 | 0.020 | 0.018 |
| ff_hot | 31 | 0.681 | 0.019 | 0.017 |

Each column is `signoff sim signoff/throic.toml memory --corner CORNER` with the bench as it now stands, the first on the commit that added the bench and the last with RSTD_FALL at 40.
