squarer power-up, input steps of +/-3 ib and of 120 nA into 1 pF on iin, each settled level held against the dc transfer

Vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vground vss 0 0
Ibias vdd ib dc {ib} pwl(0 0 1u {ib})
Iinput vdd input dc 0 pwl(0 0 20.5u 0 20.51u {0.06*ib} 26.5u {0.06*ib} 26.51u {3*ib} 46.5u {3*ib} 46.51u {2.94*ib}
+ 52.5u {2.94*ib} 52.51u {ib} 62.5u {ib} 62.51u {0.94*ib} 68.5u {0.94*ib} 68.51u 0 88.5u 0 88.51u {-ib} 98.5u {-ib}
+ 98.51u {-0.94*ib} 104.5u {-0.94*ib} 104.51u {-3*ib} 124.5u {-3*ib} 124.51u {-2.94*ib})
Vinput input iin 0
Cinput iin 0 1p
Voutput isq 0 0.1
Vscale scale 0 {ib}
X1 vdd vss iin ib isq squarer

.include squarer_nodesets.spice

* 1 Tohm from every node to ground gives a node that the cell leaves floating a dc path; without it the transfer
* bench found a state outside the supplies at sf, 27 C, 1.32 V, and the step run of a cell without bias took 60 s
* in place of 35 s
.option rshunt=1e12

* the operating point and the dc sweeps are reached by source stepping alone, as at power-up and as in the transfer
* bench's first route, since direct iteration from the nodesets put vs at -4.1 V in the dc sweeps on the schematic at
* fs, -40 C, 1.08 V
.option gminsteps=0 noopiter

* integrate with gear, since under trap the current through voutput alternates at every time step while every
* node is steady, and that reads as ripple
.option method=gear

.control

* dc levels, reached from iin = 0 as the transfer bench reaches them
op
set zero_dc = $&i(voutput)
set analyses = ( $curplot )
let ceiling = v(vdd) + 0.2
set ceiling = $&ceiling
let full = 9 * v(scale) / 8
set full = $&full
let stop = 3 * v(scale)
let step = v(scale) / 2
let back = -stop
let backstep = -step
set stop = $&stop
set step = $&step
set back = $&back
set backstep = $&backstep
let offset = 0.06 * v(scale)
let start = -offset
let end = stop - offset
let backstart = offset
let backend = back + offset
set start = $&start
set end = $&end
set backstart = $&backstart
set backend = $&backend
let gates = v(x1.g2) - v(x1.g1)
set zero_gates = $&gates
dc iinput 0 $stop $step
let last = i(voutput)[length(i(voutput)) - 1]
set positive_dc = $&last
let level = i(voutput)[2]
set plus_one_dc = $&level
set analyses = ( $analyses $curplot )
dc iinput 0 $back $backstep
let last = i(voutput)[length(i(voutput)) - 1]
set negative_dc = $&last
let level = i(voutput)[2]
set minus_one_dc = $&level
set analyses = ( $analyses $curplot )

* dc changes of the small steps, on the same sweeps of ib / 2 moved by 0.06 ib toward zero, so that they pass
* through the point that each small step reaches
* a sweep of ib / 50 held these points too, but with ib open every dc point fails gmin and source stepping and
* takes a pseudo-transient, and its 300 points took eight minutes a run
dc iinput $start $end $step
let last = i(voutput)[length(i(voutput)) - 1]
let change = last - $positive_dc
set plus_three_change = $&change
let change = i(voutput)[2] - $plus_one_dc
set plus_one_change = $&change
set changes = ( $curplot )
dc iinput $backstart $backend $backstep
let gates = v(x1.g2) - v(x1.g1)
let change = gates[0] - $zero_gates
set zero_change = $&change
let last = i(voutput)[length(i(voutput)) - 1]
let change = last - $negative_dc
set minus_three_change = $&change
let change = i(voutput)[2] - $minus_one_dc
set minus_one_change = $&change
set changes = ( $changes $curplot )

* a dc state with a named net outside the supplies is not the cell's, so the levels or the small steps' changes
* have no reference there; the ripple, the swing and the overshoot come from the transient and are still given
set dc_valid = 1
set nets = ( vs vd d1 d2 d3 sum x1 vk g1 g2 c vn y yo q vbp a1 a2 a3 ap ao m1 m2 t1 t2 tc te b3 m3 tp o1 o2 )
foreach analysis $analyses
  setplot $analysis
  foreach net $nets
    let highest = vecmax(v(x1.$net))
    let lowest = vecmin(v(x1.$net))
    if highest > $ceiling or lowest < -0.2
      echo "dc: v(x1.$net) lies between $&lowest V and $&highest V in $analysis, more than 0.2 V outside the supplies"
      set dc_valid = 0
    end
  end
end
set changes_valid = 1
foreach analysis $changes
  setplot $analysis
  foreach net $nets
    let highest = vecmax(v(x1.$net))
    let lowest = vecmin(v(x1.$net))
    if highest > $ceiling or lowest < -0.2
      echo "dc: v(x1.$net) lies between $&lowest V and $&highest V in $analysis, more than 0.2 V outside the supplies"
      set changes_valid = 0
    end
  end
end

