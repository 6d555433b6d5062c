# Sequencer bench and flow failures

## Arrival times in seconds

The first flow run printed the arrival times at SH, from which the derate is taken, as 7.68e-10 under names in ns. A path's `data_arrival_time` in OpenSTA's Tcl is in seconds and not in the user's unit. The derate is a ratio and read 5.000 % either way. The session now converts each arrival with `sta::time_sta_ui`.

## Reset test times in picoseconds

The reset test printed the time of an unknown output with `%0t`, which counts in the simulation precision of 1 ps, under an ns label. It now prints `$realtime`, which is in ns.

## Planted fault in a copy without the compiled pair

The seq bench in a copy of the project with the planted CLAMP fault stopped before it ran, because signoff requires every file under [spice] `osdi` for a command bench too, and the copy had no build/osdi/bolometer_pair.osdi. With build/osdi copied in, as signoff's own fault runs copy build/, the bench ran and counted 22 failures.

## Flow run in the source tree

An empty SIGNOFF_DIR resolved to the project's root, and the flow ran there. Both scripts now refuse an empty SIGNOFF_DIR and any run folder inside the project but outside build/.

## Derate short of 5 % in the last digits

With the derate printed in six significant digits, the derate row read 4.99999 % and missed its bar of 5 %. OpenSTA keeps delays in single precision, so the ratio of a derated to a plain arrival is off by about 1e-7 (4.999987 % late and 4.999995 % early at the slow corner). The figure is now printed to 0.001 %, well above that rounding and well below any derate that would be set by mistake.
