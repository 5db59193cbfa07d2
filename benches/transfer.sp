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

* 1 Tohm from every node to ground gives a node that the cell leaves floating a dc path; without it the transfer
* bench found a state outside the supplies at sf, 27 C, 1.32 V, and the step run of a cell without bias took 60 s
* in place of 35 s
.option rshunt=1e12

* two routes to the operating point and the sweeps, each from scratch; the first whose named nets all lie within the
* supplies is measured, since the kit's xhigh_po resistance falls to zero near 210 V across a segment and a state
* outside the supplies is not the cell's
* the first route steps the sources alone, as at power-up, because direct iteration from the nodesets put vs at
* -4.1 V on the schematic at fs, -40 C, 1.08 V; the second is ngspice's own, direct iteration and then gmin stepping,
* because with M1 drawn twice as wide the first put t1 at 143 V at ss, 85 C, 1.32 V
.control
set nets = ( vs vd d1 d2 d3 sum x1 vk g1 g2 c vn y yo q vbp a1 a2 a3 ap ao m1 m2 t1 t2 tc te b3 m3 tp o1 o2 )
foreach route 1 2
  if $route = 1
    option gminsteps=0 noopiter
  else
    destroy all
    reset
    option gminsteps=1 noopiter=0
  end

  op
  let supply = v(vdd)
  let high = supply + 0.02
  let low = supply - 0.02
  let stop = 3 * v(scale)
  let step = v(scale) / 10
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

  * current from vdd at iin = 0
  * ib and the input source hang from vdd, so vsupply carries the whole draw of the cell and its bias
  let drawn = -i(vsupply) * 1e6
  set drawn = $&drawn

  * sweep outward from zero in both directions
  * steps of ib / 10 keep each point on the branch of the one before, which a step of ib / 2 did not at ss, 85 C,
  * 1.32 V with M1 drawn twice as wide
  dc iinput 0 $back $backstep
  let error = (i(voutput) - i(vinput) * i(vinput) / (8 * v(scale))) / (9 * v(scale) / 8) * 100
  let worst = vecmax(abs(error))
  let odd = error[20]
  set negative_worst = $&worst
  set negative_odd = $&odd
  set analyses = ( $analyses $curplot )
  dc iinput 0 $stop $step
  let error = (i(voutput) - i(vinput) * i(vinput) / (8 * v(scale))) / (9 * v(scale) / 8) * 100
  let worst = vecmax(abs(error))
  let odd = error[20]
  set positive_worst = $&worst
  set positive_odd = $&odd
  set analyses = ( $analyses $curplot )

  * residual against supply
  * each end is reached by a dc sweep from the supply, since an operating point solved afresh 20 mV above it fell
  * into a state outside the supplies at fs, -40 C, 1.32 V
  dc vsupply $supply $high 0.02
  let last = i(voutput)[1]
  set upper = $&last
  set analyses = ( $analyses $curplot )
  dc vsupply $supply $low -0.02
  let last = i(voutput)[1]
  set lower = $&last
  set analyses = ( $analyses $curplot )

  * named nets within the supplies
  let ceiling = $supply + 0.2
  set ceiling = $&ceiling
  set valid = 1
  foreach analysis $analyses
    setplot $analysis
    foreach net $nets
      let highest = vecmax(v(x1.$net))
      let lowest = vecmin(v(x1.$net))
      if highest > $ceiling or lowest < -0.2
        if $route = 1
          echo "route 1: v(x1.$net) lies between $&lowest V and $&highest V in $analysis, so route 2 follows"
        else
          echo "error: v(x1.$net) lies between $&lowest V and $&highest V in $analysis, more than 0.2 V outside the supplies on both routes"
        end
        set valid = 0
      end
    end
  end
  if $valid = 1
    break
  end
end
if $valid = 0
  quit 1
end

let error_pct = $positive_worst
if $negative_worst > $positive_worst
  let error_pct = $negative_worst
end
let residual_na = $residual * 1e9
let residual_slope_na_per_v = ($upper - $lower) / 0.04 * 1e9
let odd_error_pct = ($positive_odd - $negative_odd) / 2
let supply_ua = $drawn
print error_pct residual_na residual_slope_na_per_v odd_error_pct supply_ua
.endc
