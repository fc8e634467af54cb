* gain: skew gain per pass of the nominal core, launch skewed against itself

.include $ROOT/spice/core.spice
.include $ROOT/spice/sor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param skew = 0
.param launch_at = 300p

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vgnd vss 0 0

* launch through the core's launch buffer on each side, b shifted by the bench skew
vlauncha launcha_source vss pwl(0 0 {launch_at} 0 {launch_at + 50p} {vddd})
vlaunchb launchb_source vss pwl(0 0 {launch_at + skew} 0 {launch_at + skew + 50p} {vddd})
rlauncha launcha_source launcha_in 200
rlaunchb launchb_source launchb_in 200
xlauncha launcha launcha_in vddd vss sg13g2_buf_8
xlaunchb launchb launchb_in vddd vss sg13g2_buf_8

* Challenge 0xA670F1CD with odd weight, so par = 1 and the parity switch crosses
vhigh high_source vss {vddd}
rhigh high_source high 1k
rlow low vss 1k
xc0 c0 high vddd vss sg13g2_buf_2
xc1 c1 low vddd vss sg13g2_buf_2
xc2 c2 high vddd vss sg13g2_buf_2
xc3 c3 high vddd vss sg13g2_buf_2
xc4 c4 low vddd vss sg13g2_buf_2
xc5 c5 low vddd vss sg13g2_buf_2
xc6 c6 high vddd vss sg13g2_buf_2
xc7 c7 high vddd vss sg13g2_buf_2
xc8 c8 high vddd vss sg13g2_buf_2
xc9 c9 low vddd vss sg13g2_buf_2
xc10 c10 low vddd vss sg13g2_buf_2
xc11 c11 low vddd vss sg13g2_buf_2
xc12 c12 high vddd vss sg13g2_buf_2
xc13 c13 high vddd vss sg13g2_buf_2
xc14 c14 high vddd vss sg13g2_buf_2
xc15 c15 high vddd vss sg13g2_buf_2
xc16 c16 low vddd vss sg13g2_buf_2
xc17 c17 low vddd vss sg13g2_buf_2
xc18 c18 low vddd vss sg13g2_buf_2
xc19 c19 low vddd vss sg13g2_buf_2
xc20 c20 high vddd vss sg13g2_buf_2
xc21 c21 high vddd vss sg13g2_buf_2
xc22 c22 high vddd vss sg13g2_buf_2
xc23 c23 low vddd vss sg13g2_buf_2
xc24 c24 low vddd vss sg13g2_buf_2
xc25 c25 high vddd vss sg13g2_buf_2
xc26 c26 high vddd vss sg13g2_buf_2
xc27 c27 low vddd vss sg13g2_buf_2
xc28 c28 low vddd vss sg13g2_buf_2
xc29 c29 high vddd vss sg13g2_buf_2
xc30 c30 low vddd vss sg13g2_buf_2
xc31 c31 high vddd vss sg13g2_buf_2
xpar par high vddd vss sg13g2_buf_2

* device under test
xcore launcha launchb par c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 outa outb q1 q2 vdd vss core

* controller buffers on the oscillator outputs
xosca osca outa vddd vss sg13g2_buf_1
xoscb oscb outb vddd vss sg13g2_buf_1

* The transient starts from the idle state (uic), because Newton's method on the array
* needs thousands of iterations and the latches would start between the rails.
.ic v(launcha)=0 v(launchb)=0 v(par)={vddd}
.ic v(c0)={vddd} v(c1)=0 v(c2)={vddd} v(c3)={vddd} v(c4)=0 v(c5)=0 v(c6)={vddd} v(c7)={vddd}
+ v(c8)={vddd} v(c9)=0 v(c10)=0 v(c11)=0 v(c12)={vddd} v(c13)={vddd} v(c14)={vddd} v(c15)={vddd}
+ v(c16)=0 v(c17)=0 v(c18)=0 v(c19)=0 v(c20)={vddd} v(c21)={vddd} v(c22)={vddd} v(c23)=0
+ v(c24)=0 v(c25)={vddd} v(c26)={vddd} v(c27)=0 v(c28)=0 v(c29)={vddd} v(c30)=0 v(c31)={vddd}
.include $ROOT/benches/idle_mixed.spice

