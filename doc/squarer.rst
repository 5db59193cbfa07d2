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
which PM3 and PR4 take I_B again. P1 and P2 are equal arrays of 16 pfet_01v8_lvt of
1.5/1 um, so ``I_D2 - I_D1`` is the input current. They reach the loop drains through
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

Four loops hold the drains. The gate drivers are pairs of nfet_01v8_lvt of 1/1 um with
a tail of 0.5 uA, whose two sides feed pfet_01v8_lvt diodes. The sensed side's diode is
copied onto the output, and a fixed sink of 0.25 uA pulls the output down, so that the
driver can source or sink the current that RA and RB carry at ``+/-3 ib``.

The common and output drivers must slew their compensation capacitors over a large
range after a step, so each is built from two offset pairs. In the pair that pulls up,
the sensed net drives one device of 1/1 um and ``vd`` drives K devices of the same length
in parallel (K = 32 for the common driver and 16 for the output driver, as 4 um
fingers). Only the small device's current is used, and PA and PU copy it onto the
output. The pair that pulls down is its mirror image, with the small device on ``vd``, and
its current reaches the output through PB, PC and the NMOS mirror NM and ND. At balance
each small device carries ``I_T / (K + 1)`` of its tail I_T, and the two equal currents
cancel at the output. The small-signal transconductance is
``2 I_T K / ((K + 1)^2 n U_T)``, about 1.7 uS for the common driver with I_T = 1 uA and
1.6 uS for the output driver with I_T = 0.5 uA, near that of a plain pair with a
quarter of the current. Once the input passes about ``n U_T ln K``, 100 mV to 120 mV, the
driver delivers up to I_T in either direction, eight times what the plain pair could.
The mirrors of these drivers are 1/0.5 um, short so that their poles stay above 10 MHz
at the 30 nA of balance.

The drivers draw 4.5 uA in all, 0.75 uA for each gate driver, 2 uA for the common driver
and 1 uA for the output driver. This is more than twice the 2 uA that the plan gives the
drivers, and the settling rows are still missed with it (Results).

=======  ===========  ==============================  ======================================
loop     holds        drives                          compensation
=======  ===========  ==============================  ======================================
gate1    d1 at vd     g1, the gate of M1 and M1C      CC1, 0.6 pF from g1 to d1 through RZ1,
                                                      4 segments of 0.35/15 um
gate2    d2 at vd     g2, the gate of M2 and M2C      CC2, 0.6 pF from g2 to d2 through RZ2,
                                                      5 segments of 0.35/15 um
common   d3 at vd     v3, then N3 into the diode PD3  CD3, 15 pF from d3 to vdd, CD3G,
                      of the 1:6 mirror P1 and P2     5 pF from d3 to vss, and CC3, 9.1 pF
                                                      from v3 to vss through RZ3,
                                                      2 segments of 0.35/20 um
output   sum at vd    y5, the gate of PO and POUT     CC5, 1.5 pF from y5 to sum through RZ5
=======  ===========  ==============================  ======================================

The capacitances are those of the drawn cap_mim_m3_1 area at about 2 fF/um^2, and a
0.35/20 um segment of xhigh_po is about 147 kohm at tt, 27 C.

The gate loops are Miller loops. The driver is the first stage, M1 or M2 the second,
and the capacitor spans the second stage through its nulling resistor. The transconductance
of M1 and M2 changes about 8:1 over the input range, so each resistor is a compromise
between the low-current end, which wants more lead, and the high-current end, where
more resistance raises the gain above the zero and takes the gain margin. The two loops
are not alike, since the input enters at the source of PK2, and RZ1 and RZ2 were chosen
separately (Attempts, 17 and 19).

The common loop sets the current of P1 and P2 so that M3, whose gate is the midpoint
``c``, carries the I_B of PM3. It runs from ``d3`` through the driver to ``v3``, through N3
and the diode PD3 into P1 and P2, and through both gate loops back to M3. By the loop's
equation P1 carries ``I_D1`` and the 0.5 uA of NQ1, that is 6.63 uA at ``iin = -3 ib``,
2.5 uA at 0 and 0.63 uA at ``+3 ib``. An undegenerated N3 would make the loop's gain
follow that current, so N3 is degenerated by RL3, 2 segments of 0.35/17.5 um, and its
transconductance into the mirror is set mostly by RL3. CD3 and CD3G put the dominant
pole on ``d3``, and CC3 with RZ3 puts a second pole and a zero on ``v3``. The loop is
kept below the gate loops in unity-gain frequency, since both gate loops are inside it.
A Miller capacitor from ``v3`` to ``d3`` is not used, because it closes a second loop
from ``v3`` through the mirror and the gate loops back to ``d3`` that oscillated at ``-3
ib`` (Attempts, 14 and 15).

