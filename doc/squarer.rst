Squarer
=======

The squarer takes a bidirectional input current on ``iin`` and sources
``isq = iin^2 / (8 ib)`` from ``isq``. It is the first block of the Gaussian cell and is
signed off on its own. Its sizes are written directly into ``design/squarer.toml`` until
the solver lands, its netlist is ``templates/squarer.spice.j2`` and its layout is drawn
by ``laidgauss draw``. This is the third design of the cell. Four loops hold it, and none
runs through another. The earlier designs are summarized under Earlier designs.

Ports
-----

======  =========  =============================================================
port    direction  meaning
======  =========  =============================================================
vdd     supply     1.08 V to 1.32 V
vss     supply     ground and substrate, tied to the p+ guard ring
iin     in/out     input current, -3 ib to +3 ib, into the source of the cascode PK2,
                   a node near 0.68 V at tt, 27 C
ib      in         bias current I_B = 2 uA, sourced from vdd into the self-cascoded
                   diode NB under NBK
isq     out        squared current, sourced into a node near 0.1 V
======  =========  =============================================================

Translinear loop
----------------

M1 and M2 are nfet_03v3_nvt arrays of 4 columns, each a series stack of 8 devices of
0.42/0.9 um. M3 and the copies M1C and M2C are one such column each, so M3 carries a
quarter of I_B at the loop's current density. All of them sit in the substrate on the
common source ``vs``, which the poly resistor RS holds at about 0.08 V above vss at
``iin = 0`` and 0.12 V at ``+/-3 ib``. The gates of M1 and M2 are joined by the matched
resistors RA and RB, each 7 segments of xhigh_po 0.35/80 um, about 4.1 Mohm, and M3's
gate sits at their midpoint ``c``. In strong inversion this gives
``sqrt(I_D1) + sqrt(I_D2) = 2 sqrt(4 I_M3)``, and with ``I_D2 - I_D1 = I_in`` the sum
``I_D1 + I_D2`` is ``8 I_M3 + I_in^2 / (32 I_M3)``.

P1 and P2 are equal arrays of 11 pfet_01v8_lvt of 12/3 um on the shared gate ``y``. They
reach the loop drains through the cascodes PK1 and PK2 on ``vk``, and the input enters
on the source of PK2, so the 1 pF of the input source does not load ``d2``. The drains
of P1 and P2 then differ by the V_SG of the two cascodes, which carry ``I_D1`` and
``I_D2``, up to 0.14 V at ``+/-3 ib``. The long P1 and P2 keep the current error that
this causes to about 1.5 % of 6 uA at tt, and it is the largest term of the squarer error
at ``-3 ib``.

Bias and drain reference
------------------------

NB is 16 nfet_01v8_lvt of 1/8 um on the ``ib`` pin, under the wide cascode NBK on the
same gate, so that NB's drain sits near 0.15 V and its units stay saturated. Every NMOS
current source of the cell is a unit of 1/8 um on ``ib``, 0.125 uA, or a longer device
for a fraction of it. NBP, under its own wide partner NBPK, feeds the PMOS diode PB
under PBK, and P3 under P3K and PR under PRK copy it. Each long device of these mirrors
thus sees about the drain of its reference, so that M3's feed P3 carries ``ib / 4``
within 1 % at every process and temperature point. The squarer's gain follows this
current, since the loop compares the input with four times M3's current and not with
``ib`` (Attempts, 3).

Every loop drain and copy drain is held at the reference ``vd``. PVX feeds 0.25 uA into
NVA, a diode-connected stack of 40 loop units on ``vs``, and the follower NVB, 8 loop
units wide, puts ``vd`` one of its gate-source voltages below NVA's gate. The thresholds
of the two native devices cancel, so ``vd - vs`` is the overdrive of the dense stack less
the weak-inversion drop of the follower. It rises from about 0.42 V at -40 C to about
0.57 V at 85 C and lies within about 0.03 V of these over the processes at each
temperature, as the knee of the loop devices does (Attempts, 4). The
diode PKR on ``vd`` gives the cascodes' gate ``vk``.

Loops
-----

Four loops hold the cell. Each is compensated on its own node.

==============  ===============  ===================  =============================  ==============================
loop            senses           drives               plant over +/-3 ib             compensation
==============  ===============  ===================  =============================  ==============================
differential    d1 - d2          g1 and g2 in         (g_m1 + g_m2) / 2 of the loop  CC1 and CC2, 1.0 pF from g1 to
                                 opposite directions  devices, 1.3:1                 d1 and g2 to d2, through RZ1
                                                                                     and RZ2 of 0.22 Mohm
gate common     d3 against vd    equal currents into  g_m of M3 at 0.5 uA, constant  CC3 to vdd and CD3 to vss,
mode                             g1 and g2                                           0.9 pF each, on d3 through
                                                                                     RZ3 of 0.59 Mohm
drain common    (d1 + d2) / 2    the gate ``y`` of    g_m of P1 and P2 at 0.15 uA    CP1 and CP2, 1.5 pF from y to
mode            against vd       P1 and P2            to 6.1 uA, 40:1 in current     d1 and d2, through RP1 and RP2
                                                                                     of 1.5 Mohm
output          sum against vd   the gate ``yo`` of   g_m of PO at 0.125 uA to       CO, 1.0 pF from yo to sum,
                                 PO and POUT          0.69 uA, 5.5:1 in current      through RZO of 0.59 Mohm
==============  ===============  ===================  =============================  ==============================

The capacitances are those of the drawn cap_mim_m3_1 area at about 2 fF/um^2, 7.8 pF in
all, and a segment of xhigh_po 0.35 um wide is about 7.35 kohm a micrometre at tt, 27 C.

The next table gives each loop's least margins over the inputs, on the schematic at the
15 points at 1.08 V of the run of Schematic at 1.08 V, and on the extracted netlist at
the 63 points of the run of Results.

==============  ===============================  ===================================
loop            schematic at 1.08 V              extracted
==============  ===============================  ===================================
differential    79.9 degrees at ss, 85 C,        -242 degrees at ss_rc_low, -40 C,
                14.9 dB at ff, -40 C             1.32 V, -33.7 dB at ss_rc_low, 27 C
gate common     78.4 degrees at ss, 85 C,        -203 degrees and -37.0 dB at
mode            16.5 dB at fs, -40 C             ss_rc_low, 85 C
drain common    58.3 degrees and 28.4 dB at      15.3 degrees and 6.21 dB at
mode            ss, -40 C                        ss_rc_low, -40 C, 1.08 V
output          92.2 degrees at fs, 85 C,        77.2 degrees at ss_rc_low, 85 C,
                14.7 dB at ss, -40 C             15.8 dB at ss, -40 C, 1.2 V
==============  ===============================  ===================================

The differential loop's driver is a pair of nfet_01v8_lvt of 4/1 um on ``d1`` and ``d2``
with a tail of 0.125 uA under each side and RD, 1.76 Mohm, between the two tails, which
halves the pair's gain while it still steers its whole 0.25 uA. Each side's current is
copied onto its own gate by PU1 or PU2 and, through PV1 or PV2 and the NMOS mirror NM1
or NM2, pulled from the other gate by ND2 or ND1. The drive of the two gates is thus
balanced, carries no common current, and turns off with the pair, so a starved pair
cannot hold the gates low. CC1 and CC2 are Miller capacitors across M1 and M2. At
``+/-3 ib`` the drive of the differential mode moves the drains' common mode as well, so
the loop is judged as a 2 x 2 return ratio of its two drive wires (Benches, Loop gain).

