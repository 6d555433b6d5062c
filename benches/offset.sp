throic offset bench, a warm-up and a dark line with the pair disconnected, trim code 16
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.param code=16 vgi_start=0.45 vgs_start=0.75
.param first=1u line=64u
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/open_pair.sp
ical cal 0 0

* copy of the follower's current source on the column's own bias
xfollower_copy follower_copy xcol.pb vdd vdd sg13_lv_pmos w=30u l=20u ng=6 m=1 as=9p ad=9p ps=62u pd=62u
vfollower_copy follower_copy 0 0.6

.options method=gear reltol=1e-4
.tran 20n {first + 2 * line + 3u}
.save v(aout) v(xcol.out) i(vfollower_copy)

.control
run
let first = 1u
let line = 64u
let read2 = first + 2 * line + 2u
meas tran held find v(aout) at=$&read2
meas tran follower find i(vfollower_copy) at=$&read2
let follower_ua = 1e6 * follower
echo "held_v = $&held"
echo "follower_bias_ua = $&follower_ua"
.endc
.end
