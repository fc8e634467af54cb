* atrloopkey whole loop with the controller, two challenges
.include $ROOT/spice/sor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/benches/harness.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/puf_ctrl_cosim.so" delay=1p

* The transient starts from the idle state (uic), because the operating point of the
* array fails and its fallback leaves the arbiter latches between the rails.
.include $ROOT/benches/idle_reset.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outa) v(outb) v(launch) v(q1) v(q2)
+ v(xcore.xarbiter.datawin1) v(xcore.xarbiter.clockwin1) v(xcore.xarbiter.datawin2) v(xcore.xarbiter.clockwin2)
+ v(done) v(response) v(unreliable) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) i(vdd)
let supply = @vdd[dc]
let half = @vddd[dc] / 2
let level = @vddd[dc] * 0.9
let failures = 0
let energy_sum = 0
let off_rail = 0
let index = 0

while index lt 2
  * case 1 applies challenge 0xbb67ae85, with odd parity
  if index gt 0
    alterparam b0 = 1
    alterparam b1 = 0
    alterparam b2 = 1
    alterparam b3 = 0
    alterparam b4 = 0
    alterparam b5 = 0
    alterparam b6 = 0
    alterparam b7 = 1
    alterparam b8 = 0
    alterparam b9 = 1
    alterparam b10 = 1
    alterparam b11 = 1
    alterparam b12 = 0
    alterparam b13 = 1
    alterparam b14 = 0
    alterparam b15 = 1
    alterparam b16 = 1
    alterparam b17 = 1
    alterparam b18 = 1
    alterparam b19 = 0
    alterparam b20 = 0
    alterparam b21 = 1
    alterparam b22 = 1
    alterparam b23 = 0
    alterparam b24 = 1
    alterparam b25 = 1
    alterparam b26 = 0
    alterparam b27 = 1
    alterparam b28 = 1
    alterparam b29 = 1
    alterparam b30 = 0
    alterparam b31 = 1
    reset
  end
  delete all
  stop when v(done) gt $&level
  tran 10p 300n uic

  * phase at the first two falling arrivals and the first rising one
  meas tran fall_a1 when v(outa)=$&half fall=1
  meas tran fall_b1 when v(outb)=$&half fall=1
  meas tran fall_a2 when v(outa)=$&half fall=2
  meas tran fall_b2 when v(outb)=$&half fall=2
  meas tran rise_a1 when v(outa)=$&half rise=1
  meas tran rise_b1 when v(outb)=$&half rise=1
  let dosc = (fall_a2 - fall_b2) - (fall_a1 - fall_b1)
  let phase1 = rise_a1 - rise_b1
  let offset = phase1 - dosc

  * array outputs for the datasheet's phase plot
  if index eq 0
    wrdata phase_case0.txt v(outa) v(outb)
  else
    wrdata phase_case1.txt v(outa) v(outb)
  end

  * result at done
  let last = length(time) - 1
  let finished = v(done)[last] gt half
  let response = v(response)[last] gt half
  let unreliable = v(unreliable)[last] gt half
  let count = (v(count0)[last] gt half) + 2 * (v(count1)[last] gt half) + 4 * (v(count2)[last] gt half)
  let count = count + 8 * (v(count3)[last] gt half) + 16 * (v(count4)[last] gt half) + 32 * (v(count5)[last] gt half)
  let decided = finished * (1 - unreliable)
  let wrong_sign = decided * (response * (dosc gt 0) + (1 - response) * (dosc lt 0))
  let failures = failures + (1 - finished) + wrong_sign

  * arbiter outputs and race nodes at launch, distance from the nearer rail
  let latch = vector(6)
  meas tran latch_q1 find v(q1) when v(launch)=$&half rise=1
  meas tran latch_q2 find v(q2) when v(launch)=$&half rise=1
  meas tran latch_data1 find v(xcore.xarbiter.datawin1) when v(launch)=$&half rise=1
  meas tran latch_clock1 find v(xcore.xarbiter.clockwin1) when v(launch)=$&half rise=1
  meas tran latch_data2 find v(xcore.xarbiter.datawin2) when v(launch)=$&half rise=1
  meas tran latch_clock2 find v(xcore.xarbiter.clockwin2) when v(launch)=$&half rise=1
  let latch[0] = latch_q1
  let latch[1] = latch_q2
  let latch[2] = latch_data1
  let latch[3] = latch_clock1
  let latch[4] = latch_data2
  let latch[5] = latch_clock2
  let distance = latch * (latch lt supply / 2) + (supply - latch) * (latch ge supply / 2)
  let worst = vecmax(distance)
  let off_rail = worst * (worst gt off_rail) + off_rail * (worst le off_rail)

  * analog supply energy from launch to done
  meas tran launch_time when v(launch)=$&half rise=1
  meas tran done_time when v(done)=$&half rise=1
  meas tran charge integ i(vdd) from=launch_time to=done_time
  let energy = -charge * supply
  let energy_sum = energy_sum + energy

  let dosc_ps = dosc * 1e12
  let offset_ps = offset * 1e12
  let passes = 2 * count + 1
  let energy_case_pj = energy * 1e12
  echo "dosc_ps_case$&index = $&dosc_ps"
  echo "s_ps_case$&index = $&offset_ps"
  echo "count_case$&index = $&count"
  echo "passes_case$&index = $&passes"
  echo "response_case$&index = $&response"
  echo "unreliable_case$&index = $&unreliable"
  echo "finished_case$&index = $&finished"
  echo "energy_pj_case$&index = $&energy_case_pj"
  let index = index + 1
end

let energy_pj = energy_sum / 2 * 1e12
echo "failures = $&failures"
echo "energy_pj = $&energy_pj"
* printed in full, because the latches sit a few microvolts from the rails in every sample
let start_off_rail_mv = off_rail * 1e3
print start_off_rail_mv
rusage time
.endc
.end