The gate common-mode driver is two offset pairs. In each, a device of 4/1 um faces three
of 9.35/1 um with a tail of 0.25 uA. The pull-up pair has its small device on ``d3`` and
copies its current into both gates through PC1 and PC2, and the pull-down pair has its
small device on ``vd`` and pulls from both gates through PB3, PD3 and the NMOS mirror
NC1 and NC2. At balance each small device carries an eighth of its tail, which keeps
the loop's gain low, and past about 100 mV it carries all of it, so the gates slew at
0.25 uA each at power-up. The loop has two integrating nodes, the gates' common mode and
``d3``, and RZ3 puts a zero below the crossing. CC3 returns to vdd and CD3 to vss, so
that the supply ramp lifts ``d3`` to about half of vdd, near ``vd``, and the loop starts
from the right side. The current of these capacitors is the difference between M3 and
its feed, and it reaches the output at ``iin = 0`` eight times over (Output and
cancellation), so their value is a compromise between the loop's margin and the settling
of that output.

The drain common-mode driver senses ``d1`` and ``d2`` with two devices of 4/1 um on one
side against one of 8/1 um on ``vd``, with a tail of 0.125 uA and a PMOS mirror, and
drives ``y``. CP1 and CP2 are Miller capacitors across P1 and P2 and their cascodes. At
``+3 ib`` P1 and P2 carry 0.15 uA, and the nulling resistors RP1 and RP2 place a zero
near the pole that their small g_m then leaves on the drains.

The output driver is a pair of 4/1 um on ``sum`` and ``vd`` with tails of 62 nA and RO,
1.18 Mohm, between them, and drives ``yo``. Its gain, a quarter of that of an
undegenerated pair of the same current, keeps the plateau that RZO leaves above the
zero under unity at ``+/-3 ib``, where PO carries 0.69 uA, while RZO stays above
``1 / g_m`` of PO at its standing current at ``iin = 0``.

Output and cancellation
-----------------------

M1C and M2C copy a quarter of M1 and M2 into ``sum``, which ``vd`` holds through the
output loop. At ``iin = 0`` every loop gate equals V_G3 and every drain sits at ``vd``, so
the copies sink exactly twice M3's current, and PR, twice P3 with its drain at ``vd`` as
well, sources that current into ``sum``. M3 is therefore the replica of the loop at
``iin = 0`` (the design review, finding 16). Supply, process and temperature move both
alike, and the residual is left to mismatch and to the small sink NO, about 6 nA. NO
makes it positive on nominal devices only. Device mismatch leaves a far larger residual
of either sign, and where it is negative ``isq`` is cut off over a band of inputs around
``iin = 0``.

NOS sinks a standing 0.125 uA from ``sum``, so PO always conducts and the output loop's
plant stays within 5.5:1. POUT copies PO four times into ``q``, NST removes four times
NOS's current there, and the cascode PQ on ``vk`` passes the rest to ``isq``. Both
standing currents count against the squarer's supply (the design review, finding 17).

Any current that flows into the capacitors on ``d3`` is a difference between M3 and P3,
and the copies carry twice it and POUT four times that, so the output at ``iin = 0`` shows
the gate common-mode loop's settling eight times over. At tt, 27 C a drift of 1 mV/us on
``d3`` reads as about 14 nA on ``isq``.

Supply current
--------------

The table gives the branches at ``iin = 0`` by design. The NMOS copies run a few percent
above their units, since NB's drain sits lower than theirs.

==================================================  ========
branch                                              current
==================================================  ========
``ib`` into NB                                      2 uA
M1 and M2, through P1 and P2                        4 uA
M3 and its feed P3                                  0.5 uA
copies M1C and M2C, fed by PR                       1 uA
differential driver, tails and both copies          0.75 uA
gate common-mode driver, two tails and copies       0.59 uA
drain common-mode and output drivers                0.25 uA
bias branch PB, reference NVA, follower NVB         0.625 uA
standing current in PO and four times it in POUT    0.625 uA
squarer                                             10.34 uA
==================================================  ========

The transfer bench measures 10.08 uA to 10.67 uA on the schematic at 1.08 V (Schematic
at 1.08 V) and 10.01 uA to 10.75 uA on the extracted netlist (Results).

Gate window and headroom
------------------------

The table gives the loop gates at the ends of the input range at the five processes and
three temperatures at 1.08 V. It comes from ``python3 studies/gate_window.py -j 2``, run
on the schematic netlist of this design on 2026-12-25.

=========  ===========  ===========  ===========  ===========
point      g1, +3 ib    g2, -3 ib    g1, -3 ib    g2, +3 ib
=========  ===========  ===========  ===========  ===========
tt -40 C   0.317 V      0.318 V      0.723 V      0.727 V
tt 27 C    0.255 V      0.257 V      0.750 V      0.755 V
tt 85 C    0.201 V      0.205 V      0.767 V      0.775 V
ss -40 C   0.376 V      0.378 V      0.821 V      0.826 V
ss 27 C    0.316 V      0.318 V      0.859 V      0.865 V
ss 85 C    0.262 V      0.268 V      0.883 V      0.893 V
ff -40 C   0.261 V      0.262 V      0.635 V      0.638 V
ff 27 C    0.198 V      0.200 V      0.653 V      0.658 V
ff 85 C    0.144 V      0.146 V      0.664 V      0.670 V
sf -40 C   0.222 V      0.224 V      0.619 V      0.624 V
sf 27 C    0.160 V      0.162 V      0.645 V      0.650 V
sf 85 C    0.105 V      0.109 V      0.659 V      0.667 V
fs -40 C   0.412 V      0.413 V      0.827 V      0.831 V
fs 27 C    0.351 V      0.353 V      0.856 V      0.861 V
fs 85 C    0.299 V      0.301 V      0.876 V      0.882 V
=========  ===========  ===========  ===========  ===========

The gates stay between 0.105 V and 0.893 V, within reach of the drivers' copies. The
same run gives the least V_DS - V_DSsat of each listed device over ``iin = -3 ib``, 0 and
``+3 ib``. V_DSsat is the kit model's value for the device at the drain end of a stack.

