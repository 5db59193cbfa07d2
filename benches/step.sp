squarer power-up and input steps of +/-3 ib into 1 pF on iin, each settled level held against the dc transfer

Vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vground vss 0 0
Ibias vdd ib dc {ib} pwl(0 0 1u {ib})
Iinput vdd input dc 0 pwl(0 0 20.5u 0 20.51u {3*ib} 40.5u {3*ib} 40.51u 0 60.5u 0 60.51u {-3*ib})
Vinput input iin 0
Cinput iin 0 1p
Voutput isq 0 0.1
Vscale scale 0 {ib}
X1 vdd vss iin ib isq squarer

.include squarer_nodesets.spice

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
dc iinput 0 $stop $step
let last = i(voutput)[length(i(voutput)) - 1]
set positive_dc = $&last
set analyses = ( $analyses $curplot )
dc iinput 0 $back $backstep
let last = i(voutput)[length(i(voutput)) - 1]
set negative_dc = $&last
set analyses = ( $analyses $curplot )

* a dc state with a named net outside the supplies is not the cell's, so the levels have no reference there; the
* transient's ripple and swing do not depend on it and are still given
set dc_valid = 1
set nets = ( vs vd d1 d2 d3 sum x1 vk vx g1 g2 c vn y3 y5 v3 q a1 a2 vbp l3 t3 s3 t5 s5 a3 b3 a5 b5 m3 m5 )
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

* power-up, then a level every 20 us; each window ends 0.5 us before the next step
tran 20n 80u
meas tran zero_ripple pp i(voutput) from=16u to=20u
meas tran positive_ripple pp i(voutput) from=36u to=40u
meas tran return_ripple pp i(voutput) from=56u to=60u
meas tran negative_ripple pp i(voutput) from=76u to=80u
meas tran zero_level avg i(voutput) from=16u to=20u
meas tran positive_level avg i(voutput) from=36u to=40u
meas tran return_level avg i(voutput) from=56u to=60u
meas tran negative_level avg i(voutput) from=76u to=80u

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
.endc
