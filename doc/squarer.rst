Squarer
=======

The squarer takes a bidirectional input current on ``iin`` and sources
``isq = iin^2 / (8 ib)`` from ``isq``. It is the first block of the Gaussian cell and is
signed off on its own. Its sizes are written directly into ``design/squarer.toml`` until
the solver lands, its netlist is ``templates/squarer.spice.j2`` and its layout is drawn
by ``laidgauss draw``. This is the second design of the cell. The first one oscillated
at every corner, and its record is kept under First design.

Ports
-----

======  =========  =============================================================
port    direction  meaning
======  =========  =============================================================
vdd     supply     1.08 V to 1.32 V
vss     supply     ground and substrate, tied to the p+ guard ring
iin     in/out     input current, -3 ib to +3 ib, into the source of the cascode PK2,
                   a node near 0.66 V at tt, 27 C
ib      in         bias current I_B = 2 uA, sourced from vdd into the diode NBK over NB
isq     out        squared current, sourced into a node near 0.1 V
======  =========  =============================================================

Translinear loop
----------------

M1, M2 and M3 are equal nfet_03v3_nvt arrays of 4 fingers, each a series stack of 5
devices of 0.42/0.9 um. Their sources share the node ``vs``, which the poly resistor RS
holds between 0.09 V and 0.13 V above vss with the current of the loop and its copies.
All of them sit in the substrate, so the body effect is common to the loop. The gates
of M1 and M2 are joined by the matched poly resistors RA and RB, each 14 segments of
0.35/20 um, and M3's gate sits at their midpoint ``c``. A segment reads 147 kohm at tt,
27 C in a separate operating point, so RA and RB are 2.06 Mohm each. In strong
inversion this gives ``sqrt(I_D1) + sqrt(I_D2) = 2 sqrt(I_M3)``, and with
``I_D2 - I_D1 = I_in`` the sum ``I_D1 + I_D2`` is ``2 I_M3 + I_in^2 / (8 I_M3)``.

PM3 feeds M3 with I_B. The diode on the ``ib`` pin is NB under the cascode NBK, whose
gate is also on ``ib``, and NBP under NBPK copies a quarter of I_B into the diode PB, from
which PM3 and PR4 take I_B again. P1 and P2 are equal arrays of 24 pfet_01v8_lvt of
1.5/1.5 um, so ``I_D2 - I_D1`` is the input current. They reach the loop drains through
the cascodes PK1 and PK2, and the input enters on the source of PK2, so the 1 pF of the
input source does not load the drain that gate2 holds. PK1 gives P1 the same kind of
drain as P2. NQ1 and NQ2 sink a standing 0.5 uA from each loop drain, so that P1 and P2
never run out of current at the ends of the input range.

Drain reference and regulation
------------------------------

Every loop drain is held at the reference ``vd``. PVX sources 0.375 uA through RX and
RV into NVD, a diode-connected stack of 24 loop units on vss, so that ``vd`` follows the
knee of the loop device over process and temperature. The diode PKR, fed from ``vx``
above RX, gives the cascodes' gate voltage ``vk``.

Four loops hold the drains. Each has a driver made of a pair of nfet_01v8_lvt of
1/1 um, whose two sides feed pfet_01v8_lvt diodes, with the sensed side's diode copied
onto the output and the output pulled down by a fixed sink. The gate drivers have a
tail of 0.5 uA and a pull-down of 0.25 uA, so that they can source or sink the current
that RA and RB carry at ``+/-3 ib``. The common and output drivers have half of that.

=======  ===========  ==============================  ======================================
loop     holds        drives                          compensation
=======  ===========  ==============================  ======================================
gate1    d1 at vd     g1, the gate of M1 and M1C      CC1, 0.30 pF from g1 to d1 through RZ1
gate2    d2 at vd     g2, the gate of M2 and M2C      CC2, 0.30 pF from g2 to d2 through RZ2
common   d3 at vd     v3, then N3 into the diode PD3  CC3, 3.0 pF from v3 to d3 through RZ3,
                      of the 1:24 mirror P1 and P2    and CD3, 10 pF from d3 to vss
