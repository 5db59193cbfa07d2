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
                   a node near 0.85 V
ib      in         bias current I_B = 2 uA, sourced from vdd into the diode NB
isq     out        squared current, sourced into a node near 0.1 V
======  =========  =============================================================

Translinear loop
----------------

M1, M2 and M3 are equal nfet_03v3_nvt arrays of 4 fingers, each a series stack of 6
devices of 0.42/0.9 um. Their sources share the node ``vs``, which the poly resistor RS
holds near 0.1 V above vss with the current of the loop and its copies. All of them sit
in the substrate, so the body effect is common to the loop. The gates of M1 and M2 are
joined by the matched poly resistors RA and RB, 6.4 Mohm each, and M3's gate sits at
their midpoint ``c``. In strong inversion this gives ``sqrt(I_D1) + sqrt(I_D2) =
2 sqrt(I_M3)``, and with ``I_D2 - I_D1 = I_in`` the sum ``I_D1 + I_D2`` is
``2 I_M3 + I_in^2 / (8 I_M3)``.

PM3 feeds M3 with I_B, copied from the diode NB on the ``ib`` pin through NBP and PB. P1
and P2 are equal, so ``I_D2 - I_D1`` is the input current. They reach the loop drains
through the cascodes PK1 and PK2, and the input enters on the source of PK2, so the
1 pF of the input source does not load the drain that gate2 holds. PK1 gives P1 the
same kind of drain as P2, which keeps the two currents equal when I_D1 and I_D2 differ.

Drain reference and regulation
------------------------------

Every loop drain is held at the reference ``vd``. ``vd`` is the drain of NVD, a
diode-connected stack of 24 loop units on ``vs``, plus the drop across RV, so that it
follows the knee of the loop device over process and temperature. RX above it sets
``vx``, from which the diode PKR gives the cascodes' gate voltage ``vk``.

Four loops hold the drains. Each of the three gate and output drivers is a pair of
nfet_01v8_lvt of 1/1 um with a 250 nA tail, whose sensed side feeds a pfet_01v8_lvt
diode copied onto the output and whose output is pulled down by half the tail.

=======  ============  =============================  ===================================
loop     sensed node   drives                         compensation
=======  ============  =============================  ===================================
gate1    d1            g1, the gate of M1 and M1C     CC1, 0.2 pF from g1 to d1 through RZ1
gate2    d2            g2, the gate of M2 and M2C     CC2, 0.2 pF from g2 to d2 through RZ2
common   d3            the mirror PD3 of P1 and P2    CD3, 3 pF from d3 to vss
output   sum           y5, the gate of PO and POUT    CC5, 1.5 pF from y5 to sum through RZ5
=======  ============  =============================  ===================================

The common loop's pair drives the diode PD3 directly, and P1 and P2 copy it sixteen
times. PS3 adds 250 nA into PD3's node, so that the pair is balanced at ``iin = 0``
and stays within about 32 mV of balance over the input range. The common loop
therefore holds ``d3`` near ``vd`` rather than on it.

Output and cancellation
-----------------------

M1C and M2C, half of M1 and M2, copy the loop currents into ``sum``, which carries
``I_M3 + I_in^2 / (16 I_M3)``. PR4, equal to PM3 and with its drain at the same
voltage, returns I_B into ``sum``, so M3 itself is the replica at ``iin = 0``. PO takes
the rest, which POUT copies twice to ``isq``. NO sinks a few nanoamperes from ``sum`` so
that PO always conducts, the deliberate positive residual of the design review,
finding 3.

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
tt -40 C   0.304 V      0.299 V      0.639 V      0.658 V
tt 27 C    0.252 V      0.250 V      0.651 V      0.676 V
tt 85 C    0.207 V      0.207 V      0.656 V      0.687 V
ss -40 C   0.351 V      0.349 V      0.715 V      0.745 V
ss 27 C    0.302 V      0.306 V      0.728 V      0.772 V
ss 85 C    0.258 V      0.268 V      0.733 V      0.791 V
ff -40 C   0.257 V      0.252 V      0.565 V      0.578 V
ff 27 C    0.204 V      0.199 V      0.573 V      0.590 V
ff 85 C    0.160 V      0.155 V      0.576 V      0.596 V
sf -40 C   0.202 V      0.196 V      0.540 V      0.556 V
sf 27 C    0.150 V      0.145 V      0.558 V      0.574 V
sf 85 C    0.103 V      0.098 V      0.566 V      0.585 V
fs -40 C   0.404 V      0.405 V      0.718 V      0.759 V
fs 27 C    0.353 V      0.361 V      0.721 V      0.778 V
fs 85 C    0.319 V      0.326 V      0.723 V      0.794 V
=========  ===========  ===========  ===========  ===========