CD3 returns to vdd and CD3G to vss. The supply ramp then lifts ``d3`` to about three
quarters of vdd at power-up, above ``vd``, and the common driver raises ``v3`` at once
instead of waiting until PM3 has charged 20 pF. With all 20 pF on vdd, ``d3`` started
near vdd and took too long to come down at 1.2 V and 1.32 V, and with an even split it
started below ``vd`` at 1.08 V (Attempts, 28). For the loop the two returns are the
same, since both supplies are quiet.

At ``iin = 0`` the output reads M3's current against I_B twice, and any current in CD3
and CD3G is a difference between them. A drift of 1 mV/us on ``d3`` shows as 40 nA on
``isq``, so the windows at ``iin = 0`` see how far the common loop still has to settle
after the driver's offset pairs have handed over to its small-signal gain.

RL3 and the mirror ratio set the top of ``v3``. The drop across RL3 at ``-3 ib`` adds to
the V_GS of N3. With the 1:6 mirror and 2 segments of 0.35/20 um, ``v3`` reached the top
of the driver's range at sf, 1.08 V and -40 C, gate2 kept 4.2 dB of gain margin there
and the step to ``-3 ib`` fell short of its level (Attempts, 25).

Output and cancellation
-----------------------

M1C and M2C, half of M1 and M2, copy the loop currents into ``sum``, which carries
``I_M3 + I_in^2 / (16 I_M3)``. PR4, equal to PM3 and with its drain at the same
voltage, returns I_B into ``sum``, so M3 itself is the replica at ``iin = 0``. NOS sinks
a standing 250 nA from ``sum``, and NO a few nanoamperes more, so that PO always
conducts, the deliberate positive residual of the design review, finding 3. POUT copies
PO twice into ``q``, NST removes twice NOS's current there, and the cascode PQ on ``vk``
passes the rest to ``isq``.

The compensation capacitors are cap_mim_m3_1, drawn in a bay to the right of the two
device rows. The plan puts them over the devices. The kit's rule capm.10 forbids a capm
edge across diffusion, poly, li, met1 or a well, and neither deck that signoff runs
checks it, so the generator keeps them clear of every device instead.

Every net runs on a met3 track of its own in the channel between the two rows, and the
devices reach their tracks through met2 stubs. The ports take the lowest tracks and
``[layout] tracks`` gives the order of the rest. It keeps each gate loop's nets together
between short tracks, puts ``vd`` between ``vn`` and ``vx`` of its own string, and lets
no two loops share a long edge (Attempts, 27).

Gate window and headroom
------------------------

The table gives the loop gates at the ends of the input range and the least
V_DS - V_DSsat of the listed devices over ``iin = -3 ib``, 0 and ``+3 ib`` at the five
processes and three temperatures at 1.08 V. It comes from
``python3 studies/gate_window.py -j 2``, run on the schematic netlist of this design on
2026-12-24. V_DSsat is the kit model's value for the device at the drain end of a
stack, where a stack leaves saturation first.

=========  ===========  ===========  ===========  ===========
point      g1, +3 ib    g2, -3 ib    g1, -3 ib    g2, +3 ib
=========  ===========  ===========  ===========  ===========
tt -40 C   0.301 V      0.302 V      0.613 V      0.619 V
tt 27 C    0.241 V      0.243 V      0.621 V      0.628 V
tt 85 C    0.190 V      0.192 V      0.623 V      0.631 V
ss -40 C   0.353 V      0.355 V      0.696 V      0.704 V
ss 27 C    0.296 V      0.299 V      0.710 V      0.720 V
ss 85 C    0.245 V      0.250 V      0.717 V      0.730 V
ff -40 C   0.251 V      0.251 V      0.537 V      0.542 V
ff 27 C    0.189 V      0.190 V      0.538 V      0.544 V
ff 85 C    0.137 V      0.138 V      0.536 V      0.543 V
sf -40 C   0.201 V      0.202 V      0.510 V      0.517 V
sf 27 C    0.143 V      0.145 V      0.518 V      0.525 V
sf 85 C    0.090 V      0.092 V      0.521 V      0.529 V
fs -40 C   0.396 V      0.398 V      0.711 V      0.719 V
fs 27 C    0.337 V      0.340 V      0.718 V      0.728 V
fs 85 C    0.290 V      0.294 V      0.720 V      0.733 V
=========  ===========  ===========  ===========  ===========