======  ======================  ==================================
device  least V_DS - V_DSsat    where
======  ======================  ==================================
M1      -0.022 V                ss, 85 C, iin = -3 ib
M2      -0.024 V                ss, 85 C, iin = +3 ib
M3      0.157 V                 ff, -40 C, iin = 0
M1C     -0.050 V                ss, 85 C, iin = -3 ib
M2C     -0.056 V                ss, 85 C, iin = +3 ib
P1      0.126 V                 ss, 85 C, iin = -3 ib
P2      0.173 V                 ss, 85 C, iin = +3 ib
PK1     0.001 V                 fs, 85 C, iin = +3 ib
PK2     -0.003 V                fs, 85 C, iin = +3 ib
P3      0.080 V                 fs, -40 C, iin = +3 ib
P3K     0.068 V                 ss, 85 C, iin = +3 ib
PR      0.080 V                 fs, -40 C, iin = +3 ib
PRK     0.081 V                 ss, 85 C, iin = +3 ib
PO      0.278 V                 ss, 85 C, iin = +3 ib
POUT    0.160 V                 ss, 85 C, iin = +3 ib
PQ      0.320 V                 ff, -40 C, iin = 0
NOS     0.402 V                 ff, -40 C, iin = 0
NST     0.379 V                 ff, -40 C, iin = 0
PU1     0.072 V                 fs, 85 C, iin = -3 ib
PU2     0.066 V                 fs, 85 C, iin = +3 ib
ND1     0.030 V                 sf, 85 C, iin = +3 ib
ND2     0.033 V                 sf, 85 C, iin = -3 ib
PC1     0.111 V                 fs, 85 C, iin = -3 ib
PC2     0.104 V                 fs, 85 C, iin = +3 ib
NC1     0.046 V                 sf, 85 C, iin = +3 ib
NC2     0.050 V                 sf, 85 C, iin = -3 ib
PUP     -0.066 V                fs, 85 C, iin = +3 ib
NPR     0.144 V                 sf, -40 C, iin = -3 ib
PUO     0.051 V                 fs, 85 C, iin = 0
NOB     0.140 V                 sf, -40 C, iin = +3 ib
NT1     -0.045 V                fs, -40 C, iin = 0
NT2     -0.045 V                fs, -40 C, iin = 0
NTC     -0.013 V                fs, -40 C, iin = 0
NTE     -0.012 V                fs, -40 C, iin = 0
NTP     -0.019 V                fs, -40 C, iin = 0
NO1     -0.035 V                fs, -40 C, iin = 0
NO2     -0.035 V                fs, -40 C, iin = 0
NVB     0.315 V                 ss, 85 C, iin = +3 ib
======  ======================  ==================================

The plan's 100 mV is missed at several devices. M1, M2 and their copies reach their knee
at ss, 85 C with the large current, where ``vd - vs`` is 0.57 V and the native stack's
large gate sits near 0.89 V. The cascodes PK1 and PK2 have none left at fs, 85 C, with
P1 and P2 above them, and PUP at fs, 85 C, ``+3 ib``, where ``y`` rises close to vdd. The
tails of the driver pairs sit at or just under their knee at fs, -40 C, where the lvt
pairs need most of ``vd``. The solver is to choose these margins together.

Benches
-------

Three benches of ``signoff/gauss.toml`` measure the squarer on its extracted netlist,
less its dummies (Simulation settings), at the seven corners, at -40 C, 27 C and 85 C
and at 1.08 V, 1.2 V and 1.32 V. Each finds its operating point at ``iin = 0`` by source
stepping (Simulation settings) and reaches ``+3 ib`` and ``-3 ib`` from there as a dc
sweep, the transfer bench in steps of ``ib / 10`` and the others in steps of ``ib / 2``.
The cell has more than one dc state, so all three benches reach each input the same way.
The nodesets of ``benches/squarer_nodesets.spice`` put every named net near its level at
tt, 27 C as each run's first guess. On the schematic at tt, 27 C, 1.08 V the transfer
bench reached the same state without them.

Transfer
~~~~~~~~

The transfer bench sweeps ``iin`` over ``+/-3 ib`` with ``isq`` held at 0.1 V and prints
``error_pct`` for the row squarer_error, the residual ``isq`` at ``iin = 0``
(``residual_na``), its slope against vdd over +/-20 mV (``residual_slope_na_per_v``) and
the part of the error that is odd in ``iin``, at ``2 ib`` (``odd_error_pct``). It also
prints the current from vdd at ``iin = 0`` (``supply_ua``) for the row squarer_supply.
The bench's bias and input sources hang from the vdd node, so the current of the supply
source at the first operating point is the whole draw of the cell, ``ib`` included.
The two ends of the residual's slope are reached by dc sweeps of the supply from its
operating point, since an operating point solved afresh 20 mV above the supply fell into
a state outside the supplies at fs, -40 C, 1.32 V. The input sweep steps by ``ib / 10``
so that each point converges from the one before, which a step of ``ib / 2`` did not do
at ss, 85 C, 1.32 V with M1 drawn twice as wide.

Step
~~~~

The step bench ramps vdd and ``ib`` up in 1 us with ``iin = 0`` and 1 pF on ``iin``, then
moves ``iin`` through the steps of the table. Every step takes 10 ns. Three big steps
set the levels of the settling, level and swing rows, and five small steps of 120 nA
(``0.06 ib``) give the overshoot. At ``+/-ib`` and ``+/-3 ib`` the small step goes toward
zero, so that ``iin`` stays within ``+/-3 ib``.

=========  =============  ==========================================================
time       ``iin`` after  purpose
=========  =============  ==========================================================
0 us       0              power-up, level at 0 judged from 16 us to 20 us
20.5 us    ``+0.06 ib``   small step at 0
26.5 us    ``+3 ib``      level at ``+3 ib`` judged from 42 us to 46 us
46.5 us    ``+2.94 ib``   small step at ``+3 ib``
52.5 us    ``+ib``        10 us of settling
62.5 us    ``+0.94 ib``   small step at ``+ib``
68.5 us    0              level at 0 judged again from 84 us to 88 us
88.5 us    ``-ib``        10 us of settling
98.5 us    ``-0.94 ib``   small step at ``-ib``
104.5 us   ``-3 ib``      level at ``-3 ib`` judged from 120 us to 124 us
124.5 us   ``-2.94 ib``   small step at ``-3 ib``, to the end of the run at 130 us
=========  =============  ==========================================================

Every window ends 0.5 us before the next step. Each level is judged in the 4 us from
15.5 us to 19.5 us after its own step, against the dc output at the same input. The
transient runs over 130 us with a largest step of 30 ns and integrates by Gear's method.
The largest step sets nearly every time point, and on a stand-in cell ngspice accepts
4489 of them. Under the trapezoidal rule the current through the output source
alternated at every time step while every node was steady, which read as ripple, and
the bench's tests show that Gear still reads a sustained oscillation at its full size.
ngspice sets no upper bound on the steps that it adds where it cuts the step, and its
transient iteration limit (ITL5) is not implemented, so signoff's time-out of 30 minutes
a run is the only bound above.

The largest step is 30 ns so that the sign-off run fits the hour of CI on two cores. At
30 ns the stand-in's sustained oscillation of 1 MHz reads within 1 % of the trapezoidal
rule. At 40 ns the limit cycle of the test just past the settling row read 2 % low,
5.01 nA against 5.12 nA. On the extracted netlist at the 42 points that both runs reached, the
ripple at 30 ns lay within 0.5 % of that at 20 ns, the level errors within 0.04 points
and the swing within 0.05 points. The overshoot of a small step lay within 2.2 points
where it is under 100 % and within 11 % of itself above, except at ff, 27 C, 1.08 V,
where the step at ``-ib`` moved less than half its expected change at 30 ns and read
100 % against 717 %. Three runs of the step deck took 18 s to 31 s at 30 ns against
27 s to 42 s at 20 ns.

A small step is read on ``isq`` at ``+/-ib`` and ``+/-3 ib``. At ``iin = 0`` the slope of
``isq`` is zero and 120 nA moves it by less than 1 pA, so that step is read on
``v(g2) - v(g1)``, the difference of the loop gates (the design review, finding 20). Each
small step is measured over the 6 us that follow it.