.control
set num_threads=1
save v(vdd) v(launcha) v(launchb) v(outa) v(outb)
let half = @vsup[dc] / 2
let held = vector(16)
let slot = 0
let index = 0

foreach skew_ps 5 -5 20 -20
  let value = $skew_ps * 1e-12
  alterparam skew = $&value
  reset
  delete all

  * Four passes, each stop at the end of one. On the schematic array a 4 ps step read the
  * gains within 0.005 of a 1 ps step at tt and a 10 ps step was off by 0.04. On the drawn
  * stage the 1 ps runs of the corner crossings differ from it by up to 0.012.
  stop when v(outa) lt 0.3
  tran 4p 40n uic
  let pass_end = time[length(time) - 1]
  if pass_end lt 39n
    delete all
    stop when v(outa) gt 0.9
    resume
  end
  let pass_end = time[length(time) - 1]
  if pass_end lt 39n
    delete all
    stop when v(outa) lt 0.3
    resume
  end
  let pass_end = time[length(time) - 1]
  if pass_end lt 39n
    delete all
    stop when v(outa) gt 0.9
    resume
  end
  let pass_end = time[length(time) - 1]
  if pass_end lt 39n
    delete all
    stop when v(outb) gt 0.9
    resume
  end
  delete all

  * The uic start rings for a few ps, and at tt with the 4 ps step the launch nets once crossed
  * half the supply on their way down, so every edge is taken from 150 ps on.
  meas tran launch_a when v(launcha)=$&half rise=1 td=150p
  meas tran launch_b when v(launchb)=$&half rise=1 td=150p
  meas tran fall_a1 when v(outa)=$&half fall=1 td=150p
  meas tran fall_b1 when v(outb)=$&half fall=1 td=150p
  meas tran rise_a1 when v(outa)=$&half rise=1 td=150p
  meas tran rise_b1 when v(outb)=$&half rise=1 td=150p
  meas tran fall_a2 when v(outa)=$&half fall=2 td=150p
  meas tran fall_b2 when v(outb)=$&half fall=2 td=150p
  meas tran rise_a2 when v(outa)=$&half rise=2 td=150p
  meas tran rise_b2 when v(outb)=$&half rise=2 td=150p
  let skew0 = launch_b - launch_a
  let skew1 = fall_b1 - fall_a1
  let skew2 = rise_b1 - rise_a1
  let skew3 = fall_b2 - fall_a2
  let skew4 = rise_b2 - rise_a2
  * The parity switch crosses ahead of the odd array, so the route launched at launcha ends
  * at outa on the first pass.
  let gain1 = skew1 / skew0
  let gain2 = skew2 / skew1
  let gain3 = skew3 / skew2
  let gain4 = skew4 / skew3
  let input_ps = skew0 * 1e12
  let pass_ns = (fall_a2 - fall_a1) / 2 * 1e9
  echo "launch_skew_ps_case$&index = $&input_ps"
  echo "gain_fall1_case$&index = $&gain1"
  echo "gain_rise2_case$&index = $&gain2"
  echo "gain_fall3_case$&index = $&gain3"
  echo "gain_rise4_case$&index = $&gain4"
  echo "pass_ns_case$&index = $&pass_ns"

  let held[slot] = gain1
  let held[slot + 1] = gain2
  let held[slot + 2] = gain3
  let held[slot + 3] = gain4
  let slot = slot + 4
  let index = index + 1
end

let gain_min = vecmin(held)
let gain_max = vecmax(held)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
rusage time
.endc
.end
