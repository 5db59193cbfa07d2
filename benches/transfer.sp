squarer transfer over +/-3 ib with isq held near the gaussian stage's source node

Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias vdd ib {ib}
Iinput vdd input 0
Vinput input iin 0
Voutput isq 0 0.1
Vscale scale 0 {ib}
X1 vdd vss iin ib isq squarer

.include squarer_nodesets.spice

.control
op
let supply = v(vdd)
let high = supply + 0.02
let low = supply - 0.02
let stop = 3 * v(scale)
let step = v(scale) / 2
let back = -stop
let backstep = -step
set residual = $&i(voutput)
set stop = $&stop
set step = $&step
set back = $&back
set backstep = $&backstep
set high = $&high
set low = $&low
set supply = $&supply
set analyses = ( $curplot )

* sweep outward from zero in both directions
dc iinput 0 $back $backstep
let error = (i(voutput) - i(vinput) * i(vinput) / (8 * v(scale))) / (9 * v(scale) / 8) * 100
let worst = vecmax(abs(error))
let odd = error[4]
set negative_worst = $&worst
set negative_odd = $&odd
set analyses = ( $analyses $curplot )
dc iinput 0 $stop $step
let error = (i(voutput) - i(vinput) * i(vinput) / (8 * v(scale))) / (9 * v(scale) / 8) * 100
let worst = vecmax(abs(error))
let odd = error[4]
set positive_worst = $&worst
set positive_odd = $&odd
set analyses = ( $analyses $curplot )

* residual against supply
alter vsupply dc = $high
op
set upper = $&i(voutput)
set analyses = ( $analyses $curplot )
alter vsupply dc = $low
op
set lower = $&i(voutput)
set analyses = ( $analyses $curplot )

* refuse a dc state with a named net outside the supplies
* gmin stepping can end in such a state, since the kit's xhigh_po resistance falls to zero near 210 V across a
* segment; its figures would not be the cell's
set nets = ( vs vd d1 d2 d3 sum x1 vk vx g1 g2 c vn y3 y5 v3 q a1 a2 vbp l3 t3 s3 t5 s5 a3 b3 a5 b5 m3 m5 )
let ceiling = $supply + 0.2
set ceiling = $&ceiling
foreach analysis $analyses
  setplot $analysis
  foreach net $nets
    let highest = vecmax(v(x1.$net))
    let lowest = vecmin(v(x1.$net))
    if highest > $ceiling or lowest < -0.2
      echo "error: v(x1.$net) lies between $&lowest V and $&highest V in $analysis, more than 0.2 V outside the supplies"
      quit 1
    end
  end
end

let error_pct = $positive_worst
if $negative_worst > $positive_worst
  let error_pct = $negative_worst
end
let residual_na = $residual * 1e9
let residual_slope_na_per_v = ($upper - $lower) / 0.04 * 1e9
let odd_error_pct = ($positive_odd - $negative_odd) / 2
print error_pct residual_na residual_slope_na_per_v odd_error_pct
.endc