output   sum at vd    y5, the gate of PO and POUT     CC5, 1.5 pF from y5 to sum through RZ5
=======  ===========  ==============================  ======================================

The common loop is a two-stage loop. Its driver is the first stage, and N3 with the
mirror, the gate loops and M3 form the second. CC3 spans the second stage, so the loop
crosses unity near ``g_m / (2 pi CC3)`` of the driver. At tt, 27 C and ``iin = 0`` the
driver's pair gives 1.40 uS from its two transconductances of 3.01 uS and 2.61 uS in a
separate operating point, which with 3.03 pF predicts 73.5 kHz. The loop bench reads
the value in the table of Results. The second stage passes through the gate loops and
is slow, so above their crossing CC3 couples ``v3`` straight back onto ``d3`` through a
driver that does not invert. Without CD3 that path is positive feedback, and the cell
ran away from its operating point within 100 ns. CD3 divides the coupling by four.
NL3 under N3 limits the current that the common loop can pull from ``y3`` to 0.5 uA,
which bounds P1 and P2 at power-up.

Output and cancellation
-----------------------

M1C and M2C, half of M1 and M2, copy the loop currents into ``sum``, which carries
``I_M3 + I_in^2 / (16 I_M3)``. PR4, equal to PM3 and with its drain at the same
voltage, returns I_B into ``sum``, so M3 itself is the replica at ``iin = 0``. NOS sinks
a standing 125 nA from ``sum``, and NO a few nanoamperes more, so that PO always
conducts, the deliberate positive residual of the design review, finding 3. POUT copies
PO twice into ``q``, NST removes twice NOS's current there, and the cascode PQ on ``vk``
passes the rest to ``isq``.

The compensation capacitors are cap_mim_m3_1, drawn in a bay to the right of the two
device rows. The plan puts them over the devices. The kit's rule capm.10 forbids a capm
edge across diffusion, poly, li, met1 or a well, and neither deck that signoff runs
checks it, so the generator keeps them clear of every device instead.

Gate window and headroom
------------------------

The table gives the loop gates at the ends of the input range and the least
V_DS - V_DSsat of the listed devices over ``iin = -3 ib``, 0 and ``+3 ib`` at the five
processes and three temperatures at 1.08 V. It comes from
``python3 studies/gate_window.py -j 4``, run on the schematic netlist of this design on
2026-12-24. V_DSsat is the kit model's value for the device at the drain end of a
stack, where a stack leaves saturation first.

=========  ===========  ===========  ===========  ===========
point      g1, +3 ib    g2, -3 ib    g1, -3 ib    g2, +3 ib
=========  ===========  ===========  ===========  ===========
tt -40 C   0.299 V      0.300 V      0.615 V      0.619 V
tt 27 C    0.241 V      0.242 V      0.622 V      0.628 V
tt 85 C    0.189 V      0.192 V      0.625 V      0.631 V
ss -40 C   0.352 V      0.354 V      0.698 V      0.704 V
ss 27 C    0.295 V      0.298 V      0.713 V      0.721 V
ss 85 C    0.245 V      0.249 V      0.720 V      0.730 V
ff -40 C   0.248 V      0.248 V      0.538 V      0.541 V
ff 27 C    0.188 V      0.189 V      0.540 V      0.544 V
ff 85 C    0.136 V      0.138 V      0.538 V      0.543 V
sf -40 C   0.200 V      0.201 V      0.511 V      0.517 V
sf 27 C    0.142 V      0.144 V      0.520 V      0.525 V
sf 85 C    0.089 V      0.092 V      0.523 V      0.529 V
fs -40 C   0.396 V      0.397 V      0.713 V      0.719 V
fs 27 C    0.337 V      0.340 V      0.720 V      0.728 V
fs 85 C    0.290 V      0.294 V      0.723 V      0.734 V
=========  ===========  ===========  ===========  ===========

