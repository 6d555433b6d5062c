throic frame bench, a short stand-in
.save v(aout) v(xcol.out)
.control
run
wrdata frame_wave.txt v(xcol.out) v(aout)
.endc
.end
