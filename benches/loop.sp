squarer loop gains by double injection at each cut, with 1 pF on iin

Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias vdd ib {ib}
Iinput vdd input dc {point * ib}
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

* operating points, reached from iin = 0 as the transfer bench reaches them
* only this stage steps the sources alone, as the transfer bench's first route does; the injection runs start from
* the saved points
.control
option gminsteps=0 noopiter
op
wrnodev operating_zero.txt
let stop = 3 * v(scale)
let step = v(scale) / 2
let back = -stop
let backstep = -step
set stop = $&stop
set step = $&step
set back = $&back
set backstep = $&backstep
dc iinput 0 $stop $step
wrnodev operating_positive.txt
dc iinput 0 $back $backstep
wrnodev operating_negative.txt
.endc

* voltage injection, then current injection, at each wire in turn; every run writes the voltage beyond each cut and
* the current through it, and the runner sets the wires and the probes and may narrow the sweep
.control
if $?sweep = 0
  set sweep = ( dec 25 1 10g )
end
set wr_singlescale
set wr_vecnames
foreach wire $wires
  alter @v.x1.vloop_{$wire}[acmag] = 1
  ac $sweep
  wrdata {$wire}_voltage.txt $probes
  alter @v.x1.vloop_{$wire}[acmag] = 0
  alter @i.x1.iloop_{$wire}[acmag] = 1
  ac $sweep
  wrdata {$wire}_current.txt $probes
  alter @i.x1.iloop_{$wire}[acmag] = 0
end
.endc