* Its change is the mean over the last microsecond, 4.5 us to 5.5 us after the step,
  less the mean over the microsecond that ends 0.5 us before the step.
* Its overshoot is how far the response passes the settled mean between the step and
  5.5 us after it, in % of the change.
* Its expected change is the dc change for the same 120 nA. The bench takes it from two
  more dc sweeps of ``ib / 2``, from ``-0.06 ib`` to ``+2.94 ib`` and from ``+0.06 ib``
  to ``-2.94 ib``, which pass through the input that each small step reaches. Sweeps of
  ``ib / 50`` from ``iin = 0`` held these inputs too, but with ``ib`` open every dc
  point fell back on a pseudo-transient, and their 300 points took eight minutes a run.
  The expected change is at least 10 nA on ``isq`` and 1 mV on ``v(g2) - v(g1)``.
* A step whose change in the direction of the dc change is less than half the expected
  change reads 100 %. The floors make a dead cell fail even where its dc change is near
  zero as well.

=============================  ===================  ========================================
figure                         row                  meaning
=============================  ===================  ========================================
``ripple_na``                  squarer_settling     largest peak-to-peak ``isq`` in a level
                                                    window
``level_error_pct``            squarer_levels       largest distance of a level window's mean
                                                    from the dc output, in % of ``9 ib / 8``
``swing_pct``                  squarer_swing        smaller of the two settled steps from 0
                                                    to ``+3 ib`` and to ``-3 ib``, in % of
                                                    ``9 ib / 8``
``overshoot_pct``              squarer_overshoot    largest overshoot of the five small steps
``overshoot_zero_pct``                              overshoot of the small step at 0
``overshoot_plus_three_pct``                        overshoot of the small step at ``+3 ib``
``overshoot_plus_one_pct``                          overshoot of the small step at ``+ib``
``overshoot_minus_one_pct``                         overshoot of the small step at ``-ib``
``overshoot_minus_three_pct``                       overshoot of the small step at ``-3 ib``
=============================  ===================  ========================================

The level check compares each window with the cell's own dc output, so a cell that is
dead at dc as well, such as one with no bias, agrees with itself. The swing row catches
it. Its bound is the least step that a cell meeting squarer_error (8 % at each end) and
squarer_levels (1 % at each end) can show. A small step of such a cell that moves less
than half its floor fails squarer_overshoot as well.

The step bench checks the nets of the nodesets in its dc analyses as the transfer bench
does. Where one lies more than 0.2 V outside the supplies in the operating point or the
sweeps of ``ib / 2`` from ``iin = 0``, the dc levels are not the cell's, so the bench gives no
``level_error_pct`` and signoff reads squarer_levels as not measured at that point. Where
one does in the two moved sweeps, the expected change of each small step is its
floor alone, in the direction of its own change, and the bench says so in a line that
begins with ``dc:``. The ripple, the swing and the overshoot come from the transient and
are still given.

The bench's tests run it on stand-in cells of ideal elements. A second-order response
with a natural frequency of 0.8 MHz reads 16.70 % at a damping of 0.5 and 25.82 % at
0.4 at the largest of the five small steps, against the calculated 16.30 % and 25.38 %.
Gear's method at steps of 30 ns accounts for the difference, since the same stand-in
read 16.30 % with steps of 1 ns.

Loop gain
~~~~~~~~~

The loop-gain bench is a command, ``python3 -m laidgauss.loop``, which signoff runs at
every point with the extracted netlist. It cuts each loop of ``benches/loop.toml`` on one
wire, or on up to four wires that are broken together, and reads the loop's return ratio
by Tian's double injection at each wire.

Cuts
^^^^

A wire is a net and the device terminals on it that the cut moves onto a net of its own.
Extraction renumbers the devices and renames the inner nodes of series stacks, but it keeps
the labelled nets, so a cut names its devices by kind and by the nets on their terminals,
never by instance name. A loop of one wire is written as

.. code-block:: toml

   [[loop]]
   name = "gate_common"
   holds = "d3 at vd, through equal currents into g1 and g2 and M3 on their midpoint"

   [[loop.wire]]
   net = "d3"
   side = "receiving"
   devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "a3" }]

which moves the gate of every nfet_01v8_lvt whose gate is on ``d3`` and whose drain is on
``a3``. A loop of two wires has two ``[[loop.wire]]`` tables.

==============  ==================================================================
key             meaning
==============  ==================================================================
``name``        the loop's name, a lower-case word, which the figures carry
``holds``       what the loop holds, for the reader
``net``         the net of the wire
``side``        ``receiving`` or ``sending``, the side of the cut that the moved
                terminals are on
``devices``     the devices whose terminal moves, each with ``kind``, ``moves``
                and the nets of any of its other terminals
``kind``        the kit's device name without ``sky130_fd_pr__``
``moves``       ``drain``, ``gate``, ``source`` or ``body``, the terminal on the
                wire's net that the cut moves
``drain`` ...   the net on that terminal, or ``{ not = "net" }`` for a terminal
                that must not be on it
==============  ==================================================================

Every terminal that a device entry matches is moved, so a driver whose PMOS and NMOS
output devices share a net is cut by one wire with two entries. The bench fails before
it simulates when a wire's net is missing, when wire resistance has split the net into
pieces named ``NET__n``, when a terminal is moved by two wires, or when a device entry
matches no device. The message names the kind and the connectivity that matched
nothing, for example
``loop gate_common: subcircuit squarer has no nfet_01v8_lvt with its gate on d3 and its drain on a3``.

The moved terminals are put on the net ``loop_WIRE``. WIRE is the loop's name for a loop
of one wire, and the name followed by ``_1``, ``_2`` and so on for more. A 0 V source
``Vloop_WIRE`` runs from the sending side of the cut to the receiving side, and a current
source ``Iloop_WIRE`` feeds the sending side. A receiving cut moves the terminals that take
the loop signal in, usually gates, so the original net is the sending side. A sending cut
moves a driver's output drains, so that ``loop_WIRE`` sends and the original net receives.
In both the voltage beyond the cut is read on the receiving side and the current through
the cut in the series source, so the formulas below hold with the same sign. A receiving
cut and a sending cut of one net read the same margin.

Runs
^^^^

``benches/loop.sp`` runs in two stages. The first finds the three operating points on
the netlist without the cuts and writes every node voltage. The second starts from those
voltages as nodesets, each ``loop_WIRE`` at the voltage of its wire's net, and makes two
ac runs at each wire, 1 V in the series source and then 1 A from the current source,
with every other source of the cuts at zero. Each run writes the voltage beyond each cut
of its loop and the current through each.

For a loop of one wire, with ``v_s`` the voltage beyond the cut in the voltage run and
``i_t`` the current through it in the current run, the return ratio is Tian's

    T = (T_v T_i - 1) / (T_v + T_i + 2) = (i_t - v_s - 1) / (v_s - i_t),

with ``T_v = -(v_s + 1) / v_s`` and ``T_i = (1 - i_t) / i_t``.

For a loop of n wires the rest of the circuit is a 2n-port at the breaks,

    [i_P; i_Q] = [[Ypp, Ypq], [Yqp, Yqq]] [v_P; v_Q],

