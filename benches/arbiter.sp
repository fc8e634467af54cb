* arbiter dead zone: edges found by bisection on the skew between a and b

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vgnd vss 0 0

* Edge times of the two sources. skew is the applied delay of b behind a. The figures use the
* skew measured at the 50 % crossings of outa and outb, where the two paths end, so that the
* isolation buffers count in the decision point. The same trials are also written with the
* skew at a and b, the arbiter's own inputs.
.param skew=0 tstart=150p tedge=50p rsource=2k

* sources, a 50 ps ramp through about the output resistance of a stage buffer
vsrca srca vss pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
vsrcb srcb vss pwl(0 0 {tstart+skew} 0 {tstart+skew+tedge} {vdd})
rsrca srca ina {rsource}
rsrcb srcb inb {rsource}

* last array stage, drawn, straight, and the arbiter's own buffers
xlast ina inb outa outb vss vdd vss stage
xisolatea outa a vdd vss isobuf
xisolateb outb b vdd vss isobuf

* device under test
xdut a b q1 q2 vdd vss arbiter

* launched loop gate, its return route and the parity switch, straight, as in the core
xgate outa outb vdd vdd gatea gateb vdd vss loopgate
croutea gatea vss 12.6f
crouteb gateb vss 12.6f
xparity gatea gateb loopa loopb vss vdd vss tgswitch

* controller buffers on the array outputs and the arbiter outputs
xosca osca outa vddd vss sg13g2_buf_1
xoscb oscb outb vddd vss sg13g2_buf_1
xreada read1 q1 vddd vss sg13g2_buf_1
xreadb read2 q2 vddd vss sg13g2_buf_1

* Both outputs start high, a pair that no decision leaves, so an unwritten slave shows.
* The master stages are set by the low inputs, so the operating point holds no open latch.
.ic v(q1)={vdd} v(q2)={vdd}

.control
set num_threads=1
save outa outb a b q1 q2 vdd

* search state, kept in the constant plot across runs
let skew_applied = 0
let skew_ps = 0
let supply = 0
let half = 0
let ta = 0
let tb = 0
let touta = 0
let toutb = 0
let skew_inputs_ps = 0
let level1 = 0
let level2 = 0
let late1 = 0
let late2 = 0
let trial = 0
let width1 = 0
let width2 = 0
let done1 = 0
let done2 = 0
let pick = 0
let target = 0
let slope = 0
let lo1 = 0
let hi1 = 0
let lo2 = 0
let hi2 = 0
let lo1_applied = 0
let hi1_applied = 0
let lo2_applied = 0
let hi2_applied = 0

* Bracket ends in measured skew (ps) with their applied skew (s). q1 is low at lo1 and high
* at hi1, q2 is high at lo2 and low at hi2. An end that no trial has set stays at 1000 ps.
let lo1 = -1000
let hi1 = 1000
let lo2 = -1000
let hi2 = 1000

echo "skew_ps,q1_v,q2_v,supply_v" > arbiter_trials.csv
echo "skew_ps,q1_v,q2_v,supply_v" > arbiter_trials_inputs.csv