======  ======================  ==================================
device  least V_DS - V_DSsat    where
======  ======================  ==================================
M1      -0.022 V                sf, 85 C, iin = -3 ib
M2      -0.026 V                sf, 85 C, iin = +3 ib
M3      0.072 V                 sf, 85 C, iin = +3 ib
M1C     -0.088 V                sf, 85 C, iin = -3 ib
M2C     -0.094 V                sf, 85 C, iin = +3 ib
P1      0.145 V                 fs, 85 C, iin = -3 ib
P2      0.219 V                 fs, 85 C, iin = +3 ib
PK1     -0.018 V                fs, 85 C, iin = -3 ib
PK2     -0.020 V                fs, 85 C, iin = +3 ib
PM3     0.263 V                 fs, 85 C, iin = -3 ib
PR4     0.250 V                 fs, 85 C, iin = 0
PO      0.195 V                 fs, 85 C, iin = +3 ib
POUT    0.088 V                 fs, 85 C, iin = +3 ib
PQ      0.275 V                 sf, 85 C, iin = 0
NQ1     0.351 V                 sf, 85 C, iin = +3 ib
NQ2     0.353 V                 sf, 85 C, iin = -3 ib
N3      -0.021 V                sf, -40 C, iin = -3 ib
NST     0.341 V                 sf, 85 C, iin = 0
PU1     0.139 V                 fs, 85 C, iin = -3 ib
PU2     0.125 V                 fs, 85 C, iin = +3 ib
ND1     0.003 V                 sf, 85 C, iin = +3 ib
ND2     0.005 V                 sf, 85 C, iin = -3 ib
PU3     0.167 V                 ss, -40 C, iin = -3 ib
ND3     0.229 V                 ff, 85 C, iin = +3 ib
NT3     -0.003 V                ff, -40 C, iin = +3 ib
NS3     -0.003 V                ff, -40 C, iin = +3 ib
PU5     0.126 V                 fs, 85 C, iin = 0
ND5     0.199 V                 sf, -40 C, iin = +3 ib
NT5     -0.003 V                ff, -40 C, iin = +3 ib
NS5     -0.002 V                ff, -40 C, iin = +3 ib
======  ======================  ==================================

The gates stay between 0.090 V and 0.733 V, inside the reach of their drivers. The
margins are short of the plan's 100 mV at several devices. M1, M2 and their copies
leave saturation at sf, 85 C with the large current, where the knee of the 5-unit
device lies above ``vd``. The cascodes PK1 and PK2 have no margin at fs, 85 C, and the
pull-downs ND1 and ND2 reach the lowest gates with 3 mV to 5 mV to spare. N3 is 21 mV
into triode at sf, -40 C and ``-3 ib``, where ``v3`` is highest. The tails of the
expanding drivers sit at their knee at ff, -40 C, where the wide devices on ``vd`` hold
their sources low, near 0.15 V at tt.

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

After its five dc analyses the bench checks every net of the nodesets. Where one lies
more than 0.2 V outside the supplies in any of them, it prints an error line with the
net and its range and exits with 1, so that signoff fails that point instead of taking
figures from a dc state that is not the cell's. The loop bench makes the same check on
every node of its operating points (Loop gain).

Step
~~~~

The step bench ramps vdd and ``ib`` up in 1 us with ``iin = 0`` and 1 pF on ``iin``, then
steps ``iin`` to ``+3 ib`` at 20.5 us, back to 0 at 40.5 us and to ``-3 ib`` at 60.5 us.
Each level is judged in the 4 us that end 0.5 us before the next step, that is 15.5 us
to 19.5 us after its own step, against the dc output at the same input. The transient
runs over 80 us with a largest step of 20 ns, 4000 steps or more, and integrates by
Gear's method. Under the trapezoidal rule the current through the output source
alternated at every time step while every node was steady, which read as ripple, and
the bench's tests show that Gear still reads a sustained oscillation at its full size. ngspice sets no upper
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

The step bench checks the nets of the nodesets in its three dc analyses as the transfer
bench does. Where one lies more than 0.2 V outside the supplies, the dc levels are not
the cell's, so the bench gives no ``level_error_pct`` and signoff reads squarer_levels as
not measured at that point. The ripple and the swing come from the transient alone and
are still given.

Loop gain
~~~~~~~~~

The loop-gain bench is a command, ``python3 -m laidgauss.loop``, which signoff runs at
every point with the extracted netlist. It cuts each loop of ``benches/loop.toml`` by
moving the listed terminals onto a net of their own, joined to the old one by a 0 V
source, with a current source into the old net. ``benches/loop.sp`` then runs in two
stages. The first finds the three operating points, as above, on the netlist without the
cuts, and writes every node voltage. The second stage starts from those voltages as
nodesets, each cut net at the voltage of the net it was cut from, which spares each ac
run the gmin stepping of a cold start, and makes two ac runs at each cut: 1 V in the
series source, then 1 A from the current source. From the voltage beyond the cut in the
first run (``v_s``) and the current through the cut in the second (``i_t``), the return
ratio is Tian's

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
A phase above 0 at a crossing is a lead that a loop without a right-half-plane pole
cannot have at a falling crossing, so the lead itself is read as a negative phase margin.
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

