# Bolometer pair model failures

## Model loaded after parsing

The first deck loaded the model with `osdi` in .control. ngspice parses the netlist before the control block runs, so the model type was unknown. `pre_osdi` runs before parsing and fixed it.

## Noise plot of a single frequency

A 1-point `.noise` sweep leaves only the spectrum plot, with a scalar onoise_spectrum. The deck reads it without an index and without changing plots.
