* line timing of the sequencer, shared by every transient bench and script
* line 1 starts at first when SH falls; every bench reads the held output 2 us after a hold
.param clock=100n first=1u line=64u read=2u
.csparam first={first} line={line} read={read}

* within a line: the 50 us integration from CLAMP's fall, OUT settled after it, the reset search window's
* end before RST opens, and the dark-current null in the middle of the integration
* Dark current is read from 20 us, once the loop has taken back CLAMP's charge at every corner (about 4 us
* at ss_cold), to 58 us, so that the span is centred on the integration and a linear drift reads as its mean.
.param start=14u window=50u settled=16u reset_read=13u null_from=28u null_to=40u dark_from=20u dark_to=58u
.csparam start={start} window={window} settled={settled} reset_read={reset_read} null_from={null_from} null_to={null_to}
.csparam dark_from={dark_from} dark_to={dark_to}

* time the leakage bench disconnects the pair, past every run elsewhere
.param disconnect=1