The operating points are found without the cuts because the cuts' extra sources change
the order in which ngspice factors the matrix, and with it where gmin stepping lands. On
the cut netlist, in the sign-off run of 2026-12-24 made before this change, gmin
stepping took the operating point at sf, -40 C, 1.32 V (``iin = 0``) and at tt, -40 C,
1.32 V (``-3 ib``) into states with nodes of RL3 at 62 kV and at -8.5e14 V. The body of
the kit's xhigh_po model scales its resistance by ``1 - b (sqrt(1 + (k V)^2) - 1)`` with
b = 0.1228, which turns negative above about 210 V across a 0.35/17.5 um segment, so
such a state solves the model equations though not the device. Without the cuts both
points reached the intended state, and where the two netlists reached the same state
they agreed to the last printed digit. Without the cuts the point at sf, -40 C, 1.08 V
lands in such a state instead, as it does in the transfer and step benches (Results). Source stepping in place of gmin stepping was
also tried, and it moved the failure to the transfer bench at fs, -40 C, 1.2 V. A point
that still holds a node more than 0.2 V outside the supplies fails the bench, with the
node's name, instead of being measured.

Each cut must open every loop through it. The common loop is cut at the gate of N3,
since a cut at the driver's input on ``d3`` leaves closed the path from ``v3`` through
N3, the mirror and the gate loops back to ``d3``. With a Miller capacitor from ``v3`` to
``d3`` no single cut opened both, and the bench read the previous design as stable at
``-3 ib`` while a transient held at that point oscillated.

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
* During gmin stepping the kit's xhigh_po resistor model raises a value out of range for
  ``^``, which ngspice prints as an error. That voids six hsa runs and one spe run (ss,
  -40 C, 1.2 V). In the sign-off run of 2026-12-25 it voided the step bench's run at ss,
  -40 C, 1.32 V under the fault ``ib_open``, where the operating point with ``ib`` open
  fails gmin and source stepping, so signoff reads squarer_swing there as an error and
  does not see the fault caught. A second run on 2026-12-25 with gmin stepping turned
  off in the step bench (``.option gminsteps=0``) gave no error there, and signoff saw
  the fault caught, but without the fault the bench then reached dc states outside the
  supplies at ff_rc_high, -40 C, 1.08 V and fs, -40 C, 1.2 V and lost its levels at
  both, where the bench with gmin stepping reads 1.79 % and 1.09 %. The step bench keeps
  gmin stepping, and the fault stands in ``signoff/pending``.

KLU was tried as the solver. It refuses a nodeset on a node whose matrix entry it has
not built, which aborts the loop-gain bench's ac runs, and under hsa at tt, 27 C, 1.2 V,
with the earlier nodesets on eight nets, it reached another dc state (913 %), so the
default solver stays. Every simulation sets gmin to 1e-15 S through ``[spice] options``.

Results
-------

The figures of this section come from ``signoff run signoff/gauss.toml -j 7`` on
2026-12-25 on this machine, which measured the extracted netlist at all 63 points in spe
mode and ran the faults. Its spec check took 903 s and its faults 1854 s on seven cores.
DRC, LVS and extraction pass. The verdict was SIGNOFF FAIL, since the fault ``ib_open``,
which signoff did not see caught (Simulation settings), was not yet in
``signoff/pending``. With that row in the list, the CI run of the same design ended with
SIGNOFF OPEN. The squarer covers 198,964 um^2. Every row below except squarer_swing is
missed and stands in ``signoff/pending``.

================  ==============  ==============================  ======================
row               worst           where                           range over the points
================  ==============  ==============================  ======================
squarer_error     13.45 %         sf, 85 C, 1.08 V                2.70 % to 13.45 %
squarer_settling  207.3 nA        sf, 85 C, 1.08 V                2.01 nA to 207.3 nA
squarer_levels    6.16 %          sf, -40 C, 1.08 V               0.24 % to 6.16 %
squarer_swing     86.6 %          sf, 85 C, 1.08 V                86.6 % to 97.2 %
phase_margin      34.91 deg       ss_rc_low, 85 C, 1.08 V         34.91 deg to 53.15 deg
gain_margin       7.044 dB        ff_rc_high, -40 C, 1.08 V       7.044 dB to 12.33 dB
================  ==============  ==============================  ======================

At fs, -40 C, 1.32 V the transfer bench fails, since its operating point 20 mV above the
supply holds ``g1`` at -1.09 V (Benches, Loop gain). The squarer error meets its row at
47 of the 62 points measured. Of the 15 over 8 %, 14 are at 85 C and one is at 27 C.
The settling row is met at 7 of 63 points and the levels at 27. The largest ripple of a
point lies in the window after the step to ``+3 ib`` at 24 points, after power-up at 20,
after the return to 0 at 17 and after the step to ``-3 ib`` at 2. Of the 63 points of the
loop bench, 24 meet both margins, 25 miss the phase margin and 21 the gain margin. By
loop:

