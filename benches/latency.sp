* atrloopkey latency from start to done at the maximum count
.include $ROOT/spice/sor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/benches/harness.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/puf_ctrl_cosim.so" delay=1p

* The transient starts from the idle state (uic), because the operating point of the
* array fails and its fallback leaves the arbiter latches between the rails.
.include $ROOT/benches/idle_reset.spice

* Without mismatch the two routes are equal, the phase stays inside the dead zone and the
* controller runs to the largest n_max that its inputs allow.
.control
set num_threads=1
alterparam nmin = 4
alterparam nmax = 7
reset
save v(start) v(done) v(unreliable) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
let half = @vddd[dc] / 2
let level = @vddd[dc] * 0.9
stop when v(done) gt $&level
tran 10p 300n uic

meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let last = length(time) - 1
let unreliable = v(unreliable)[last] gt half
let count = (v(count0)[last] gt half) + 2 * (v(count1)[last] gt half) + 4 * (v(count2)[last] gt half)
let count = count + 8 * (v(count3)[last] gt half) + 16 * (v(count4)[last] gt half) + 32 * (v(count5)[last] gt half)
echo "count = $&count"
echo "unreliable = $&unreliable"
if unreliable and count eq 7
  let latency_ns = (done_time - start_time) * 1e9
  echo "latency_ns = $&latency_ns"
else
  echo "no flag at count 7, so no latency figure"
end
rusage time
.endc
.end
