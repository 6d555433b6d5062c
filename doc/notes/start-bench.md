# Start-up bench

The bench start powers the whole column from 0 V on a 1 ms ramp of VDD with the co-simulated sequencer running from the start, then reads a dark line and a line at 8 nA, and the same two lines again once the column has settled. Its figure start_mv is the larger of the two distances between a first line and its settled copy, in mV, and the row column_start holds it at every corner at -40 C over 30 mismatch samples. It is a command bench (benches/start.py) that writes three decks into its run folder and runs each one in its own ngspice process.

| run | analysis | result |
|---|---|---|
| search | line 1's search window at the corner, VDD steady | VGI and VGS for 50 mV on the active bolometer and no net current at S |
| loop | DC, the reference's loop broken at the gate of Mratio by a source swept from 0 to 0.6 V | every operating point of the reference with the whole column on PB and NB |
| ramp | transient from 0 V | PB and NB at the end of the ramp, the held lines |

A search cannot run during a ramp, so the ramp run holds the pins at what the search found, as the camera's DACs would. The three decks instantiate the same devices in the same order, so that a mismatch sample draws the same values in each. The bench reads the threshold shifts of three reference devices in every deck and stops when they differ.

## Supplies and pins

VDD, the logic supply of the phase buffers, VDET and every pin driven by the camera (VS, VREF, VRST, VGI, VGS and the trim code) follow one ramp, each scaled to its own level through the source impedance that the other benches use. A pin held at its level while VDD is still at 0 V would forward-bias the junctions of the PMOS drains on it and feed the column through its n-wells, which a camera must not do. CAL is open with its 2 pF pad, as it is in use.

## Lines

The first line read is the first one that starts after the ramp has ended (line 17, the ramp ending at 1.0 ms). Five lines follow the ramp.

| line | bench current | role |
|---|---|---|
| 17 | off | first dark line |
| 18 | 8 nA | first signal line |
| 19 | off | spare, so that the settled dark line follows a dark line as the first one does |
| 20 | off | settled dark line |
| 21 | 8 nA | settled signal line |

The bench current steps on 5 us into its line's reset and off 5 us into the next reset, which keeps it clear of every edge of the reset. Each held output is read 2 us after the hold that ends its line, and each hold and CLAMP edge is found from the phase itself after the ramp, so that a change of the sequencer's counts or of the d_cosim delay needs no change here. In a trial with CAL driven (tt sample 1), the spare line differed from the settled dark line by 25 uV, which is the line-to-line memory that the spare line keeps out of the figure.

The reference's NB at the end of the ramp must lie within 5 mV of the highest operating point of the broken loop, or the bench stops. The loop of every run so far has one operating point, and NB after the ramp sits on it.

## Samples

The row's 30 samples were run at ss_cold and at tt (`signoff sim signoff/throic.toml start --corner CORNER -j 2`, extracted core). Every sample started, its reference's loop had one operating point, and NB after the ramp lay on it. Every sample missed column_start, for the reason given in the Calibration pad after power-up note.

| corner at -40 C | NB after the ramp less the operating point, largest (mV) | start_mv (mV) | CPU a sample (s) |
|---|---|---|---|
| ss_cold | 0.11 | 5.36 to 5.52 | 61 to 83 |
| tt | 0.15 | 5.34 to 5.44 | 101 to 117 |

The 30 samples at ff_hot were not run.

## Step and co-simulation delay

d_cosim runs Icarus only on accepted analog steps, so its delay must be at least the largest analog step. A delay of one clock period or more drops phase edges. A sequencer deck run for 1.3 ms kept all 240 edges of the first 20 lines at delays of 50, 75 and 90 ns, each shifted by the delay within 1.4 ns, while at 200 ns a whole SH pulse was lost within three lines and at 300 ns the first INTG fall went. A step longer than the delay (1 us against 90 ns) gave 134 time reversals in Icarus. The bench therefore runs at a 90 ns step with a 90 ns delay, taken from the built sequencer with only its delay changed.

## Cost

The table gives the CPU seconds of one sample without mismatch on the extracted core, as the bench reports them for each run.

| corner at -40 C | search | loop | ramp |
|---|---|---|---|
| tt | 2.6 | 2.4 | 105 |
| ss_cold | 2.4 | 2.6 | 67 |
| ff_hot | 2.7 | 2.7 | 162 |

Two things set the ramp's cost, whose matrix loads took 154 of its 175 s at ff_hot. The 90 ns step puts at least 711 steps in every line, and the phase edges bring that to about 1,550. The op-amp oscillates at a few MHz while VDD passes through 0.68 to 0.83 V at tt and 0.34 to 0.68 V at ff_hot, with the gate of its nulling transistor near VSS, and the solver follows it with steps of a few ns, 13,000 accepted steps at tt and 33,000 at ff_hot out of 41,600 and 56,500. The oscillation ends before VDD reaches 0.85 V and leaves no trace in the lines after the ramp.

Thirty samples at three corners take about 2.9 hours of CPU, 22 minutes on 8 cores. A step cannot grow past the clock period, so the bench gets cheaper only when the op-amp stays stable at low supply.

## Truncation-error factor

ngspice lowers trtol from 7 to 1 once XSPICE devices are present. Setting it back to 7 for the ramp (`set xtrtol=7`) halved the ramp's CPU time at tt and -40 C, moved the held lines by at most 0.12 mV and left the first and settled dark lines within 0.012 mV of each other. In the clean-clone run of `.ci/run` at commit 339c22c, though, two of the 90 column_start samples stopped with 'timestep too small' during the ramp (tt sample 1 at 0.527 ms, near 0.63 V of VDD, where the op-amp oscillates). The ramp runs at trtol 1 again, as in the 30-sample runs at tt and ss_cold above, which all completed.

A 30-sample run at tt after that (`signoff sim signoff/throic.toml start --corner tt --at temp=-40 --samples 30`, at trtol 1, CAL held at VS) gave at most 0.023 mV in 29 samples, and sample 1 stopped again with 'timestep too small' on node vdd at 0.527 ms, so the stop does not come from trtol. The ramp there passes through the op-amp's oscillation near 0.63 V of VDD. column_start stands in signoff/pending until the bench converges through it.