with P the sending sides, where the current goes in, Q the receiving sides and
``v_P = v_Q + e`` for the series voltages e. The 2n runs give four n x n matrices with
one column a run, the voltages beyond the cuts ``V_V`` and the currents through them
``J_V`` in the voltage runs, and ``V_I`` and ``J_I`` in the current runs. With
``A = Ypp + Ypq + Yqp + Yqq`` they recover the blocks as

    A = V_I^-1,   Yqp = J_V - J_I A V_V,   Ypp = -A V_V - Yqp,   Yqq = J_I A - Yqp,

and ``Ypq`` as the rest of A. The return-ratio matrix is

    L = B^-1 F,   F = Ypq - Yqp^T,   B = Ypp + Yqq + Yqp + Yqp^T.

For one wire L is Tian's T, and the bench takes T from the formula above, which also
holds with an ideal source on either side of the cut. ``I + L = B^-1 A``, so det(I + L)
is det A / det B and its zeros are the poles of the closed loop. The transpose keeps L at
zero for a network of reciprocal elements. Where ``V_I`` or B has a condition number
above 1e8, the bench fails, since the runs write nine digits. An ideal voltage source
driving a wire makes ``V_I`` zero, which the matrix cut cannot take.

Criterion and margins
^^^^^^^^^^^^^^^^^^^^^

Each loop is judged by the generalized Nyquist criterion, and a loop of one wire is
judged as a matrix of one. det(I + L) must not encircle the origin. The negative
frequencies mirror the positive ones, so the net number of clockwise encirclements of the
full contour is the change of the phase of det(I + L) from 1 Hz to 10 GHz divided by -180
degrees. The count is refused, and the run fails, where det(I + L) lies more than 0.1
from 1 at 10 GHz, where its phase moves by more than 90 degrees between two points, or
where its phase change lies more than 45 degrees from a multiple of 180 degrees. The
count equals the number of closed-loop poles in the right half plane only for an L
without poles there, that is, with no zero of det B in the right half plane. The bench
does not check that.

The margins are those of the eigenvalues of L, followed as loci over frequency. At each
frequency the eigenvalues are matched to those of the point below by the least total
distance between their logarithms, and the loci are numbered by their size at 1 Hz, the
largest first. Each locus is judged as the next two paragraphs describe, and a loop's
margins are the least over its loci. A locus that stays under -20 dB over the whole
sweep, such as the zero eigenvalue of two wires that carry one signal, has no unity
crossing and only rounding noise for a phase. Its phase margin is 180 degrees and its
gain margin is -20 log of its largest magnitude, which is never above the true one.

The sweep runs from 1 Hz to 10 GHz at 25 points a decade. From 10 Hz to 1 GHz the run at
tt, 27 C, 1.2 V on the extracted netlist took 22 s against 27 s, but on the schematic
with the extracted wiring capacitances det(I + L) of the drain common-mode loop lay 66
degrees off the real axis at 10 Hz at ``-3 ib``, so that its encirclements could not be
counted. Where any locus, or det(I + L), moves by more than 20 degrees or 6 dB between
two points, that band is swept again at 400, 4000 and then 40000 points a decade, and at
20 points at least. A phase step of more than 90 degrees that remains fails the run.
Above the last point where a locus exceeds -20 dB its phase is neither refined nor
checked, since no unity-gain crossing lies there and a gain margin found there exceeds
20 dB.

The phase of a locus is followed continuously from 1 Hz. A locus that is negative there
is positive feedback, so its phase starts at -180 degrees, and its gain margin is also
taken at 1 Hz. The phase margin is 180 degrees plus the phase where the locus passes a
magnitude of 1, the least over all such crossings, and 180 degrees for a locus that
never reaches 1. A phase above 0 at a crossing is a lead that a loop without a
right-half-plane pole cannot have at a falling crossing, so the lead itself is read as a
negative phase margin. The gain margin is the least of -20 log of the locus's magnitude
where its phase passes -180 degrees (modulo 360). For a locus whose phase never gets
there, it is taken at 10 GHz.

=============================  ==================================================
figure                         meaning
=============================  ==================================================
``phase_margin_deg``           least phase margin over the loops, their loci and
                               the inputs ``-3 ib``, 0 and ``+3 ib``, for the row
                               phase_margin
``gain_margin_db``             least gain margin over the same, for gain_margin
``phase_margin_LOOP_deg``      least phase margin of one loop over its loci and
                               the inputs
``gain_margin_LOOP_db``        least gain margin of one loop over its loci and
                               the inputs
``unity_gain_hz``              unity-gain frequency at ``iin = 0`` of the loop
                               named by ``--named``, of its first locus for a
                               loop of more than one wire
``nyquist_encirclements``      most encirclements of the origin by det(I + L),
                               in either direction, over the loops and the inputs
=============================  ==================================================

The squarer's four loops are cut as follows.

==============  ===========  ========================================================
loop            side         wires
==============  ===========  ========================================================
differential    sending      ``g1`` at the drains of PU1 and ND1, and ``g2`` at the
                             drains of PU2 and ND2, broken together
gate_common     receiving    ``d3`` at the gate of the pull-up pair's small device NCA
drain_common    sending      ``y`` at the drains of PUP and NPR
output          sending      ``yo`` at the drains of PUO and NOB
==============  ===========  ========================================================

Each cut must open every path of its loop. The drain common-mode and output loops are
cut at their drivers' outputs and not at the gates of P1 and P2 or of PO, since their
Miller capacitors close a second path from ``y`` to the drains and from ``yo`` to ``sum``.
A cut at PO's gate left CO as the only path back to ``sum``, a positive one, and the
bench then read a right-half-plane pole in every loop. The gate common-mode loop runs in
one path only at its driver's input, since the driver pulls the gates up and down
through two separate mirrors. The differential loop runs on two paths everywhere
outside its driver, and at ``+/-3 ib`` its differential drive also moves the drains'
common mode, so its two drive wires are broken together.

The operating points are found without the cuts, by source stepping as in the transfer
bench, and the injection runs start from them. The cuts' extra sources change the order
in which ngspice factors the matrix, and on the cut netlist gmin stepping had reached
states far outside the supplies at -40 C, 1.32 V. A point that still holds a node more
than 0.2 V outside the supplies fails the bench, with the node's name, instead of being
measured. The figure ``unity_gain_hz`` is that of the output loop at ``iin = 0``.

A loop whose signal runs on two parallel wires cannot be judged by cutting one of them
with the other closed. The cut then reads ``(L/2) / (1 + L/2)`` (the design review,
finding 18), so such a loop is cut on both wires together.

The bench's tests run it on stand-in cells of ideal controlled sources that carry the
kit's device names. A two-pole loop of dc gain 2000 and 23.75 degrees of margin whose
signal runs on two parallel wires reads 23.75 degrees through the matrix cut, cut on
either side of the wires. A cut of one of its wires with the other closed reads 50.20
degrees against the 49.78 degrees that ``(L/2) / (1 + L/2)`` gives, and the 0.42 degrees
between them come from the linear interpolation of a sweep whose phase moves 10 degrees
a step at that crossing. Two two-pole loops of 51.90 and 29.24 degrees, mixed onto two
wires by a constant 2 x 2 matrix, read 51.90 and 29.24 degrees. With a mode of
``20 / (1 + s/p)^3`` in place of the second, the bench counts two encirclements. A
receiving cut and a sending cut of one net read the same margin within 0.01 degrees.

