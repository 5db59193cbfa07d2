Squarer
=======

The squarer takes a bidirectional input current on ``iin`` and sources
``isq = iin^2 / (8 ib)`` from ``isq``. It is the first block of the Gaussian cell and is
signed off on its own. Its sizes are in ``design/squarer.toml``, its netlist is
``templates/squarer.spice.j2`` and its layout is drawn by ``laidgauss draw``.

Ports
-----

======  =========  =============================================================
port    direction  meaning
======  =========  =============================================================
vdd     supply     1.08 V to 1.32 V
vss     supply     ground and substrate, tied to the p+ guard ring
iin     in/out     input current, -3 ib to +3 ib, into a node held near 0.7 V
ib      in         bias current I_B = 2 uA, sourced from vdd
isq     out        squared current, sourced into a node near 0.1 V
======  =========  =============================================================

Translinear loop
----------------

M1, M2 and M3 are equal nfet_03v3_nvt arrays of 4 fingers, each a series stack of
14 devices of 0.42/0.9 um, with their sources on vss. The gates of M1 and M2 are
joined by the matched poly resistors RA and RB, 4.1 Mohm each. M3's gate sits at their
midpoint ``c``. Since no current leaves ``c``, both resistors carry the same current and
``V_G1 + V_G2 = 2 V_C``. M3 carries ``ib``. In strong inversion this gives
``sqrt(I_D1) + sqrt(I_D2) = 2 sqrt(I_B)``, and with ``I_D2 - I_D1 = I_in`` the sum
``I_D1 + I_D2`` is ``2 I_B + I_in^2 / (8 I_B)``.

The native device shows a large drain-induced shift of its threshold, so every loop,
copy and replica drain is held at one voltage. Each such node drives the gate of an
nfet_01v8 sense device NA1 to NA5 (0.42/16 um) biased at about 60 nA, so each node
settles at that device's V_GS, 0.63 V to 0.76 V over the corners. No PMOS diode sits on
a loop drain.

================  ==========  ===============================================
loop              node held   acts on
================  ==========  ===============================================
NA1               d1          the pull-down ND1 of M1's gate g1
NA2               iin         the pull-down ND2 of M2's gate g2
NA3               ib          the gate of P1 and P2, which feed d1 and iin
NA4, PD4, PM4     dr          the gate of PR and PR4
NA5, PD5, PM5     sum         the gate of PO and the output device POUT
================  ==========  ===============================================

P1 and P2 are equal, so ``I_D2 - I_D1`` is the input current. PS1 and PS2 pull the
gates up with about 190 nA, which lets ND1 and ND2 take either gate down to a few
millivolts.

Output and cancellation
-----------------------

M1C and M2C copy the loop currents into ``sum``. The replica M1R and M2R, one finger
each with their gates on ``c`` and their drain ``dr`` at the loop voltage, carry
``I_B / 2``. PR feeds them, and PR4, four times PR, returns ``2 I_B`` into ``sum``. PO
takes the rest, which POUT copies to ``isq``. NO sinks about 15 nA from ``sum`` so that
PO always conducts. This is the deliberate positive residual of the design review,
finding 3.

Bias
----

MB, a replica unit of twice the stack length with its gate on ``c``, sets the current
of the PMOS diode PB. PL1 to PL3 and PBN copy it at a quarter, and NBN turns it into the
gate voltage ``vbn`` of NB4, NB5 and NO. The cell starts from ``ib`` alone.

Stability
---------

Besides the five regulation loops of the table above, a sixth runs from ``c`` through
MB, ``vbp`` and PL3 into ``y3``. The loop-gain bench cuts each loop at the terminals
below and measures its return ratio there, with the other loops closed.

=======  ============================  ==============================================
loop     cut at                        holds
=======  ============================  ==============================================
gate1    gate of ND1 on ``y1``         ``d1``, through the pull-down of M1's gate
gate2    gate of ND2 on ``y2``         ``iin``, through the pull-down of M2's gate
common   gates of P1, P2 on ``y3``     ``ib``, through the loop drains
replica  gates of PR, PR4 on ``y4``    ``dr``
output   gates of PO, POUT on ``y5``   ``sum``
bias     drain of MB on ``vbp``        the bias current, from ``c`` into ``y3``
=======  ============================  ==============================================

Every cut lies on a net that keeps its schematic name in the extracted netlist, so no
loop of this cell has to be cut anywhere else. The diode-connected devices PB, PD4, PD5
and NBN each close a loop of one node inside a mirror, and are not cut.

The cell is unstable. In the run given under Results, five of the six loops have
negative margins at every point and the sixth at one, and the output oscillates by
14 uA to 48 uA peak to peak at every point.

Benches
-------

Three benches of ``signoff/gauss.toml`` measure the squarer on its extracted netlist at
the seven corners, at -40 C, 27 C and 85 C and at 1.08 V, 1.2 V and 1.32 V. Each finds
its operating point at ``iin = 0`` from the nodesets of ``benches/squarer_nodesets.spice``
and reaches ``+3 ib`` and ``-3 ib`` from there in steps of ``ib / 2``, as a dc sweep. The
cell has more than one dc state, so all three benches reach each input the same way.
The nodesets put every named net near its level at tt, 27 C. From them the transfer
bench of the run under Results reaches the intended state at 61 of the 63 points. At
ss_rc_low, -40 C, 1.32 V it lands in another, where ``error_pct`` reads 98.3 %, as it
does under hsa, and at ss, -40 C, 1.2 V an error of ngspice voids the run (Simulation
settings).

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
the transfer decks of a sign-off run of 2026-12-24 on this machine, whose transfer
figures equal those of the run given under Results, rerun by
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

