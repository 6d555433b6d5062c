throic frame bench, a short stand-in that writes nothing
.save v(aout) v(xcol.out)
.control
run
.endc
.end
