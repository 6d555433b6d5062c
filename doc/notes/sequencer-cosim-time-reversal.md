# Co-simulated sequencer in the whole column

The frame bench at tt stops at the end of line 1 (65.2 us) with "time reversal in Icarus Shim VPI". The Icarus side has already advanced to the next clock event when the analog solver rejects a step in the larger column circuit and backs up. The sequencer's own bench, with 20 fF loads, never rejects a step there and runs clean. A maximum step of 20 ns did not help.

A second limit was found on the way. After the first analysis of a run, d_cosim with Icarus starts a second copy that has no ports, so a bias search by repeated operating points froze the phases. The benches now set VGI and VGS with bench servos on a replica at a single operating point, and the transient is the first analysis.

The error is printed and the transient goes on, but signoff voids any run with an ngspice error. d_cosim runs the co-simulator only on accepted steps and cannot step back, so with a 1 ps delay every phase edge landed behind a step that the solver then rejected. With a delay of 25 ns, longer than the largest step of 20 ns, the frame, inl, leak, offset and power benches run to their end with no error at every corner. The delay shifts every phase by the same amount.