======  ======================  ==================================
device  least V_DS - V_DSsat    where
======  ======================  ==================================
M1      -0.023 V                sf, 85 C, iin = -3 ib
M2      -0.026 V                sf, 85 C, iin = +3 ib
M3      0.082 V                 sf, 85 C, iin = +3 ib
M1C     -0.080 V                sf, 85 C, iin = -3 ib
M2C     -0.085 V                sf, 85 C, iin = +3 ib
P1      0.141 V                 fs, 85 C, iin = -3 ib
P2      0.219 V                 fs, 85 C, iin = +3 ib
PK1     -0.019 V                fs, 85 C, iin = -3 ib
PK2     -0.020 V                fs, 85 C, iin = +3 ib
PM3     0.280 V                 fs, 85 C, iin = -3 ib
PR4     0.263 V                 fs, 85 C, iin = 0
PO      0.216 V                 fs, 85 C, iin = +3 ib
POUT    0.097 V                 fs, 85 C, iin = +3 ib
PQ      0.274 V                 sf, 85 C, iin = 0
NQ1     0.351 V                 sf, 85 C, iin = +3 ib
NQ2     0.352 V                 sf, 85 C, iin = -3 ib
N3      0.232 V                 sf, -40 C, iin = -3 ib
NL3     -0.086 V                ss, 85 C, iin = +3 ib
NST     0.340 V                 sf, 85 C, iin = 0
PU1     0.136 V                 fs, 85 C, iin = -3 ib
PU2     0.124 V                 fs, 85 C, iin = +3 ib
ND1     0.002 V                 sf, 85 C, iin = +3 ib
ND2     0.004 V                 sf, 85 C, iin = -3 ib
PU3     0.362 V                 fs, -40 C, iin = -3 ib
ND3     0.221 V                 sf, 85 C, iin = +3 ib
======  ======================  ==================================

The gates stay between 0.089 V and 0.734 V, inside the reach of their drivers. The
margins are short of the plan's 100 mV at several devices. M1, M2 and their copies
leave saturation at sf, 85 C with the large current, where the knee of the 5-unit
device lies above ``vd``. The cascodes PK1 and PK2 have no margin at fs, 85 C, and the
pull-downs ND1 and ND2 reach the lowest gates with 2 mV to 4 mV to spare. NL3 is a
current limit and sits in triode whenever the common loop asks for less than its
0.5 uA, so its margin is not a requirement.

Benches
-------

Three benches of ``signoff/gauss.toml`` measure the squarer on its extracted netlist at
the seven corners, at -40 C, 27 C and 85 C and at 1.08 V, 1.2 V and 1.32 V. Each finds
its operating point at ``iin = 0`` from the nodesets of ``benches/squarer_nodesets.spice``
and reaches ``+3 ib`` and ``-3 ib`` from there in steps of ``ib / 2``, as a dc sweep. The
cell has more than one dc state, so all three benches reach each input the same way.
The nodesets put every named net near its level at tt, 27 C.

Transfer
~~~~~~~~

The transfer bench sweeps ``iin`` over ``+/-3 ib`` with ``isq`` held at 0.1 V and prints
``error_pct`` for the row squarer_error, the residual ``isq`` at ``iin = 0``
(``residual_na``), its slope against vdd over +/-20 mV (``residual_slope_na_per_v``) and
the part of the error that is odd in ``iin``, at ``2 ib`` (``odd_error_pct``).

Step
~~~~

The step bench ramps vdd and ``ib`` up in 1 us with ``iin = 0`` and 1 pF on ``iin``, then
steps ``iin`` to ``+3 ib`` at 20.5 us, back to 0 at 40.5 us and to ``-3 ib`` at 60.5 us.
Each level is judged in the 4 us that end 0.5 us before the next step, that is 15.5 us
to 19.5 us after its own step, against the dc output at the same input. The transient
runs over 80 us with a largest step of 20 ns, 4000 steps or more. ngspice sets no upper
bound on the steps that it adds where it cuts the step, and its transient iteration
limit (ITL5) is not implemented, so signoff's time-out of 30 minutes a run is the only
bound above.

===================  ======================  ==========================================
figure               row                     meaning
===================  ======================  ==========================================
``ripple_na``        squarer_settling        largest peak-to-peak ``isq`` in a window
``level_error_pct``  squarer_levels          largest distance of a window's mean from
                                             the dc output, in % of ``9 ib / 8``