=======  ==============================  ==============================
loop     phase margin                    gain margin
=======  ==============================  ==============================
gate1    34.91 deg to 75.49 deg          7.044 dB to 12.33 dB
gate2    36.12 deg to 67.85 deg          8.802 dB to 15.85 dB
common   36.02 deg to 53.15 deg          10.10 dB to 18.46 dB
output   68.70 deg to 84.54 deg          12.78 dB to 19.36 dB
=======  ==============================  ==============================

The common loop keeps its gain margin at every point and misses the phase margin at 21,
at ss_rc_low, ss, sf and once at tt, ten of them at -40 C. Gate1 misses its gain margin
at 21 points, 15 of them at -40 C, and both gate loops lose their phase margin at
ss_rc_low and ss, where the loop devices are slowest, and gate1 once at tt. The common
loop crosses unity between 55.8 kHz and 97.4 kHz at ``iin = 0``, and at 78.5 kHz at tt,
27 C, 1.2 V.

At tt, 27 C, 1.2 V the transfer reads 4.90 % and a residual of 27.5 nA, and the loops
keep 46.85 deg in the common loop and 10.86 dB in gate1 at worst. The step bench reads
2.96 nA peak to peak and a swing of 95.1 %, but a level error of 1.23 %. In both windows
at ``iin = 0`` the output reads 0 nA against the 27.5 nA of the dc transfer, since M3
still carries a little less than I_B, so PO is cut off and the output hides the slow end
of the common loop. The same step deck at that point, run again with its waveforms
written, shows the output after the return to 0 at 40.5 us falling from 1193 nA at 44 us
to 264 nA at 50 us, a factor of e in about 4 us, and ``d3`` then passing below ``vd``
by up to 4.3 mV at 54 us, where PO cuts off. Over the 62 points of the transfer bench
the residual lies between 6.12 nA and 63.2 nA, and its slope between 14.4 nA/V and 41.2
nA/V.

Attempts
--------

The redesign was worked on the schematic in scratch runs made on 2026-12-24 and
2026-12-25 with scripts that are not kept in the repository. Each line gives the change
and what it gave at tt, 27 C, 1.2 V unless it says otherwise.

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
14. The previous design, 12 with the gate drivers' tail and pull-down doubled. On the
    schematic the loop bench read 56.6 deg or more at the three inputs, and the levels
    at ``iin = 0`` and ``+3 ib`` settled. After the step to ``-3 ib`` the cell entered a
    limit cycle. A transient held at the dc point at ``-3 ib`` with the supplies held grew
    into an oscillation near 1.25 MHz with 4.09 uA peak to peak on ``isq``, so that point
    was unstable in the small. The bench had cut the common loop at the driver's input
    and left the Miller path from ``v3`` back to ``d3`` closed, and gate2's ratio there
    led by 100 deg at its crossing, which the bench then read as a margin of 280 deg.
15. Held transients at ``-3 ib`` on the previous design. Doubled gate drivers, 1 uA in
    NQ1 and NQ2, or CC3 halved still oscillated by 4.1 uA to 4.3 uA peak to peak. CD3 of
    20 pF gave 2.1 uA, 3 pF from ``v3`` to vss 3.6 uA, and P1 and P2 of 1.5/0.5 um 1.6 uA.
16. CC3 from ``v3`` to vss through RZ3 instead of across to ``d3``. The points at
    ``-3 ib`` and 0 held steady, and ``+3 ib`` rang down slowly. A longer RZ3 steadied
    ``+3 ib`` and brought back the oscillation at ``-3 ib``. With P1 and P2 of 1.5/0.5 um
    all three points held, but ``isq`` at ``-3 ib`` was 10 % low, since the two mirror
    drains differ by the cascodes' V_SG. At 1.5/1 um all three held, and ``isq`` at
    ``-3 ib`` was 4.1 % low.
17. The loop bench, now cut at N3's gate, read 33.7 deg and 7.5 dB for the common loop
    and 24.3 deg for gate2 at ``-3 ib`` on the schematic at tt, with the common loop
    crossing at 1.0 MHz. N3 degenerated by RL3, the mirror at 1:12, N3 of 4 fingers
    and RZ2 longer than RZ1 gave 55 deg and 12.9 dB or more at tt, and 46.9 deg and
    7.95 dB at worst over the 63 points of the schematic. The step bench on the
    schematic then missed its levels at 62 points, because the power-up took longer
    than 16 us.