The same tests hold a diode-connected nfet_01v8_lvt of 2/1 um at 1 uA with 10 pF on its
drain, at tt, 27 C, to the unity-gain frequency ``g_m / (2 pi C)`` from the device's own
``g_m`` in a separate operating point, within 5 %.

Simulation settings
-------------------

Every run reads the kit's models in ngspice's spe compatibility mode. signoff sets the
kit's hsa, and the configuration's ``init`` replaces it. The two modes were compared on
the transfer decks of the first design's sign-off run of 2026-12-24 on this machine,
rerun by
``python3 studies/compatibility_mode.py '.*' --modes "hsa spe" -j 8``.

* At 60 of the 63 points both modes reach the same dc state and agree within 0.002
  percentage points of ``error_pct``. At tt, 27 C, 1.2 V they read 4.50791 % and
  4.50720 %, at ss, -40 C, 1.08 V 6.80860 % and 6.80794 %, and at ff, 85 C, 1.32 V
  2.92417 % and 2.92422 %.
* At -40 C and 1.2 V, hsa lands in other dc states at ff (1130 %), tt (934 %) and
  ss_rc_low (11.6 %), where spe reads 6.45 %, 6.07 % and 5.80 %.
* The 63 runs took 1362 s of processor time under hsa and 313 s under spe.
* During gmin stepping the kit's xhigh_po resistor model raises a value out of range for
  ``^``, which ngspice prints as an error and which voids the run.

KLU was tried as the solver. It refuses a nodeset on a node whose matrix entry it has
not built, which aborts the loop-gain bench's ac runs, and on this design's step deck at
tt, 27 C, 1.2 V it took 56 s against 43 s with the default solver, so the default solver
stays. Every simulation sets gmin to 1e-15 S through ``[spice] options``.

The benches run on Magic's extraction of the layout less its 142 dummy transistors,
each of which has all four terminals on vss or on vdd and so carries no current and no
charge. ``make simulated`` runs ``signoff extract`` and ``python3 -m laidgauss strip``
on its output, and ``signoff/gauss.toml`` names the result as the cell's extracted
netlist, which signoff's LVS check matches against the schematic. On the step
deck at tt, 27 C, 1.2 V the two netlists printed the same figures to seven digits, and
the run took 43 s against 52 s.

Every deck puts 1 Tohm from each node to ground (``.option rshunt``). Without it the
transfer bench reached a dc state with ``g1`` at -0.97 V on the extracted netlist at
sf, 27 C, 1.32 V, and the step run of a cell without bias took 60 s against 35 s. Over
the other 62 points of the transfer bench the shunts and the dropped dummies together
moved the squarer error by at most 0.026 percentage points, the residual by at most
0.61 nA and the supply by at most 2.3 nA, between the transfer runs of two CI runs of
this design before and after the change.

The benches reach their operating points and dc sweeps by source stepping alone
(``.option gminsteps=0 noopiter``), which raises the supply and the bias from zero as at
power-up. ngspice's own route, direct iteration from the nodesets and then gmin
stepping, put ``vs`` at -4.1 V on the schematic at fs, -40 C, 1.08 V. With M1 drawn
twice as wide it put ``d1`` at 2.37 V on the extracted netlist at tt, -40 C, 1.32 V, so
that the fault m1_w_doubled went unmeasured at four points and was not caught. Source
stepping is not always right either, and with M1 drawn twice as wide it put ``t1`` at
143 V at ss, 85 C, 1.32 V. The transfer bench therefore has two routes. The first steps
the sources alone. Where a named net of any of its analyses lies more than 0.2 V outside
the supplies, the bench prints the net after ``route 1:``, resets the circuit and solves
everything again by ngspice's own route. Only when both routes fail does it print an
error and stop. In the CI run of Results the first route held at all 63 points, and
with M1 drawn twice as wide at all but ss, 85 C, 1.32 V. The step bench keeps
source stepping alone, and the loop bench uses it in its operating-point stage only,
since its injection runs start from the saved points.

Between the spec check of the CI run of this design before source stepping and the
transfer bench's finer steps (Benches, Transfer), and the CI run of Results, no ripple
moved by more than 0.04 nA, no level by more than 0.003 percentage points and no
overshoot by more than 0.015 points, and the loop figures did not move. The squarer
error rose by up to 0.096 points, at ss_rc_low, 27 C, 1.32 V, since the finer sweep also
reads the points between the old ones, and its worst rose from 7.56 % to 7.62 % at ss,
85 C, 1.08 V.

Schematic at 1.08 V
-------------------

The schematic was judged before the layout was redrawn. The table comes from
``signoff sim signoff/gauss.toml transfer step loop --schematic --at vdd=1.08
--corner tt,ss,ff,sf,fs -j 2`` on 2026-12-25, at the five processes and three
temperatures at 1.08 V, and its error and supply columns from a rerun of the transfer
bench alone once its input sweep had the finer steps of Benches, Transfer. The benches
were then as they are now. No point encircles the origin.

=========  =======  =========  =========  =======  =======  ===========  =========  =======
point      error %  supply uA  ripple nA  level %  swing %  overshoot %  phase deg  gain dB
=========  =======  =========  =========  =======  =======  ===========  =========  =======
tt -40 C   2.03     10.19      2.4        0.10     96.7     271          60.7       14.8
tt 27 C    3.19     10.52      2.7        0.05     95.5     250          65.9       18.3
tt 85 C    5.32     10.57      6.4        0.14     93.4     210          68.5       19.2
ss -40 C   3.71     10.08      11.1       0.42     95.4     282          58.3       14.7
ss 27 C    4.84     10.46      7.5        0.10     94.1     237          63.8       18.1
ss 85 C    7.62     10.51      15.2       0.15     91.3     162          66.5       18.9
ff -40 C   1.70     10.30      0.2        0.02     97.9     258          62.1       14.9
ff 27 C    1.79     10.58      1.1        0.02     96.7     251          68.0       18.3
ff 85 C    3.51     10.65      2.3        0.03     94.9     239          78.6       19.5
sf -40 C   2.81     10.21      12.5       0.47     96.3     283          59.7       14.9
sf 27 C    2.71     10.49      2.6        0.14     95.9     248          65.6       18.4
sf 85 C    4.74     10.54      7.9        0.16     93.8     205          66.3       20.1
fs -40 C   2.41     10.05      0.9        0.02     96.4     274          63.2       15.1
fs 27 C    3.79     10.55      2.8        0.02     95.0     255          67.1       17.3
fs 85 C    5.82     10.67      5.5        0.30     92.8     206          85.6       18.2
=========  =======  =========  =========  =======  =======  ===========  =========  =======

The squarer error, the levels, the swing, the supply, both margins and the criterion are
met at every point. The ripple is met at 8 of the 15 points. The largest window is the
one after the step to ``+3 ib``, up to 15.2 nA at ss, 85 C, except at tt, ss, ff and sf
at -40 C, where it is the one after power-up, up to 12.5 nA at sf, -40 C. No point meets
the overshoot row (Results).

Results
-------

The figures of this section come from the sign-off run of ``.ci/run`` on a clean clone
on 2026-12-25, on the extracted netlist less its dummies, at the seven corners, three
temperatures and three supplies, 63 points in all.