Limits of this design
---------------------

The gate of the small loop device must fall below vss at sf and ff, 85 C, where
nfet_03v3_nvt needs -0.02 V for 125 nA. At the same time the large device needs 1.01 V
at ss, 85 C, so the span of the two gates cannot shrink to fit between 0 V and 1.08 V
with this device and both sources on vss. Longer stacks raise the small gate and the
large one together. The squarer error is therefore out of reach at sf, 85 C near
``|iin| = 3 ib``.

Three stack lengths were tried on the schematic in scratch runs that are not kept in
the repository. The gate voltages are those that a single loop device of 4 fingers
needs at 125 nA and 6.1 uA with its drain at 0.65 V, from DC sweeps of the device alone.
The results are DC sweeps of the whole cell at seven points a side.

=======  ====================  ====================  ==========================================
stack    small gate, sf 85 C   large gate, ss 85 C   result
=======  ====================  ====================  ==========================================
14       -0.019 V              1.009 V               fails only at sf, 85 C, all 63 points run
16       -0.008 V              1.101 V               -14.4 % at sf, 85 C, 1.2 V, the one point run
20       +0.010 V              not swept             -23.5 % at ss, 27 C, 1.08 V and -53.8 % at
                                                     ss, 85 C, 1.08 V, where the large gate runs
                                                     out of supply
=======  ====================  ====================  ==========================================

The design keeps 14. The sign-off run of 2026-12-23, made in ngspice's all mode, measured
it at 14.4 % at sf, 85 C on the extracted netlist and at 7.4 % or less at the other 60
points. The run given under Results repeats the 14.4 %.

The regulation loops are not compensated. An earlier study of compensation on the
schematic, with loop gains broken at each sense gate and the step bench at tt, ss and
ff, found the following. It is not part of this design, and its decks are not kept.

* Miller capacitors from g1 to d1 and from g2 to iin, with nulling resistors, and a
  series resistor and capacitor from y1 and y2 to vss, give loops gate1 and gate2 more
  than 45 degrees at tt. Loops replica and output need about 0.5 pF and 1 pF.
* Loop common keeps too little margin at iin = -3 ib. Its gain follows the
  transconductance of P1 and P2, which changes about elevenfold over the input range,
  and y3 has only the 60 nA of PL3 to slew it, so a large capacitor on y3 makes the
  steps settle over tens of microseconds.
* The capacitors needed come to about 6000 um^2 of MOS gate, several times the area of
  the rest of the cell.

Loop common therefore needs a gain that does not follow the input, for example a driver
of P1 and P2 with its own bias, before the cell can be compensated at a reasonable area.

Eleven devices, NA1 to NA5, ND1, ND2, NB4, NB5, NBN and NO, are nfet_01v8, which is not
one of the specification's devices. The two-row layout covers 37,497 um^2, against the
20,000 um^2 of the area row for the whole Gaussian cell. Both stand in
``signoff/pending``.

Results
-------

The figures of this section come from ``.ci/run`` on a clean clone with an empty HOME,
held to two cores of this machine with taskset, on 2026-12-24, whose sign-off run
measured the extracted netlist at all 63 points in spe mode. Its last line was SIGNOFF
OPEN. Every row below is missed and stands in ``signoff/pending``.

================  ==============  ==============================  ======================
row               worst           where                           range over the points
================  ==============  ==============================  ======================
squarer_error     98.3 %          ss_rc_low, -40 C, 1.32 V        1.6 % to 98.3 %
squarer_settling  47,940 nA       ff_rc_high, -40 C, 1.32 V       14,488 nA to 47,940 nA
squarer_levels    228.6 %         ff, -40 C, 1.32 V               71.7 % to 228.6 %
squarer_swing     -122.3 %        ff_rc_high, 85 C, 1.2 V         -122.3 % to 35.2 %
phase_margin      -511.0 deg      fs, 85 C, 1.32 V                -511.0 deg to -206.0 deg
gain_margin       -149.4 dB       sf, 85 C, 1.32 V                -149.4 dB to -45.5 dB
================  ==============  ==============================  ======================

The squarer error is 14.3 % to 14.4 % at sf, 85 C at the three supplies, and 98.3 % at
ss_rc_low, -40 C, 1.32 V, where the operating point lies in another dc state (Benches).
It meets the row at the other 58 points. The run at ss, -40 C, 1.2 V gave no value
(Simulation settings).

Loops gate1, gate2, common, replica and output have negative phase and gain margins at
every point. Loop bias has its only negative margins at ff_rc_high, -40 C, 1.08 V
(-16.9 degrees and -7.6 dB), at ``iin = -3 ib``, where its return ratio peaks at
+13.7 dB near 1.45 MHz. The unity-gain frequency of loop common at ``iin = 0`` lies
between 1.27 MHz and 1.77 MHz.

The sign-off part of that run took 36 min 35 s for the 13 rows and 14 min 42 s for the
three faults, and the whole of ``.ci/run`` 51 min 42 s. signoff ran three jobs a core, so
the run times summed from its folders and divided by three estimate the processor time:
about 33 minutes for the 63 step runs, 34 for the 63 loop-gain runs and 5.5 for the 63
transfer runs. Each fault reruns its row at all 63 points, so the step bench is paid
twice. The oscillating output keeps every transient step short and makes the loop-gain
bench sweep its resonances finer, which is most of that time.