* power-up and the zero window, then the small step at 0, +3 ib and its small step, +ib and its small step, 0,
* -ib and its small step, -3 ib and its small step; each window ends 0.5 us before the next step
tran 30n 130u
meas tran zero_ripple pp i(voutput) from=16u to=20u
meas tran positive_ripple pp i(voutput) from=42u to=46u
meas tran return_ripple pp i(voutput) from=84u to=88u
meas tran negative_ripple pp i(voutput) from=120u to=124u
meas tran zero_level avg i(voutput) from=16u to=20u
meas tran positive_level avg i(voutput) from=42u to=46u
meas tran return_level avg i(voutput) from=84u to=88u
meas tran negative_level avg i(voutput) from=120u to=124u

let ripples = vector(4)
let ripples[0] = zero_ripple
let ripples[1] = positive_ripple
let ripples[2] = return_ripple
let ripples[3] = negative_ripple
let ripple_na = vecmax(ripples) * 1e9

let misses = vector(4)
let misses[0] = abs(zero_level - ($zero_dc))
let misses[1] = abs(positive_level - ($positive_dc))
let misses[2] = abs(return_level - ($zero_dc))
let misses[3] = abs(negative_level - ($negative_dc))
let level_error_pct = vecmax(misses) / $full * 100

let swings = vector(2)
let swings[0] = positive_level - zero_level
let swings[1] = negative_level - return_level
let swing_pct = vecmin(swings) / $full * 100

let zero_level_ua = zero_level * 1e6
let positive_level_ua = positive_level * 1e6
let negative_level_ua = negative_level * 1e6
let positive_dc_ua = ($positive_dc) * 1e6
let negative_dc_ua = ($negative_dc) * 1e6
if $dc_valid
  print ripple_na level_error_pct swing_pct zero_level_ua positive_level_ua negative_level_ua positive_dc_ua negative_dc_ua
else
  echo "dc: no level_error_pct, since the dc levels come from a state outside the supplies"
  print ripple_na swing_pct zero_level_ua positive_level_ua negative_level_ua
end

* small steps: the mean over the microsecond before each, then its extremes and its mean over the last microsecond
let gates = v(x1.g2) - v(x1.g1)
meas tran before_zero avg gates from=19u to=20u
meas tran highest_zero max gates from=20.5u to=26u
meas tran lowest_zero min gates from=20.5u to=26u
meas tran settled_zero avg gates from=25u to=26u
meas tran before_plus_three avg i(voutput) from=45u to=46u
meas tran highest_plus_three max i(voutput) from=46.5u to=52u
meas tran lowest_plus_three min i(voutput) from=46.5u to=52u
meas tran settled_plus_three avg i(voutput) from=51u to=52u
meas tran before_plus_one avg i(voutput) from=61u to=62u
meas tran highest_plus_one max i(voutput) from=62.5u to=68u
meas tran lowest_plus_one min i(voutput) from=62.5u to=68u
meas tran settled_plus_one avg i(voutput) from=67u to=68u
meas tran before_minus_one avg i(voutput) from=97u to=98u
meas tran highest_minus_one max i(voutput) from=98.5u to=104u
meas tran lowest_minus_one min i(voutput) from=98.5u to=104u
meas tran settled_minus_one avg i(voutput) from=103u to=104u
meas tran before_minus_three avg i(voutput) from=123u to=124u
meas tran highest_minus_three max i(voutput) from=124.5u to=130u
meas tran lowest_minus_three min i(voutput) from=124.5u to=130u
meas tran settled_minus_three avg i(voutput) from=129u to=130u

* expected change of each small step
* the dc change of v(g2) - v(g1) is a few millivolts and that of isq 30 na to 90 na, so each has a floor below
* which a dead cell, whose dc change is near zero as well, still fails
let expected_zero = $zero_change
let expected_plus_three = $plus_three_change
let expected_plus_one = $plus_one_change
let expected_minus_one = $minus_one_change
let expected_minus_three = $minus_three_change
let floor_zero = 1m
let floor_plus_three = 10n
let floor_plus_one = 10n
let floor_minus_one = 10n
let floor_minus_three = 10n

* overshoot of each small step in % of its settled change
* a step that settles to less than half its expected change, or against it, reads 100 %; where the dc analyses
* are not the cell's, the floor alone is expected, in the direction of the settled change
if not $changes_valid
  echo "dc: each small step is held to its floor alone, since the dc changes come from a state outside the supplies"
end
let overshoot_pct = 0
foreach name zero plus_three plus_one minus_one minus_three
  let change = settled_$name - before_$name
  if $changes_valid
    let sense = (expected_$name gt 0) - (expected_$name lt 0)
    let expected = abs(expected_$name)
  else
    let sense = (change gt 0) - (change lt 0)
    let expected = 0
  end
  if expected < floor_$name
    let expected = floor_$name
  end
  let settled = sense * change
  let reach = (sense gt 0) * (highest_$name - before_$name) + (sense lt 0) * (before_$name - lowest_$name)
  let overshoot = 100
  if settled >= expected / 2
    let overshoot = (reach - settled) / settled * 100
  end
  let overshoot_{$name}_pct = overshoot
  if overshoot > overshoot_pct
    let overshoot_pct = overshoot
  end
end

print overshoot_pct overshoot_zero_pct overshoot_plus_three_pct overshoot_plus_one_pct overshoot_minus_one_pct
print overshoot_minus_three_pct
.endc
