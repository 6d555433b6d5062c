# Sequencer co-simulation failures

## Repository path in an included file

The vvp path with $ROOT inside sequencer.sp reached ngspice unexpanded, because the runner expands only the deck. `make sequencer` now writes the expanded copy that benches include.

## Phases at 0 V at the operating point

The first run showed all phases at 0 V at the operating point, since d_cosim outputs are 0 before Verilog time advances. The inverted phases in the wrapper fixed it.

## Second analysis without a sequencer

A check deck ran `op` before `tran` and the transient saw no sequencer. This is the first restriction in the sequencer design note. The check deck now runs only the transient.

## Control vector over a node name

In the check deck a control vector named line replaced the node vector line and every LINE edge went missing. The loop vector is now number.