18. That design on its extracted netlist read -280.5 deg and -18.25 dB. The gate loops
    crossed near 550 kHz instead of 1.1 MHz to 1.4 MHz, because ``g1``, ``g2``, ``d1``
    and ``d2`` each carried 220 fF to 300 fF of wiring to the capacitor bay. The rows were
    reordered so that the gate loops sit next to the bay, which took gate2 at ``-3 ib``
    from 0.4 deg to 12 deg at tt.
19. On the extracted netlist, RZ1 and RZ2 of 4 and 5 segments, CC1 and CC2 of 0.6 pF,
    CD3 of 20 pF and CC3 of 9.1 pF slowed the common loop below the gate loops and gave
    36.0 deg and 8.6 dB at worst over the 63 points. With RL3 of 6 segments ``v3`` then
    reached the top of its driver at 1.08 V and -40 C at ``-3 ib``, and ``g2`` fell to
    23 mV. RL3 of 3 segments with N3 of 8 fingers and RZ3 of 2 segments is the design
    of this document.
20. Two tries at the power-up. The common driver with a 0.75 uA tail and a 5:1 pair,
    so that it raises ``v3`` with 0.625 uA and still balances at ``d3 = vd``, left 130 nA
    peak to peak in the first window on the schematic and overshot by 3.6 uA on the
    extracted netlist, and gate2 fell to -1.9 deg at tt, -40 C, 1.08 V. N3 as an nfet_03v3_nvt, which conducts at
    ``v3`` = 0 V, could not turn off at ``+3 ib``, and ``v3`` sat at 0 V.

21. The common driver as two offset pairs of 1:8 with tails of 0.5 uA, on the schematic
    at tt. The windows after the steps to ``+3 ib`` and ``-3 ib`` settled to 2.6 nA and
    0.8 nA peak to peak and within 0.1 % of their dc levels, while the power-up still
    took longer than 16 us, since PM3 charged CD3 from vss. With CD3 returned to vdd and
    pairs of 1:16 with tails of 1 uA the cell powered up in time, and the output at
    ``iin = 0`` still crept by 20 nA to 43 nA in its windows.
22. CD3 of 10 pF. On the schematic at tt every step figure was met, with 1.6 nA, 0.04 %
    and 94.6 %. On the extracted netlist the common loop crossed at 512 kHz at
    ``-3 ib``, beside the gate loops, and the loops failed their margins at all 63 points.
23. A resistor of 147 kohm from ``d3`` to ``vd`` in place of CD3, with CC3 as an
    integrator on ``v3``. The driver's offset then drove a current through the resistor
    into ``vd``, which moved between 0.548 V and 0.615 V over the input range at tt, and
    the gate loops lost their margins. A capacitor of 2 pF on ``vd`` lowered the least
    phase margin at each of the four points tried.
24. On the extracted netlist with CD3 of 20 pF, NOS and NST doubled, with the new
    driver's mirrors at 1/0.5 um instead of 1/2 um, raised the output loop's gain margin
    at ``iin = 0`` from 6.0 dB to 12.2 dB at tt, and with NOS and NST four times as large
    it read 26.4 dB. The new devices sit at the left end of both rows, which leaves the
    gate loops where attempt 18 put them beside the capacitor bay. With a 1:32 common
    driver the 63 points read 26.0 deg and 5.03 dB at worst, and the swing was met at
    every point.
25. The mirror at 1:6 instead of 1:12, which doubles the current in PD3 and raises the
    pole on ``y3``, with RL3 of 2 segments of 0.35/20 um, and the output driver also as
    two offset pairs. The 63 points read 34.6 deg and 4.24 dB at worst. The 4.24 dB was
    gate2 at sf, -40 C, 1.08 V, where ``v3`` reached the top of its driver at ``-3 ib`` and
    the step to ``-3 ib`` reached 79.6 %. With RL3 of 0.35/15 um the 63 points read
    27.2 deg and 5.25 dB. RL3 of 2 segments of 0.35/17.5 um is the design of this
    document.
