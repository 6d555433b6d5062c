# Sequencer and its co-simulation

## Design

The module throic_seq in rtl/throic_seq.sv counts 640 clock periods a line. Every output is a flip-flop loaded from the decoded next count, so an output changes only on the clock edge that starts its count.

| count | edges |
|---|---|
| 0 | SH falls, LINE rises |
| 1 | INTG falls, LINE falls |
| 2 | RST and CLAMP rise, RSTD falls |
| 135 | RST falls |
| 138 | RSTD rises |
| 140 | CLAMP falls, integration starts |
| 141 | INTG rises |
| 590 | SH rises, track |

Reset is asynchronous and active low. It parks the column in its reset phase with RST, CLAMP and LINE high and RSTD and INTG low. SH is high in reset so that the hold capacitor follows the reset output instead of holding a charge left from power-up, and so that line 1 begins with the same SH fall as every other line. The count resets to 639, so the first clock after release starts line 1 at count 0. Reset release must meet recovery to the clock. The top level supplies a synchronised reset.

| port | function |
|---|---|
| clock | 10 MHz |
| reset_n | asynchronous reset, low active |
| rst, rstd, clamp, intg, sh | column phases |
| line | high for count 0, row select strobe |

## Co-simulation

benches/parts/throic_seq_cosim.sv wraps the module with one input vector and one output vector. `make sequencer` compiles it with Icarus into build/seq/throic_seq.vvp and writes build/seq/sequencer.sp, a copy of benches/parts/sequencer.sp with the repository and kit paths filled in. The copy exists because the bench runner expands $ROOT and $PDK_ROOT in the deck only and not in what the deck includes.

Inside the subcircuit a d_osc with a constant control input gives the clock, with rising edges on whole multiples of 100 ns. A PWL source through an adc_bridge holds reset until 950 ns. The d_cosim instance runs the Icarus image, dac_bridges with 1 ns edges drive the kit cells sg13g2_buf_2 and sg13g2_inv_2, and these drive the ports from VDDD. The bridges swing to the parameter vdd.

d_cosim outputs read 0 until Verilog time first advances, which is after the operating point. The wrapper therefore sends RST, CLAMP, SH and LINE inverted and the subcircuit restores them in inverters, so the operating point already shows the reset state.

    .include $ROOT/build/seq/sequencer.sp
    xsequencer vddd 0 rst rstd clamp intg sh line sequencer

    .subckt sequencer VDDD VSS RST RSTD CLAMP INTG SH LINE

Line 1 starts at 1.000 us, when the clock edge that sets count 0 reaches the logic. Line n starts at 1 us + (n - 1) x 64 us.

## Restrictions

Only the first analysis of an ngspice process runs the Icarus image. Every later analysis, and a circuit loaded again after `remcirc`, starts a second image that finds no ports, prints "mismatched XSPICE/co-simulator input counts: 2/0" and leaves the outputs at their reset state. A deck that needs a live sequencer runs its transient as the first analysis. The same process also cannot hold two sequencer instances.

In a trial outside the repository, the same wrapper built by `ngspice vlnggen -- --top-module throic_seq_cosim` into a Verilator library and named in `simulation` ran a transient correctly after two `op` analyses in one process. The Verilator shim builds a new model at every analysis. Its output memory is shared by all instances, so it also allows only one sequencer a deck.

XSPICE lowers trtol to 1 in any deck with A devices. `set xtrtol=7` in .control restores the default.

## Results

The testbench sequencer_check.sp loads each output with a 20 fF cparasitic and runs three lines. It finds each edge at half the supply and compares it with the count, and it counts all transitions of the six outputs against the 33 expected.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start of line 1 (us) | 1.0007 | 1.0008 | 1.0006 |
| line length (us) | 64.0 | 64.0 | 64.0 |
| integration window, CLAMP fall to SH fall (us) | 50.0 | 50.0 | 50.0 |
| transitions | 33 | 33 | 33 |
| largest edge delay after its clock (ns) | 0.73 | 0.90 | 0.70 |
| edges off by more than 2 ns or missing | 0 | 0 | 0 |

At tt the three lines took 2603 time points and 0.92 s of analysis time, which is 0.31 s of CPU time a line. The whole ngspice process took 1.09 s of CPU time and 1.13 s of wall time. With `set xtrtol=7` they took 1740 time points and 0.68 s. The analog solver does not stop on every clock edge, since 3840 clock edges gave fewer time points than that.