=====================  =============================================  ========
row                    worst figure, where                            met at
=====================  =============================================  ========
squarer_error          7.62 % at ss, 85 C, 1.08 V                     63
squarer_supply         10.75 uA at fs, 85 C, 1.32 V                   63
squarer_swing          88.2 % at ss_rc_low, -40 C, 1.08 V             63
squarer_levels         7.36 % at ss_rc_low, -40 C, 1.08 V             42
squarer_settling       453 nA at ss_rc_low, -40 C, 1.08 V             0
squarer_overshoot      480 % at ff_rc_high, -40 C, 1.32 V             0
phase_margin           -242 degrees at ss_rc_low, -40 C, 1.32 V       0
gain_margin            -37.0 dB at ss_rc_low, 85 C, 1.2 V             13
squarer_encirclements  2 at 17 points, at -40 C or ss_rc_low          46
=====================  =============================================  ========

The squarer covers 142,660 um^2 in its two-row layout with the capacitor bay.

Transfer
~~~~~~~~

The squarer error lies between 1.58 % and 7.62 % and is largest at 85 C and 1.08 V,
where M1, M2 and their copies reach their knee (Gate window and headroom). The part odd
in ``iin`` lies between 0.26 % and 0.57 %. The residual at ``iin = 0`` is positive at
every point, from 16.4 nA at sf, -40 C, 1.32 V to 37.3 nA at ff, 85 C, 1.08 V, and its
slope against vdd lies between -14.9 nA/V at sf, -40 C, 1.08 V and +0.7 nA/V, within
the design review's budget of about 15 nA/V. The supply current lies between 10.01 uA
and 10.75 uA.

Loops
~~~~~

============  ========  ========================  ===  ========  ========================  ===
loop          phase     where                     met  gain      where                     met
============  ========  ========================  ===  ========  ========================  ===
differential  -242 deg  ss_rc_low, -40 C, 1.32 V  48   -33.7 dB  ss_rc_low, 27 C, 1.32 V   19
gate_common   -203 deg  ss_rc_low, 85 C, 1.08 V   0    -37.0 dB  ss_rc_low, 85 C, 1.2 V    35
drain_common  15.3 deg  ss_rc_low, -40 C, 1.08 V  46   6.21 dB   ss_rc_low, -40 C, 1.08 V  60
output        77.2 deg  ss_rc_low, 85 C, 1.32 V   63   15.8 dB   ss, -40 C, 1.2 V          63
============  ========  ========================  ===  ========  ========================  ===

The table gives each loop's least phase and gain margin over the inputs and the points
where they fall, and at how many of the 63 points each margin is met. The output loop
meets both margins everywhere. The gate common-mode loop keeps at most
44.8 degrees, and at tt, 27 C, 1.2 V it reads 32.6 degrees, the differential loop
55.0 degrees with 9.93 dB and the drain common-mode loop no unity crossing. det(I + L)
encircles the origin twice at 17 points, all of them at -40 C or at ss_rc_low, and at
each of them the differential or the gate common-mode loop has a negative margin.

The eigen-loci of the differential loop at ss_rc_low, 27 C, 1.2 V jumped by 123 degrees
between two frequencies of the finest sweep in a run of this design before the benches
dropped the dummies and gained the shunts, and the bench then failed that point. Two
loci pass close to each other there, and following them by the least distance cannot
tell them apart. The run of this section does not meet it.

On the schematic every loop keeps at least 58.3 degrees and 14.7 dB (Schematic at
1.08 V). The wiring of the two-row floor plan costs the margin. On a copy of the
schematic with the extracted wiring capacitances, the capacitance on ``d1`` and ``d2``,
about 180 fF each, and on the mirror nodes ``a1``, ``a2``, ``m1`` and ``m2``, 73 fF to
86 fF each, moves the poles of the differential driver's mirrors and of the drains
close to the loop's crossing. Three attempts on the extracted loops are recorded
(Attempts, 14 and 15). Regrouping the rows and tracks, and a faster gate common-mode
driver, left the differential loop encircling at tt, 27 C, 1.2 V. Compensation large
enough for the extracted loops met both margins at eight points, but the gates then slew
at 15 mV/us and the cell missed the levels by up to 22 %. The drivers run at 62 nA to
0.25 uA so that the squarer stays within the supply row, and in weak inversion their
slew current and their transconductance scale together, so a capacitance that moves the
crossing down by a factor slows the slewing by the same factor. A driver whose output
current grows with its input, or a floor plan with less wiring on ``d1``, ``d2`` and the
mirror nodes, is what the next design needs. The tuning stopped there.

Step
~~~~

No point meets the ripple row. The largest window is the one after power-up at 44
points and the one after the step to ``+3 ib`` at 19, from 67.9 nA at ff_rc_high,
85 C, 1.08 V to 453 nA at ss_rc_low, -40 C, 1.08 V. The loops ring there with the
margins above. The level of a window lies within 1 % of the dc output at 42
points, and the swing is met everywhere.

The small step at ``iin = 0``, read on ``v(g2) - v(g1)``, overshoots by 15.5 % to
25.0 % and meets the row at 42 points. The steps at ``+/-ib`` and ``+/-3 ib``, read on
``isq``, overshoot by 0.9 % to 480 %, and so does the schematic (Schematic at 1.08 V).
The cause is the cell's structure and not a margin. The input enters ``d2``, and the
differential loop first takes the step into M2 alone, through CC2, so ``isq`` first
moves by the change of I_D2 copied into ``sum``, as large as the step itself. Only as
the loop settles is the step shared between M1 and M2, and at ``+/-ib`` the settled
change of ``isq`` is a quarter of the step. In scratch runs on the schematic at tt,
27 C, 1.2 V, ``isq`` first fell by 85 nA on the small step at ``+ib`` and settled 25 nA
below its start. The row needs the copies to see the input's share of both devices
from the start, which the present loop does not give.

Faults
~~~~~~

The sign-off run plants three faults in copies of the project, and the CI run catches
all three. guard_ring_removed drops the p+ guard ring, and the layout's own check
refuses the layout. m1_w_doubled draws M1 twice as wide, and the squarer error on the
extracted netlist rises to between 88.3 % and 98.7 % at all 63 points, so squarer_error
fails. ib_open leaves the ``ib`` pin unfed in the step bench, and the swing falls to
between -101 % and +35.9 % at all 63 points, so squarer_swing fails.

Attempts
--------

This design was worked on the schematic in scratch runs made on 2026-12-25 with decks
that are not kept in the repository. Each line gives the change and what it gave at the
points it names, on the schematic unless it says otherwise.

1. The loop with ideal drivers, its drains held at a fixed ``vd - vs`` and M3 forced to
   a quarter of I_B, at the fifteen process and temperature points. Stacks of 5 units in
   4 columns read up to 7.1 % at ff, -40 C, where the small device nears moderate
   inversion. Stacks of 8 units in 4 columns read 4.0 % at worst with ``vd - vs`` of
   0.5 V to 0.55 V, 4.6 % at ss, 85 C with 0.45 V, and about 10 % at the ``-3 ib`` end
   with 0.65 V at 1.08 V, where P1 and PK1 lose their headroom.