26. A replica of M3 for the output. M3R, half of M3 on the same gate ``c`` and source
    ``vs``, took the place of PR4's fixed I_B, and twice its current left ``sum``, so
    that the current of CD3 would no longer reach the output at ``iin = 0``. These runs
    were made on 2026-12-25, on the schematic at tt, 27 C, 1.2 V unless a figure names
    another point or the extracted netlist.

    * M3R's drain on a pfet_01v8_lvt diode that fed PR4. The diode held ``r3`` at
      0.696 V against 0.563 V on ``d3``, M3R carried 1.0384 uA against half of M3's
      1.0185 uA, and the output at ``iin = 0`` was cut off.
    * ``r3`` on a copy of the ``vd`` string with 0.25 uA, the resistor above the diode.
      100 nA drawn from ``d3`` moved the dc output at ``iin = 0`` by 56 nA, against
      188 nA in this design, and the ripple at ``iin = 0`` fell from 32.0 nA to 19.6 nA.
    * The copy at 1 uA, four stacks and 0.35/17.5 um. 100 nA from ``d3`` moved the
      output by 22 nA, and the step bench read 7.9 nA, 0.17 % and 94.1 %. Over the 63
      points the step bench's level at ``iin = 0`` lay between 14 nA and 223 nA,
      highest at sf, -40 C, since the copy's current did not follow that of the ``vd``
      string. At sf, 27 C, 1.2 V ``r3`` sat 53 mV below ``d3``.
    * ``vd`` taken from ``r3`` through 1 Mohm, so that every loop drain follows the
      replica. The residual at sf, 27 C, 1.2 V fell to 22.7 nA, but the step bench
      oscillated by 5.3 uA peak to peak, and the squarer error at sf, 27 C, 1.2 V rose
      to 12.1 %, since ``vd`` then no longer follows the knee of the loop devices.
    * NSC and PRS copying the current of the ``vd`` string into a replica string of
      four times that current, with the resistor under the diode. The step bench read
      8.2 nA, 0.17 % and 94.1 %, and the residual 32.3 nA. The current from vdd at
      ``iin = 0``, ``ib`` included, rose from 19.0 uA to 23.3 uA, and the area from
      198,964 um^2 to 257,940 um^2.
    * That design on the extracted netlist. With the tracks by name, ``r3`` lay between
      ``q`` and ``r3s`` and took 63 fF from ``q``, the source of the output cascode PQ,
      which closed a path from the output back into ``sum``. The output loop read
      -139.1 deg and -1.4 dB at ``iin = 0`` and the step bench 856.5 nA peak to peak.
      With ``r3`` between ``isq`` and ``vbp`` the step bench read 23.1 nA, 0.59 % and
      93.9 % at tt.
    * The whole sign-off run of that layout on 2026-12-25. The squarer error was met at
      49 of 63 points, from 1.92 % to 15.09 % at sf, 85 C, 1.08 V, and the levels at
      42 of 63. The ripple was met at no point, from 6.86 nA to 929.5 nA at sf, -40 C,
      1.08 V, and at most points it came from the window after the step to ``+3 ib``.
      The swing read 81.3 % at sf, 85 C, 1.08 V, short of its row. The phase margin
      was met at no point, 30.0 deg at worst, and the gain margin at 6, 5.34 dB at
      worst, both at ss_rc_low, 85 C, 1.32 V. At tt the common loop kept 57.5 deg on
      the schematic and 42.6 deg on the extracted netlist.

    The replica trades the loops' margins and the ripple after a step for the levels, so
    it was not kept.
27. The order of the channel tracks, on this design. With the tracks by name, ``g1`` lay
    beside ``g2`` and ``d3``, ``d2`` beside ``d1`` and ``d3``, and ``v3`` beside ``vd``,
    each pair with 57 fF to 61 fF. On 2026-12-25 the loop bench ran at five points on
    the netlists that ``signoff run signoff/gauss.toml --only pex`` extracted from
    copies of the layout with three orders. The table gives the least phase and gain
    margin over the four loops and the three inputs, in degrees and dB.

    =============================  ============  ============  ============
    point                          by name       design file   with shields
    =============================  ============  ============  ============
    tt, 27 C, 1.2 V                48.4, 8.9     46.9, 10.9    44.9, 7.9
    fs, 85 C, 1.32 V               44.0, 9.7     49.0, 11.7    40.2, 9.2
    ss_rc_low, 85 C, 1.32 V        30.7, 6.2     35.6, 9.9     26.0, 5.2
    ss_rc_low, -40 C, 1.08 V       37.0, 11.1    36.3, 10.4    35.7, 9.9
    ff_rc_high, -40 C, 1.32 V      43.5, 9.8     52.0, 7.2     37.1, 8.4
    =============================  ============  ============  ============

    The order of the design file keeps each gate loop's nets together between short
    tracks and ``vd`` between ``vn`` and ``vx``. It raised the common loop's gain
    margin at ``-3 ib`` from 8.9 dB to 13.4 dB at tt and from 6.2 dB to 11.2 dB at
    ss_rc_low, 85 C, 1.32 V, while gate1 at ``iin = 0`` fell from 9.8 dB to 7.2 dB at
    ff_rc_high. The shields were 15 extra vss tracks from ring to ring between the
    loops' nets, in an order close to that of the design file. They added ground
    capacitance to every loop node, lowered the common loop's gain margin and took the
    area to 212,710 um^2, so they were not kept. Capacitors of 50 fF from ``g1`` to
    ``a1`` and ``g2`` to ``a2``, or of 40 fF from ``g1`` to ``d1`` and ``g2`` to ``d2``,
    added to the netlist extracted with the tracks by name, lowered the common loop's
    gain margin at tt from 8.9 dB to 7.4 dB and 8.7 dB, so the order helps by what it
    removes.

    The whole sign-off run of this order on 2026-12-25, stopped before its faults, met
    the phase margin at 38 of 63 points, 34.92 deg at worst at ss_rc_low, 85 C, 1.08 V,
    and the gain margin at 42, 7.044 dB at worst at ff_rc_high, -40 C, 1.08 V, against
    36 and 18 of 62 with the tracks by name. The squarer error was met at 47 of the 62
    points measured, 13.45 % at worst, the levels at 17 of 63, 9.17 % at worst at
    ss_rc_low, -40 C, 1.2 V, and the ripple at none, from 5.26 nA to 613.7 nA. The
    swing was met at every point.
