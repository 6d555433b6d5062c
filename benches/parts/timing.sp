* line timing of the sequencer, shared by every transient bench and script
* line 1 starts at first when SH falls; every bench reads the held output 2 us after a hold
.param clock=100n first=1u line=64u read=2u
.csparam first={first} line={line} read={read}

* time the leakage bench disconnects the pair, past every run elsewhere
.param disconnect=1
