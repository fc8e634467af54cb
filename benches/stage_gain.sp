* stage skew gain: eight drawn stages, b behind a by +20 ps on one rising edge and -20 ps on the next

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Sources, 50 ps ramps through about the on-resistance of a stage switch. Both paths fall
* together between the two measured rising edges.
.param skew=20p tedge=50p rsource=2k
.param rise1=200p fall1=3.2n rise2=6.2n
vsrca srca vss pwl(0 0 {rise1} 0 {rise1+tedge} {vdd} {fall1} {vdd} {fall1+tedge} 0
+ {rise2} 0 {rise2+tedge} {vdd})
vsrcb srcb vss pwl(0 0 {rise1+skew} 0 {rise1+skew+tedge} {vdd} {fall1} {vdd} {fall1+tedge} 0
+ {rise2-skew} 0 {rise2-skew+tedge} {vdd})
rsrca srca ina {rsource}
rsrcb srcb inb {rsource}

* chain under test, straight and crossed in turn, so that each path passes both halves
xstage0 ina inb a1 b1 vss vdd vss stage
xstage1 a1 b1 a2 b2 vdd vdd vss stage
xstage2 a2 b2 a3 b3 vss vdd vss stage
xstage3 a3 b3 a4 b4 vdd vdd vss stage
xstage4 a4 b4 a5 b5 vss vdd vss stage
xstage5 a5 b5 a6 b6 vdd vdd vss stage
xstage6 a6 b6 a7 b7 vss vdd vss stage
xstage7 a7 b7 outa outb vdd vdd vss stage

* load: the next stage of the array
xnext outa outb nexta nextb vss vdd vss stage

.control
set num_threads=1
save ina inb outa outb
tran 1p 9n

let half = @vsup[dc] / 2
let edge = 1
while edge le 2
  let in_a = -1
  let in_b = -1
  let out_a = -1
  let out_b = -1
  meas tran in_a when v(ina)=$&half rise=$&edge
  meas tran in_b when v(inb)=$&half rise=$&edge
  meas tran out_a when v(outa)=$&half rise=$&edge
  meas tran out_b when v(outb)=$&half rise=$&edge
  if in_a < 0 | in_b < 0 | out_a < 0 | out_b < 0
    echo "Error: rising edge $&edge did not cross half the supply at both ends"
    quit
  end
  let skew_in_ps = (in_b - in_a) * 1e12
  let skew_out_ps = (out_b - out_a) * 1e12
  let delay_ps = (out_a - in_a) * 1e12
  echo "rising edge $&edge: $&skew_in_ps ps in, $&skew_out_ps ps out, $&delay_ps ps through the chain"
  let gain = skew_out_ps / skew_in_ps
  echo "gain = $&gain"
  let edge = edge + 1
end
.endc

.end
