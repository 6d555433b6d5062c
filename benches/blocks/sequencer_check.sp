sequencer check, three lines into 20 fF
.include $ROOT/build/seq/sequencer.sp
.param load=20f

vddd vddd 0 {vdd}
xsequencer vddd 0 rst rstd clamp intg sh line sequencer
xloadrst rst 0 cparasitic c={load}
xloadrstd rstd 0 cparasitic c={load}
xloadclamp clamp 0 cparasitic c={load}
xloadintg intg 0 cparasitic c={load}
xloadsh sh 0 cparasitic c={load}
xloadline line 0 cparasitic c={load}

.options method=gear reltol=1e-4
.save v(vddd) v(rst) v(rstd) v(clamp) v(intg) v(sh) v(line)

.control
set num_threads=1
tran 10n 193.05u 0 20n
rusage time
rusage tranpoints
let half = v(vddd)[0] / 2
set half = "$&half"

* expected edges, in lines from 1 us with the count in microseconds
compose rising values 0 1 1 0 0 1 0 1 1 0 0 1
compose first values 1 1 1 2 1 2 1 2 1 2 1 2
compose last values 4 3 3 3 3 3 3 3 3 3 3 4
compose offset values 0 59 14.1 0.1 13.5 0.2 14 0.2 13.8 0.2 0.1 0

* d_cosim delays every phase alike, so edges are placed against the first hold
meas tran line_start when v(sh)=$half fall=1
let shift = line_start - 1u

* edge times and counts
let edges_off = 0
let edges = 0
let delay_max = 0
let i = 0
foreach signal sh sh intg intg rst rst clamp clamp rstd rstd line line
  let number = first[i]
  let index = 1
  while number le last[i]
    let expected = 1u + (number - 1) * 64u + offset[i] * 1u
    let edge = -1
    if rising[i] gt 0
      meas tran edge when v($signal)=$half rise=$&index
    else
      meas tran edge when v($signal)=$half fall=$&index
    end
    let delay = edge - expected - shift
    if (delay lt -1n) + (delay gt 2n) gt 0
      let edges_off = edges_off + 1
      echo "misplaced $signal edge $&index at $&edge"
    end
    if delay gt delay_max
      let delay_max = delay
    end
    let number = number + 1
    let index = index + 1
    let edges = edges + 1
  end
  let i = i + 1
end

* transitions against the expected count
let transitions = 0
foreach signal rst rstd clamp intg sh line
  let above = v($signal) gt $half
  let points = length(above)
  let change = abs(above[1,points - 1] - above[0,points - 2])
  let transitions = transitions + mean(change) * length(change)
end
let edges_off = edges_off + abs(transitions - edges)

* line timing
meas tran line_next when v(sh)=$half fall=4
meas tran clamp_open when v(clamp)=$half fall=1
meas tran hold_start when v(sh)=$half fall=2
let line_start_us = line_start * 1e6
let line_us = (line_next - line_start) / 3 * 1e6
let window_us = (hold_start - clamp_open) * 1e6
let delay_max_ns = delay_max * 1e9
let shift_ns = shift * 1e9
echo "line_start_us = $&line_start_us"
echo "line_us = $&line_us"
echo "window_us = $&window_us"
echo "edges = $&edges"
echo "transitions = $&transitions"
echo "cosim_shift_ns = $&shift_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "edges_off = $&edges_off"
.endc
.end