``swing_pct``        squarer_swing           smaller of the two settled steps from 0 to
                                             ``+3 ib`` and to ``-3 ib``, in % of
                                             ``9 ib / 8``
===================  ======================  ==========================================

The level check compares each window with the cell's own dc output, so a cell that is
dead at dc as well, such as one with no bias, agrees with itself. The swing row catches
it. Its bound is the least step that a cell meeting squarer_error (8 % at each end) and
squarer_levels (1 % at each end) can show.

Loop gain
~~~~~~~~~

The loop-gain bench is a command, ``python3 -m laidgauss.loop``, which signoff runs at
every point with the extracted netlist. It cuts each loop of ``benches/loop.toml`` by
moving the listed terminals onto a net of their own, joined to the old one by a 0 V
source, with a current source into the old net. ``benches/loop.sp`` then runs in two
stages. The first finds the three operating points, as above, and writes every node
voltage. The second starts from those voltages as nodesets, which spares each ac run
the gmin stepping of a cold start, and makes two ac runs at each cut: 1 V in the series
source, then 1 A from the current source. From the voltage beyond the cut in the first
run (``v_s``) and the current through the cut in the second (``i_t``), the return ratio
is Tian's

    T = (T_v T_i - 1) / (T_v + T_i + 2) = (i_t - v_s - 1) / (v_s - i_t),

with ``T_v = -(v_s + 1) / v_s`` and ``T_i = (1 - i_t) / i_t``. The sweep runs from 1 Hz to
10 GHz at 25 points a decade. Where T moves by more than 20 degrees or 6 dB between two
points, that band is swept again at 400, 4000 and then 40000 points a decade, and at 20
points at least. A phase step of more than 90 degrees that remains fails the run. Above
the last point where ``|T|`` exceeds -20 dB the phase is neither refined nor checked,
since no unity-gain crossing lies there and a gain margin found there exceeds 20 dB.

The phase is followed continuously from 1 Hz. A loop whose T is negative there is
positive feedback, so its phase starts at -180 degrees, and its gain margin is also
taken at 1 Hz. The phase margin is 180 degrees plus the phase where ``|T|`` passes 1,
the least over all such crossings, and 180 degrees for a loop that never reaches 1.
The gain margin is the least of ``-20 log |T|`` where the phase passes -180 degrees
(modulo 360). For a loop whose phase never gets there, it is taken at 10 GHz.

=============================  ==================================================
figure                         meaning
=============================  ==================================================
``phase_margin_deg``           least phase margin over the loops and the inputs
                               ``-3 ib``, 0 and ``+3 ib``, for the row phase_margin
``gain_margin_db``             least gain margin over the same, for gain_margin
``phase_margin_LOOP_deg``      least phase margin of one loop over the inputs
``gain_margin_LOOP_db``        least gain margin of one loop over the inputs
``unity_gain_hz``              unity-gain frequency of loop common at ``iin = 0``
=============================  ==================================================

The bench's tests run it on stand-in cells. An ideal loop of two transconductors and
two poles reads within 0.5 degrees of its calculated margin, also when the second
stage loads the first, and fails both margins with its sense swapped. A resonance of
Q = 300 reads its gain margin within 0.02 dB of the calculation only with the finer
sweeps. A diode-connected nfet_01v8_lvt of 2/1 um at 1 uA with 10 pF on its drain at tt,
27 C reads a unity-gain frequency of 310.19 kHz, against ``g_m / (2 pi C)`` = 310.77 kHz
from the device's own ``g_m`` of 19.53 uS in a separate operating point.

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
* The 63 runs took 1362 s of processor time under hsa and 313 s under spe. Of the 17
  dc points of a run, spe needed gmin stepping at none in 45 runs and at 8 at most. hsa
  needed none in 8 runs and up to 17.
* During gmin stepping the kit's xhigh_po resistor model raises a value out of range
  for ``^``, which ngspice prints as an error. That voids six hsa runs and one spe run
  (ss, -40 C, 1.2 V).

