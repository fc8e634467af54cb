* loop gate skew gain: fba/fbb skewed by +20 and -20 ps, rising and falling, measured at ina/inb
* drivers and loads are bench parts, taken from their schematics
.include $ROOT/build/xschem/tgswitch.spice
.include $ROOT/build/xschem/dbuf.spice
.include $ROOT/build/xschem/isobuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vgnd vss 0 0

* launch held high by the core's launch buffer for both inputs
xlaunch launch vddd vddd vss sg13g2_buf_8

* Feedback sources. Path b follows path a by skew on the first two edges and leads it by
* skew on the last two, so every edge direction is seen with both signs. The edges are 1.5 ns
* apart because at ss_cold the isolation buffer on fba and fbb ends its own transition about
* 800 ps after the feedback edge, and its kick back would enter the next measurement.
.param skew=20p tedge=50p rsource=2k
vsrca srca vss pwl(0 0 200p 0 {200p+tedge} {vdd} 1700p {vdd} {1700p+tedge} 0
+ 3200p 0 {3200p+tedge} {vdd} 4700p {vdd} {4700p+tedge} 0)
vsrcb srcb vss pwl(0 0 {200p+skew} 0 {200p+skew+tedge} {vdd} {1700p+skew} {vdd} {1700p+skew+tedge} 0
+ {3200p-skew} 0 {3200p-skew+tedge} {vdd} {4700p-skew} {vdd} {4700p-skew+tedge} 0)
rsrca srca fbsrca {rsource}
rsrcb srcb fbsrcb {rsource}

* last array stage on each path, as in the core
xfba fbsrca fba vdd vss dbuf
xfbb fbsrcb fbb vdd vss dbuf

* isolation and oscillator buffers
xisolatea fba arbitera vdd vss isobuf
xisolateb fbb arbiterb vdd vss isobuf
xosca osca fba vddd vss sg13g2_buf_1
xoscb oscb fbb vddd vss sg13g2_buf_1

* device under test
xdut fba fbb launch launch ina inb vdd vss loopgate

* return route and the parity switch, straight
cina ina vss 12.6f
cinb inb vss 12.6f
xparity ina inb paritya parityb vss vdd vss tgswitch

* first array stage, straight
xstage paritya parityb outa outb vss vdd vss tgswitch
xnexta outa nexta vdd vss dbuf
xnextb outb nextb vdd vss dbuf

.control
set num_threads=1
save fba fbb ina inb
tran 1p 6.2n

let half = @vsup[dc] / 2
let gain_min = 1e3
let gain_max = -1e3
let edge = 1
while edge le 4
  let fb_a = -1
  let fb_b = -1
  let in_a = -1
  let in_b = -1
  let count = floor((edge + 1) / 2)
  let odd = edge - 2 * floor(edge / 2)
  if odd = 1
    meas tran fb_a when v(fba)=$&half rise=$&count
    meas tran fb_b when v(fbb)=$&half rise=$&count
    meas tran in_a when v(ina)=$&half fall=$&count
    meas tran in_b when v(inb)=$&half fall=$&count
  else
    meas tran fb_a when v(fba)=$&half fall=$&count
    meas tran fb_b when v(fbb)=$&half fall=$&count
    meas tran in_a when v(ina)=$&half rise=$&count
    meas tran in_b when v(inb)=$&half rise=$&count
  end
  if fb_a < 0 | fb_b < 0 | in_a < 0 | in_b < 0
    echo "Error: edge $&edge did not cross half the supply on every net"
    quit
  end
  let skew_in_ps = (fb_b - fb_a) * 1e12
  let skew_out_ps = (in_b - in_a) * 1e12
  let gain = skew_out_ps / skew_in_ps
  if gain < gain_min
    let gain_min = gain
  end
  if gain > gain_max
    let gain_max = gain
  end
  echo "edge $&edge: skew $&skew_in_ps ps in, $&skew_out_ps ps out"
  echo "loopgate_gain = $&gain"
  let edge = edge + 1
end

echo "loopgate_gain_min = $&gain_min"
echo "loopgate_gain_max = $&gain_max"
.endc

.end