2. P1 and P2 of 16 x 1.5/1 um read 14.2 % at tt, 27 C, 1.2 V, since P2 carried 2 % more
   than P1 at ``-3 ib``. At 16 x 12/4 um the error at tt, 27 C, 1.08 V fell to 3.1 %, but
   their gates put 6.5 pF on ``y`` and slowed the drain common-mode loop. 16 x 8/3 um
   read 2.6 % there and 7.0 % at ss, 85 C, 1.08 V.
3. The bias chain NB, NBP, PB and P3 as plain mirrors with long devices of 2 um put P3
   9 % low at ss, -40 C, 1.08 V and 13 % high at ff, 85 C, 1.32 V, and the error reached
   +8.4 % at ss, -40 C. Lengths of 8 um still left NBP 4 % off. The self-cascoded
   partners NBK, NBPK, PBK, P3K and PRK hold P3 within 1 %.
4. ``vd`` from the first redesign's diode string, now on ``vs``, lay between 0.41 V and
   0.61 V above ``vs`` over the corners, and the error reached 15.4 % at fs, 85 C,
   1.08 V. With ``vd`` forced at ``vs + 0.55 V`` the fifteen points at 1.08 V read 7.5 %
   at worst (ss, 85 C). The threshold-cancelling pair NVA and NVB gives 0.41 V to 0.45 V
   at -40 C and 0.54 V to 0.60 V at 85 C.
5. RS of 3 um held ``vs`` near 0.19 V at ``+/-3 ib``. RS of 2 um, 0.12 V there, took the
   error at ss, 85 C, 1.08 V from 10.2 % to 6.4 %, with the lowest gate still 0.105 V.
6. With fixed sinks on the gates, the operating point at ss, -40 C, 1.08 V did not
   converge, and the ac decks at ff, -40 C, 1.32 V found a dead state, ``vs`` at 5 mV and
   the gates at 38 mV, where the lvt driver pairs starve and the sinks hold the gates
   against the gate common-mode driver. With the balanced differential driver, which
   sinks only through its own pair, the operating point converges at all fifteen points
   at 1.08 V.
7. The drain common-mode loop cut at the gates of P1 and P2 and the output loop cut at
   PO's gate read right-half-plane poles, with margins near -220 degrees at tt, 27 C,
   1.2 V, while a transient held at that point settled. Their Miller capacitors close a
   second path. Cut at the drivers' outputs they read 75 to 103 degrees.
8. The gate common-mode loop with a Miller capacitor from ``c`` to ``d3`` read -10 to -24
   degrees near 90 kHz at tt, 27 C, 1.2 V. With a series RC from ``d3`` to vss it read
   42.7 to 55.6 degrees, and with the driver's gain lowered and RZ3 of 1 Mohm to 1.5
   Mohm, 51 degrees at worst over six corner points.
9. The start-up at tt, 27 C, 1.2 V. NBP's 0.125 uA charged 2.5 pF of PMOS gates on
   ``vbp`` and held ``vd`` below 0.2 V for 3 us. P3, PR, PB and PVX at 4 um in place of
   8 um brought ``vd`` up by 4 us. A pull-up pair alone in the gate common-mode driver
   let the gates overshoot to 0.72 V and took 8 us to bring them back with 31 nA. The
   second offset pair for the pull-down and the split of the capacitance on ``d3``
   between vdd and vss let the cell settle by 12 us at tt, 27 C, 1.2 V and at fs, 85 C,
   1.08 V.
10. The output loop's gain margin at ff, -40 C, 1.32 V was 8.4 dB with an undegenerated
    pair of 0.25 uA, from the plateau that RZO leaves. The degenerated pair of 2 x 62 nA
    gave 15.0 dB.
11. The differential driver with one tail of 0.125 uA could not pull the small gate far
    enough at ss_rc_low, 85 C, 1.08 V after the step to ``+3 ib``, and the cell entered a
    slow cycle with ``d2`` up to 1.05 V. Two tails of 0.125 uA with RD between them keep
    the gain and double the current.
12. The drain common-mode loop at ``+3 ib``, where P1 and P2 carry 0.15 uA, read 28 to
    37 degrees at ss_rc_low, 85 C, 1.08 V. CP1 and CP2 of 1.5 pF with RP1 and RP2 of
    1.5 Mohm gave 57.8 degrees.
13. For the time of a run, fingers of wide devices were merged, from 439 instances to
    303. Fingers of 32 um to 80 um put diffusion more than 15 um from a tap and broke
    the kit's rules LU.2 and LU.3, so no finger is wider than 12 um, and the schematic
    has 354 instances.
14. On the extracted netlist of the two-row floor plan, with the rows in device order,
    ``g1`` and ``g2`` carried 370 fF to 420 fF, the mirror nodes ``m1`` and ``m2``
    180 fF, and the tracks sorted by name put ``g1`` beside ``d3`` with 26 fF. The
    differential loop read 2 encirclements at tt, 27 C, 1.2 V. Rows grouped by loop,
    with some long NMOS devices in the PMOS row, and tracks that keep each loop's nets
    together, cut ``g1`` to 250 fF and moved it away from ``d3``, but the
    differential loop still encircled. The gate common-mode driver at 1:7 in place of
    1:15, which doubles the current and the speed of its mirror nodes, with RZ3 of
    0.59 Mohm, gave 55.0 degrees and 9.9 dB in the differential loop and 32.6 degrees in
    the gate common-mode loop there, with no encirclement.
15. The extracted wiring capacitances of that layout, 767 of them, added to the schematic,
    gave the loop bench's figures there within 2 degrees, and the capacitance on ``d1``
    and ``d2``, about 180 fF each, and on the mirror nodes cost most of the margin. With
    RZ1 and RZ2 of one segment, CC1 and CC2 of three units of 26/26 um (4.1 pF each),
    tails of 62 nA under the differential pair, CP1 and CP2 of three units (4.5 pF each)
    and CC3 and CD3 of two, every loop kept at least 44.0 degrees and 14.85 dB at eight
    points on the extracted netlist of the redrawn layout, 160,496 um^2. Its step bench,
    stopped after 25 points, read a ripple of 152 nA to 763 nA, level errors of 2.0 % to
    22.1 % and a swing down to 74.1 %. The gates slew at 62 nA into 4.1 pF, about
    15 mV/us, and at tt, 27 C, 1.2 V ``d2`` was still 0.12 V above ``d1`` 19.5 us after
    the step to ``+3 ib``, so these values were not kept.


Earlier designs
---------------

=================  ============================  ==========================================
design             sign-off figures              replaced because
=================  ============================  ==========================================
first design,      squarer error 14.4 % at sf,   six uncompensated loops oscillated by
2026-12-24         85 C, met at 58 of 63         14 uA to 48 uA peak to peak at every
                   points, margins -511.0 deg    point, and eleven devices were nfet_01v8,
                   and -149.4 dB, 37,497 um^2    not a device of the specification
first redesign,    squarer error 13.45 % at sf,  each drain had its own gate loop, whose
2026-12-25         85 C, 1.08 V, over 8 % at 15  plant moved 8:1 or more, inside a common
                   of 62 points, phase margin    loop that had to be five times slower,
                   34.91 deg and gain margin     29 pF of compensation and 17.8 uA to
                   7.044 dB at worst, settling   20.1 uA on its schematic, and its CI took
                   207.3 nA, 198,964 um^2        87 min 28 s on two cores
=================  ============================  ==========================================