KLU was tried as the solver. It refuses a nodeset on a node whose matrix entry it has
not built, which aborts the loop-gain bench's ac runs, and under hsa at tt, 27 C, 1.2 V,
with the earlier nodesets on eight nets, it reached another dc state (913 %), so the
default solver stays. Every simulation sets gmin to 1e-15 S through ``[spice] options``.

Results
-------

The figures of this section come from ``signoff run signoff/gauss.toml -j 24`` on
2026-12-24 on this machine, eight cores, which measured the extracted netlist at all 63
points in spe mode. DRC, LVS and extraction pass. The run was stopped during its fault
runs, so it gave no verdict and no figures for the faults. Every row below is missed and
stands in ``signoff/pending``.

================  ==============  ==============================  ======================
row               worst           where                           range over the points
================  ==============  ==============================  ======================
squarer_error     10.74 %         fs, 85 C, 1.08 V                1.59 % to 10.74 %
squarer_settling  10,425 nA       fs, -40 C, 1.32 V               4,242 nA to 10,425 nA
squarer_levels    146.1 %         ff, 27 C, 1.32 V                34.0 % to 146.1 %
squarer_swing     -57.5 %         ff, 27 C, 1.32 V                -57.5 % to 78.2 %
phase_margin      -135.4 deg      ss_rc_low, 27 C, 1.08 V         -135.4 deg to 79.0 deg
gain_margin       -39.82 dB       sf, 85 C, 1.08 V                -39.82 dB to 4.59 dB
================  ==============  ==============================  ======================

The squarer error meets its row at 53 points and is over 8 % at ten, all of them at
85 C. The phase margin is met at 5 points. By loop:

=======  ==============================  ==============================
loop     phase margin                    gain margin
=======  ==============================  ==============================
gate1    -63.8 deg to 92.8 deg           -39.82 dB to 11.61 dB
gate2    68.1 deg to 125.3 deg           -7.65 dB to 39.61 dB
common   -135.4 deg to 85.5 deg          -15.98 dB to 100.3 dB
output   61.8 deg to 81.7 deg            -10.91 dB to 41.13 dB
=======  ==============================  ==============================

The common loop crosses unity between 58.9 kHz and 93.7 kHz at ``iin = 0``, and at
73.56 kHz at tt, 27 C, 1.2 V, against the 73.5 kHz of the hand calculation under Drain
reference and regulation.

The same design on the schematic at tt, 27 C, 1.2 V, from ``signoff sim
signoff/gauss.toml loop`` and ``step`` with ``--corner tt --schematic``, keeps 56.6 deg
and 12.75 dB at worst (gate1) and crosses unity at 77.2 kHz in the common loop. Its
levels at ``iin = 0`` and ``+3 ib`` agree with their dc values within 0.1 % of full
scale, with 79 nA and 118 nA peak to peak left in the two windows at ``iin = 0``. After
the step to ``-3 ib`` it swings by 4.17 uA peak to peak and its level is 16.1 % off. The
extracted netlist loses the margin of the common loop and of gate1.

On the extracted netlist at tt, 27 C, 1.2 V, a transient started from the dc operating
point with the supplies held stays at that point for the 3 us that it ran. The step
bench's power-up does not reach it. The cell starts after about 3 us and falls into a
limit cycle with 0.8 V peak to peak on the gates, so every window of the step bench
reads 4.2 uA to 10.4 uA peak to peak.

Attempts
--------

The redesign was worked on the schematic in scratch runs made on 2026-12-24 with
scripts that are not kept in the repository. Each line gives the change and what it
gave at tt, 27 C, 1.2 V unless it says otherwise.

1. Drivers as pairs referenced to ``vd`` and the input straight on M2's drain. The
   transfer read 6.4 %, but the 1 pF of the input then loads the drain that gate2
   holds, so this was left.
2. The cascodes PK1 and PK2 with P1 and P2 of 0.5 um length. The error odd in the
   input reached -16 % at ``-3 ib``, since the two drains differ by the cascodes'
   V_SG and short devices copy poorly. At 2 um the transfer read 2.2 %, and 29 of the
   63 points missed 8 %, mostly at 1.08 V.