28. The split of the 20 pF on ``d3`` between vdd and vss. The sign-off run of the track
    order (Attempts, 27) met the ripple at no point, and at 34 of 63 points the largest
    ripple was in the window after power-up, up to 613.7 nA. On 2026-12-25 the step
    bench ran on the extracted netlist at eight points with the 16 units of 1.25 pF
    split in five ways. The table gives the ripple in the window after power-up in nA.
    A dash is a run not made.

    =============================  ======  ======  ======  ======  ======  ======
    point                          16, 0   8, 8    10, 6   12, 4   13, 3   14, 2
    =============================  ======  ======  ======  ======  ======  ======
    sf, -40 C, 1.32 V              538.7   42.8    3.9     0.5     0.7     1.9
    ss_rc_low, -40 C, 1.2 V        613.7   1.1     0.6     0.7     58.9    118.7
    ff_rc_high, 85 C, 1.32 V       143.2   72.8    39.0    28.9    50.4    87.4
    tt, 27 C, 1.2 V                64.3    32.9    2.2     0.6     \-      \-
    tt, -40 C, 1.08 V              0.2     217.6   82.2    22.2    0.6     0.7
    ff, -40 C, 1.2 V               155.5   37.0    8.4     3.7     38.4    69.3
    sf, 27 C, 1.08 V               0.3     \-      \-      0.9     0.8     0.1
    ss, 85 C, 1.08 V               0.8     \-      \-      6.7     1.6     0.8
    =============================  ======  ======  ======  ======  ======  ======

    The first number of each heading is the units on vdd. The ripple does not follow
    the split smoothly, since it depends on the path of the start-up, and 12 units on
    vdd and 4 on vss gave the smallest worst case of the eight points.
29. RZ1 of 3 segments instead of 4, on the extracted netlist at four points on
    2026-12-25. Gate1's least gain margin at ff_rc_high, -40 C, 1.08 V rose from 7.0 dB
    to 9.4 dB. At ss_rc_low, 85 C, 1.08 V its margins at ``+3 ib`` fell from 34.9 deg
    and 9.0 dB to 29.2 deg and 6.6 dB, and at ss, -40 C, 1.08 V from 47.4 deg and
    12.7 dB to 36.8 deg and 9.6 dB. A fixed nulling resistor cannot serve both the fast
    corners at -40 C and the slow ones at the small-current end, so RZ1 stays at 4
    segments.

The expanding drivers let the cell power up and follow the steps, so the swing is met
at every point. The track order left the common loop its gain margin at every point, and
the split of the capacitance on ``d3`` brought the window after power-up within 5 nA at
27 points against 17, and its worst from 613.7 nA to 139.8 nA.
What remains in the windows is the slow end of the common loop after a step, and at
``iin = 0`` the cut-off output hides it, so the levels miss there by up to the residual
of the dc transfer. The gate loops set most of the remaining margins. In the sign-off
run of Results, at tt, 27 C, 1.2 V, the common loop crosses unity at 179 kHz, 78 kHz and
123 kHz at ``-3 ib``, 0 and ``+3 ib``, while the gate loop at its small-current end
crosses at 422 kHz for gate1 at ``+3 ib`` and 402 kHz for gate2 at ``-3 ib``, so the
common loop is within a factor of 2.5 of the gate loops inside it. In the extracted
netlist of that run the wiring puts 169 fF on ``d1`` and 171 fF on ``d2``, whose tracks
run 541 um and 573 um along the rows. The next steps are a
floor plan that keeps each gate loop and its capacitor together, so that the gate loops
keep their speed at the small-current end, and nulling resistors that follow the
process.

First design
------------

The first design kept its sources on vss, held every loop, copy and replica drain at
the V_GS of an nfet_01v8 sense device, and had six regulation loops without
compensation. Its sign-off run of 2026-12-24 measured a squarer error of 14.4 % at sf,
85 C and met the row at 58 of 63 points, oscillated by 14 uA to 48 uA peak to peak at
every point, and read -511.0 deg and -149.4 dB at worst. Eleven of its devices were
nfet_01v8, which is not one of the specification's devices, and its layout covered
37,497 um^2.

