# Leakage into S at ff_hot

The block benches at ff_hot, 1.32 V and 125 C found two sources far above the 20 pA budget.

MS's drain junction, p+ in an n-well held at VDD, leaks about 0.1 nA per micrometre of width at 125 C in the kit's model, 7.3 nA into S with the pair open. With the pair connected VGS nulls it along with the dark current, but the leakage row is taken with the pair open.

The dummy RSTD stays on through integration, and its gate current at ff_hot is about 1.1 nA/um2, 99 pA into S even at the smallest size. With RSTD held open, RST alone leaks 0.54 pA.

Neither is fixed yet. The candidates are a thick-oxide dummy or a sequence that opens RSTD before CLAMP falls, and a skimming device whose drain junction does not face S. The leakage row stays in signoff/pending.
