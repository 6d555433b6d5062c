# Nodesets on the reference

The loop and noise benches carried a nodeset on PB and NB because the bias search of the loop bench once left the reference at PB 0.80 V and NB 0.145 V at ss_cold, after two of its operating points did not converge. The bias search in benches/parts/bias_search.sp now sweeps each pin in DC sweeps, and each sweep point starts from the one before.

## Loop bench without the nodeset

A copy of the loop bench without its nodeset and a copy with it, each printing PB and NB after the operating point of every state, were run through signoff at each corner on the extracted core, as benches of a trial configuration that includes signoff/throic.toml. Both found the same point in every state and gave the same loop figures.

| corner | PB (V) | NB (V) | integrating UGF at code 0 |
|---|---|---|---|
| tt | 0.8316 | 0.1519 | 696 kHz |
| ss_cold | 0.6446 | 0.2233 | 697 kHz |
| ff_hot | 1.0411 | 0.0703 | 865 kHz |

These are the intended points of the Reference note's table. The nodeset is gone from benches/loop.sp, and the edited bench gave the same phase margins at ss_cold through `signoff sim signoff/throic.toml loop --corner ss_cold`, 91.56 deg integrating and 75.47 deg clamped.

## Second operating point

The start-up bench breaks the reference's loop at the gate of Mratio inside the whole column and sweeps it at DC from 0 to 0.6 V (Start-up bench note). At -40 C it finds one operating point at each corner, NB 196.4 mV at tt, 223.3 mV at ss_cold and 170.9 mV at ff_hot, and no second one. At the input levels where the core alone would stay off, the start-up leg holds NB at about 140 mV, above the input, so the zero state is gone as well. The point at PB 0.80 V and NB 0.145 V was a search step that had not converged, not a solution of the circuit.

## Noise bench

The noise bench carries the same nodeset on xcol.pb and xcol.nb and runs the same bias search. A copy without it, run the same way at ss_cold on the extracted core, found PB 0.6446 V and NB 0.2233 V and gave 19955 e- rms, the figure of the records' ss_cold run at -40 C. Without it at ss_cold and 27 C, though, the first operating point of the bias search failed (dynamic and true gmin stepping and source stepping all gave up, `signoff sim signoff/throic.toml noise --corner ss_cold`, the noise_stretch run). That is a convergence failure, not a second solution, since the loop sweep of the start-up bench finds one point, so the noise bench and the supply bench, which shares its search, keep the nodeset as a starting guess.

## Loop bench in the op-amp's configuration

In the op-amp's own configuration, where the op-amp alone is extracted, the loop bench without its nodeset failed at ss_cold: the bias search ended with the active bolometer at 48.4 mV (`signoff run signoff/opamp.toml`, clean clone). With the nodeset back it gives 92.17 deg there, and 91.52 and 75.46 deg in the column's configuration. The nodeset stays in the loop bench as a starting guess, as in the noise bench.
