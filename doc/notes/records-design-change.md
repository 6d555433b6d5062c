# Records across a design change

The first records run simulated the noise bench at tt at -40, 0, 27 and 85 C on the op-amp with a 22 um Miller capacitor and every later run on the 26 um one, because the op-amp's layout was rebuilt while the records ran. The noise table mixed two designs and nothing in it showed that. At tt and 125 C the earlier op-amp read 22,175 e- rms in the whole signoff run and the new one 21,997 e- rms.

tools/records.py now takes a digest of the sources of the design and of the benches that it runs before and after each run. A run whose sources changed under it fails, and doc/records.md lists as a failure every record whose digest differs from the sources at the time the document is written. All records were run again on one design.