======  ======================  ==================================
device  least V_DS - V_DSsat    where
======  ======================  ==================================
M1      -0.025 V                sf, 85 C, iin = -3 ib
M2      -0.034 V                sf, 85 C, iin = +3 ib
M3      0.090 V                 sf, 85 C, iin = +3 ib
M1C     -0.052 V                sf, 85 C, iin = -3 ib
M2C     -0.062 V                sf, 85 C, iin = +3 ib
P1      -0.035 V                fs, 85 C, iin = -3 ib
P2      0.061 V                 fs, 85 C, iin = +3 ib
PK1     0.025 V                 ss, 85 C, iin = +3 ib
PK2     0.034 V                 ss, 85 C, iin = -3 ib
PM3     0.078 V                 fs, 85 C, iin = -3 ib
PR4     0.153 V                 fs, 85 C, iin = 0
PO      0.124 V                 fs, 85 C, iin = +3 ib
PU1     0.205 V                 fs, 85 C, iin = -3 ib
PU2     0.131 V                 fs, 85 C, iin = +3 ib
ND1     0.017 V                 sf, 85 C, iin = +3 ib
ND2     0.013 V                 sf, 85 C, iin = -3 ib
======  ======================  ==================================

The gates stay between 0.098 V and 0.794 V, inside the reach of their drivers. The
margins are short of the plan's 100 mV at several devices. M1, M2 and their copies
leave saturation at sf, 85 C with the large current, where the knee of the 6-unit
device lies above ``vd``, and P1 has no margin at fs, 85 C with 6.1 uA. The pull-downs
ND1 and ND2 reach the lowest gates with 13 mV to 17 mV to spare.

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
points in spe mode. Its last line was SIGNOFF OPEN. DRC, LVS and extraction pass.
Every row below is missed and stands in ``signoff/pending``.

================  ==============  ==============================  ======================
row               worst           where                           range over the points
================  ==============  ==============================  ======================
squarer_error     38.5 %          fs, 85 C, 1.08 V                5.0 % to 38.5 %
squarer_settling  9,388 nA        ff_rc_high, -40 C, 1.32 V       2,961 nA to 9,388 nA
squarer_levels    177.6 %         ff, -40 C, 1.2 V                41.7 % to 177.6 %
squarer_swing     -48.7 %         ff, -40 C, 1.2 V                -48.7 % to 71.3 %
phase_margin      -213.6 deg      ss, 85 C, 1.08 V                -213.6 deg to -87.5 deg
gain_margin       -87.0 dB        ss_rc_low, 85 C, 1.08 V         -87.0 dB to -58.1 dB
================  ==============  ==============================  ======================

The squarer error meets its row at 17 points, all of them at 27 C or at -40 C with
1.2 V or more, and is over 8 % at the other 46, where the margins of the table above run
out. The loop-gain run at ss, -40 C, 1.2 V gave no value, since the kit's xhigh_po model
raised a value out of range for ``^`` in the operating point.

The loops of the 62 runs that gave values:

=======  ==============================  ==============================
loop     phase margin                    gain margin
=======  ==============================  ==============================
gate1    22.4 deg to 72.2 deg            -87.0 dB to -58.1 dB
gate2    -110.9 deg to 77.3 deg          -87.0 dB to -50.6 dB
common   -121.2 deg to -79.5 deg         -21.5 dB to -8.1 dB
output   -213.6 deg to 110.4 deg         -81.0 dB to 29.1 dB
=======  ==============================  ==============================

The return ratios of gate1 and gate2 are negative at dc at most points with the other
loops closed, which the bench reads as a gain margin at 1 Hz. The common loop crosses
unity between 543 kHz and 832 kHz at ``iin = 0``, about where the gate loops cross, so
it has no margin. The cell oscillates by 3.0 uA to 9.4 uA peak to peak, against 14 uA
to 48 uA in the first design.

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
5. The design signed off here, with PS3 balancing the common pair and 3 pF on ``d3``.
   On the schematic at tt its transfer read 6.1 %, the gate loops kept 56 deg to
   108 deg, and the common loop still crossed unity near 1 MHz with no margin.

The common loop is the one that keeps the cell unstable. Its gain from ``d3`` runs
through the pair's transconductance, the sixteenfold mirror and the gate loops, and
slowing it to a fifth of the gate loops needs about 15 pF on ``d3`` with this pair.
A pair with less transconductance for the same current, or a common loop that acts on
a current with its own bias, is the next step.

First design
------------

The first design kept its sources on vss, held every loop, copy and replica drain at
the V_GS of an nfet_01v8 sense device, and had six regulation loops without
compensation. Its sign-off run of 2026-12-24 measured a squarer error of 14.4 % at sf,
85 C and met the row at 58 of 63 points, oscillated by 14 uA to 48 uA peak to peak at
every point, and read -511.0 deg and -149.4 dB at worst. Eleven of its devices were
nfet_01v8, which is not one of the specification's devices, and its layout covered
37,497 um^2.