3. Every driver referenced to ``d3`` instead of ``vd``. This removed the drivers'
   offsets from the residual but made a path from ``d3`` through the gates back to M3
   of positive sign, and the dc sweeps fell into other states.
4. The common pair degenerated by 570 kohm resistors to slow the common loop. Its
   phase margin rose to 20 deg at ``iin = 0``, and the transfer sweep fell into another
   state at every point.
5. The common pair driving the diode PD3 directly, balanced by PS3, with 3 pF on
   ``d3``. The transfer read 6.1 %, and the common loop crossed unity near 1 MHz, about
   where the gate loops cross, with no margin.
6. The common loop in two stages, as now, with 1.5 pF from ``v3`` to ``d3`` and no
   capacitor on ``d3``, RA and RB of 28 segments of 0.35/80 um, standing currents in
   the loop drains and NVD on vss. The loop bench met both margins on the schematic,
   but the step bench's power-up ended in a relaxation oscillation of about 2 us with
   the gates swinging from rail to rail.
7. RA and RB of 14 segments of 0.35/20 um, and the limit NL3 under N3. The relaxation
   became a limit cycle near 3 MHz with ``v3`` reaching 0 V in each period.
8. CC3 as a series RC from ``v3`` to vss instead of across the second stage. The
   common loop crossed unity at 6 MHz with -117 deg.
9. The common driver inverting, with CC3 across it and a limited PMOS and NMOS mirror
   from ``v3`` onto ``y3``. The gain from ``v3`` to M3's current, about 70 uS, put the
   crossing near 7 MHz, and the power-up settled 10 uA away from the dc output.
10. A floor on ``v3`` from a clamp on a replica of N3's gate voltage, so that N3 never
    turns off. The mean levels came right, and 0.7 V peak to peak at 2.4 MHz remained
    on ``d3``.
11. A transient from the dc point with the supplies held showed ``v3`` and ``d3`` rising
    together within 100 ns. With 1 pF from ``d3`` to vss the point still ran away more
    slowly, with 3 pF it was at the edge and with 5 pF it held. CD3 of 5 pF gave the
    right level at ``iin = 0`` on power-up, and gate1 fell to -7 deg at ``+3 ib``.
12. CD3 of 10 pF and CC3 of 3 pF. The common loop crossed at 76 kHz and gate1 kept
    52 deg. The dc point at ``-3 ib`` had ``d1`` 55 mV above ``vd``, since the gate drivers
    had to carry about 90 nA through RA and RB.
13. RA and RB of 0.35/40 um, 28 and 20 segments. Resonances between 500 kHz and
    700 kHz took the gate loops to -1 deg and 11 deg.
14. The design signed off here, 12 with the gate drivers' tail and pull-down doubled.
    On the schematic every loop keeps 56.6 deg or more at the three inputs, and the
    levels at ``iin = 0`` and ``+3 ib`` settle. After the step to ``-3 ib`` the cell
    enters a limit cycle of about 15 us. The branch of M2 carries about 0.6 uA there,
    so a small shortfall of P2 empties ``d2``, ``g2`` falls to 0 V, ``c`` follows and the
    common loop winds up until ``d2`` returns, then overshoots.

The common loop is stable in the small at every point of the schematic run at tt, but
the cell has large-signal limit cycles at power-up and after a step to ``-3 ib``. The
next steps are a bound on how far ``c`` can fall when a gate loop saturates, so that the
common loop does not wind up, and a study of the parasitics that the extraction adds
to the common loop and gate1.

First design
------------

The first design kept its sources on vss, held every loop, copy and replica drain at
the V_GS of an nfet_01v8 sense device, and had six regulation loops without
compensation. Its sign-off run of 2026-12-24 measured a squarer error of 14.4 % at sf,
85 C and met the row at 58 of 63 points, oscillated by 14 uA to 48 uA peak to peak at
every point, and read -511.0 deg and -149.4 dB at worst. Eleven of its devices were
nfet_01v8, which is not one of the specification's devices, and its layout covered
37,497 um^2.