* Trials 0 and 1 sit at the bracket ends. Each later trial halves the wider of the two
* brackets until both are below 0.1 ps. Its applied skew is interpolated from the applied
* and measured skews of the bracket ends, since outa and outb differ from the sources by the
* delay of their own buffers.
while trial < 40
  if trial = 0
    let skew_applied = -100e-12
  end
  if trial = 1
    let skew_applied = 100e-12
  end
  if trial > 1
    let width1 = hi1 - lo1
    let width2 = hi2 - lo2
    if abs(lo1) > 999 | abs(hi1) > 999 | abs(lo2) > 999 | abs(hi2) > 999
      echo "the first two trials do not bracket both edges, the search stops"
      break
    end
    if width1 < 0.1
      let done1 = 1
    end
    if width2 < 0.1
      let done2 = 1
    end
    if (done1 = 1) & (done2 = 1)
      break
    end
    let pick = 1
    if width2 > width1
      let pick = 2
    end
    if done1 = 1
      let pick = 2
    end
    if done2 = 1
      let pick = 1
    end
    if pick = 1
      let target = (lo1 + hi1) / 2
      let slope = (hi1_applied - lo1_applied) / (hi1 - lo1)
      let skew_applied = lo1_applied + slope * (target - lo1)
    else
      let target = (lo2 + hi2) / 2
      let slope = (hi2_applied - lo2_applied) / (hi2 - lo2)
      let skew_applied = lo2_applied + slope * (target - lo2)
    end
  end

  alterparam skew = $&skew_applied
  reset
  tran 3p 3n

  * A failed measure keeps its last value, so each is cleared first and checked after.
  let supply = -1
  let ta = -1
  let tb = -1
  let touta = -1
  let toutb = -1
  let level1 = -1
  let level2 = -1
  let late1 = -1
  let late2 = -1
  meas tran supply find v(vdd) at=50p
  if supply < 0
    echo "Error: the supply was not read"
    quit
  end
  let half = supply / 2
  meas tran ta when v(a)=$&half rise=1
  meas tran tb when v(b)=$&half rise=1
  meas tran touta when v(outa)=$&half rise=1
  meas tran toutb when v(outb)=$&half rise=1
  meas tran level1 find v(q1) at=2.7n
  meas tran level2 find v(q2) at=2.7n
  meas tran late1 find v(q1) at=2.9n
  meas tran late2 find v(q2) at=2.9n
  if ta < 0
    echo "Error: a never crossed half the supply"
    quit
  end
  if tb < 0
    echo "Error: b never crossed half the supply"
    quit
  end
  if touta < 0
    echo "Error: outa never crossed half the supply"
    quit
  end
  if toutb < 0
    echo "Error: outb never crossed half the supply"
    quit
  end
  if level1 < -0.5
    echo "Error: q1 was not read"
    quit
  end
  if level2 < -0.5
    echo "Error: q2 was not read"
    quit
  end

  * An output that still moves between the two reads is not settled.
  if abs(late1 - level1) > 0.1 * supply
    echo "Error: q1 still settling at the end of trial $&trial"
    quit
  end
  if abs(late2 - level2) > 0.1 * supply
    echo "Error: q2 still settling at the end of trial $&trial"
    quit
  end

  let skew_ps = (toutb - touta) * 1e12
  echo "$&skew_ps,$&late1,$&late2,$&supply" >> arbiter_trials.csv
  let skew_inputs_ps = (tb - ta) * 1e12
  echo "$&skew_inputs_ps,$&late1,$&late2,$&supply" >> arbiter_trials_inputs.csv

  * narrow the brackets that this trial falls inside
  if skew_ps > lo1
    if skew_ps < hi1
      if late1 > half
        let hi1 = skew_ps
        let hi1_applied = skew_applied
      else
        let lo1 = skew_ps
        let lo1_applied = skew_applied
      end
    end
  end
  if skew_ps > lo2
    if skew_ps < hi2
      if late2 > half
        let lo2 = skew_ps
        let lo2_applied = skew_applied
      else
        let hi2 = skew_ps
        let hi2_applied = skew_applied
      end
    end
  end

  * The measured skew carries some 0.05 ps of numerical noise, so a trial can land outside
  * the bracket that it was aimed at. That edge is then as close as the run resolves it.
  if trial > 1
    if (pick = 1) & (hi1 - lo1 >= width1)
      let done1 = 1
    end
    if (pick = 2) & (hi2 - lo2 >= width2)
      let done2 = 1
    end
  end

  destroy $curplot
  let trial = trial + 1
end

let width1 = hi1 - lo1
let width2 = hi2 - lo2
if width1 > 0.3 | width2 > 0.3
  echo "Error: the search ended with an edge bracket of $&width1 ps and $&width2 ps"
end
echo "arbiter_trials = $&trial"
.endc

.end
