Design review
=============

This is the project's own table of the findings of the design review of the architecture
(Design review of the architecture, findings 1 to 8, its second round on the squarer,
findings 9 to 15, and its third round on the four-loop squarer, findings 16 to 20),
followed by the cases of the second review of the plan. Each row gives the failing case,
its severity, what the project did about it and the test or run that covers it. Rows
whose part is not built yet say so, and their items stand in ``signoff/pending``.

The figures quoted come from the sign-off run of ``.ci/run`` on a clean clone of
2026-12-25 on this machine, in ngspice's spe mode, on the netlist that Magic extracted
from the layout less its dummies, unless a row names another run.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The half-width ratio reaches only 1.18 to 1.27 with V_B on vdd, because the
       I_R/2 part of the half-height point does not tune.
     - critical
     - None yet. The Gaussian stage is not built.
     - A later part: static bench ``tuning_ratio``. Pending as ``gauss:spec:tuning_range``.
   * - 2
     - A stacked nvt loop gives an error odd in I_in of about 12 % of full scale, and
       the PMOS diode on the loop exceeds 1.08 V.
     - critical
     - Fixed in the squarer. M1 and M2 have their sources on ``vs``, a common node
       about 0.1 V above vss. The loop sum comes from the matched resistors RA and RB,
       which carry the same current. No PMOS diode sits on a loop drain. The
       differential and drain common-mode loops hold both drains at the reference
       ``vd``. The odd part of the error at 2 I_B lies between 0.26 % and 0.57 %, from the
       cascodes PK1 and PK2. The squarer error is 3.71 % at ss, -40 C, 1.08 V and
       2.33 % at ff, 85 C, 1.32 V, 7.62 % at worst at ss, 85 C, 1.08 V, and met at all
       63 points. The solver's headroom report is a later part.
     - Bench ``transfer`` (``error_pct``, ``odd_error_pct``) at every point. The
       headroom report belongs to the solver, pending as ``laidgauss:solver``.
   * - 3
     - The loop drains and the PMOS copy follow vdd, so the residual changes sign inside
       the supply range.
     - critical
     - Fixed in the squarer. PR, twice P3 and with its drain on ``sum`` at ``vd``,
       returns into ``sum`` the current that the copies sink at ``iin = 0``, so that M3
       is the replica of the loop there, and NO gives the nominal residual a positive
       sign (Squarer, Output and cancellation). The residual I_sq(0) is 21.0 nA with a
       slope of -6.9 nA/V at ss, -40 C, 1.08 V, and 36.3 nA with -2.7 nA/V at ff, 85 C,
       1.32 V. Over the 63 points it lies between 16.4 nA and 37.3 nA, and its slope
       between -14.9 nA/V and +0.7 nA/V, within the budget of about 15 nA/V.
     - Bench ``transfer`` (``residual_na``, ``residual_slope_na_per_v``) at every
       point. The static bench's ``line_pct_per_v`` is a later part.
   * - 4
     - The leak elements pass 0.07 pA to 126 nA, so the time constant runs from
       microseconds to hours, and gmin of 1e-12 S moves V_F by about 30 mV.
     - major
     - gmin is 1e-15 S in every simulation through ``[spice] options``. The floating
       gates and leak elements are not built.
     - A later part: the floating-gate DC check and the leak table. Pending as
       ``laidgauss:cell:gauss`` and ``laidgauss:tables``.
   * - 5
     - At ss, -40 C, 1.08 V and V_C = 0.3 V, Mc cannot carry I_R in triode, and the
       bench source drives Ma's source above the supply.
     - major
     - None yet. The Gaussian stage is not built.
     - A later part: static bench ``pin_headroom_v``. Pending as
       ``gauss:spec:pin_headroom``.
   * - 6
     - The kit's mismatch constants give sigma(E_r) of 16 % to 26 % against the 4 %
       stretch row.
     - minor
     - None yet. The cancellation chain is not sized for mismatch.
     - A later part: the 40-sample run of the static bench.
   * - 7
     - The V_DS difference between Ma and Mb alone gives E_r of up to +4 % at ff, 85 C,
       1.32 V.
     - major
     - None yet. The Gaussian stage is not built.
     - A later part: static bench ``peak_error_pct``. Pending as
       ``gauss:spec:peak_error``.
   * - 8
     - The CI estimate left out the transient benches.
     - minor
     - The step bench runs at all 63 points, beside the loop-gain bench, and each
       fault reruns its row at all of them. ``.ci/run`` runs signoff with three jobs a
       core, so that the step bench's fault does not run on one core while the other
       idles.
     - ``.ci/run`` on a clean clone with an empty HOME, held to two cores of this
       machine with taskset, took 43 min 13 s on 2026-12-25 for this design and ended
       with SIGNOFF OPEN and all three faults caught. signoff's spec check took
       1665 s, its faults 854 s and DRC 45 s, and the tests 63 s. The plan allows 60
       minutes. The first redesign took 87 min 28 s and the first design 56 min 4 s.
   * - 9
     - The gate window. The 8-unit loop device of the plan needs its large gate at
       0.943 V at ss, 85 C, a 0.65 V drain puts it in triode there, and its own loop
       error reaches +4.0 % at ff, -40 C.
     - major
     - In part. The third design keeps the loop, its copies and M3 on ``vs``, about
       0.1 V above vss, with series stacks of 8 units in 4 columns and every drain on
       ``vd``. Its gates stay between 0.105 V and 0.893 V at 1.08 V, but M1, M2 and
       their copies lose saturation at ss, 85 C and the cascodes PK1 and PK2 at fs, 85 C
       (Squarer, Gate window and headroom). The solver is to choose units, fingers,
       source and drain voltages together.
     - A later part: the solver's window and headroom table, pending as
       ``laidgauss:solver`` and ``laidgauss:squarer:headroom``. Bench ``transfer`` at all
       63 points, where the squarer error is met.
   * - 10
     - The headroom table was planned at ss, -40 C and ff, 85 C only, and would miss
       the worst knee and gate at ss, 85 C, fs, 85 C and sf, 85 C.
     - major
     - ``studies/gate_window.py`` gives the window and V_DS - V_DSsat of the cell at
       all fifteen process and temperature points at 1.08 V, and its table is in the
       squarer description. Pending as ``laidgauss:squarer:headroom``.
     - A later part: the solver's table and its test at ss, 85 C, pending as
       ``laidgauss:solver``.
   * - 11
     - The loop gains change with the input, 8:1 for the gate loops and 47:1 to 81:1
       for the output device, and the first plan checked stability at one point.
     - critical
     - The loop-gain bench cuts each loop and measures its margins at I_in = -3 I_B, 0
       and +3 I_B at every corner, temperature and supply, for the rows phase_margin and
       gain_margin, and judges each loop by the generalized Nyquist criterion (row
       squarer_encirclements). The third design has four loops, none of which runs
       through another, each compensated on its own node. On the schematic each keeps
       at least 58.3 degrees and 14.7 dB at 1.08 V. On the extracted netlist the output
       loop meets both margins everywhere, but the wiring of the two-row floor plan on
       ``d1``, ``d2`` and the differential driver's mirror nodes leaves the gate
       common-mode loop at 44.8 degrees at best and the differential loop encircling the
       origin at 17 points, with -242 degrees and -37.0 dB at worst (Squarer, Results).
     - Bench ``loop``, with its tests on stand-in loops and the hand check of its
       unity-gain frequency (Squarer, Benches). Pending as ``gauss:spec:phase_margin``,
       ``gauss:spec:gain_margin`` and ``gauss:spec:squarer_encirclements``.
   * - 12
     - The gate-drive budget of 1 uA could not meet a settling target of 5 nA in
       10 us with the one-fifth rule between nested loops.
     - major
     - The step bench holds each level to 1 % of full scale 15.5 us to 19.5 us after
       its step (row squarer_levels), within the 20 us of the plan. The differential
       driver has two tails of 0.125 uA and drives each gate with up to 0.25 uA, the
       gate common-mode driver slews both gates at 0.25 uA from two offset pairs, and
       the drain common-mode and output drivers have 0.125 uA each, 1.59 uA of driver
       current in all against the 2 uA of the plan (Squarer, Supply current). On the
       extracted netlist the cell powers up and follows every step, the levels are met
       at 42 of 63 points and the ripple at none, from 67.9 nA to 453 nA peak to peak,
       since the differential and gate common-mode loops lack margin there (Squarer,
       Results).
     - Bench ``step`` at every point. Pending as ``gauss:spec:squarer_levels`` and
       ``gauss:spec:squarer_settling``.
   * - 13
     - The step bench judged only ripple, so a dead or latched cell read 0 nA and
       passed.
     - major
     - The step bench compares each settled level with the dc output at the same
       input, and requires the smaller settled step to reach the least that a cell
       meeting squarer_error and squarer_levels can show (row squarer_swing). A cell
       dead at dc as well, such as one with ib open, fails the swing. The fault
       ``ib_open`` plants that case.
     - Tests of the step bench on a dead, a stuck and an unbiased stand-in and just
       past each limit, and mutants of its windows and level check. The squarer swing
       is met at every point without the fault, 88.2 % at worst. With the fault the
       swing fell to between -101 % and +35.9 % at all 63 points of the CI run, without
       an ngspice error (Squarer, Results).
   * - 14
     - In 20 mismatch samples of the first layout the squarer error met 8 % in 5 of
       17 completed runs, and the residual was cut off in 9 of 20.
     - major
     - None yet. The present design, too, cuts ``isq`` off around ``iin = 0`` where
       mismatch makes the residual negative (Squarer, Output and cancellation). The
       cancellation chain is sized for mismatch in a later part.
     - A later part: the residual-sigma stretch row, pending as
       ``laidgauss:bench:mismatch``.
   * - 15
     - ngspice's all mode drops the kit's HSPICE mode, so bins are chosen at the
       other edge.
     - major
     - Every run reads the models in spe mode. Over the 63 transfer decks of the first
       design's sign-off run, spe and hsa reach the same dc state at 60 points and agree
       within 0.002 percentage points there. hsa lands in other states at three
       points at -40 C, 1.2 V and took 1362 s against 313 s (Squarer, Simulation
       settings).
     - Every sign-off run, and ``python3 studies/compatibility_mode.py`` on its
       transfer decks.

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 16
     - No loop held the drain of the NMOS replica that was to subtract 2 I_B, so its
       current and its slope with vdd were wrong by far more than the budget.
     - critical
     - There is no separate replica. M3 is the replica of the loop at ``iin = 0``: the gate
       common-mode loop holds its drain ``d3`` at ``vd`` and its current at that of its
       feed P3, and PR, twice P3 with the same self-cascoded structure and its drain on
       ``sum`` at ``vd``, sources the current that the copies sink at ``iin = 0``
       (Squarer, Output and cancellation). On the extracted netlist the residual lies
       between 16.4 nA and 37.3 nA at the 63 points and its slope between -14.9 nA/V and
       +0.7 nA/V, within the budget of about 15 nA/V (Squarer, Results).
     - Bench ``transfer`` (``residual_na``, ``residual_slope_na_per_v``) at every point.
   * - 17
     - A standing current in PO is multiplied by POUT's ratio and removed by a sink, and
       neither was in the supply budget.
     - major
     - PO carries a standing 0.125 uA from NOS, POUT four times it, and NST removes
       0.5 uA under the cascode PQ. Both count in the squarer's supply, which the
       transfer bench prints as ``supply_ua`` for the row squarer_supply (at most
       11 uA). The row is met at every point, from 10.01 uA to 10.75 uA.
     - Bench ``transfer`` (``supply_ua``) at every point, and its tests with a known
       draw and one just past the row.
   * - 18
     - A cut of one of two parallel wires reads ``(L/2) / (1 + L/2)``, so a loop on two
       wires can read a good margin while it has none.
     - major
     - The loop bench breaks the differential loop's two drive wires together, reads the
       2 x 2 return-ratio matrix from four ac runs, and judges it by the generalized
       Nyquist criterion on det(I + L), with the margins of the eigenvalue loci (Squarer,
       Benches, Loop gain). Each common-mode loop and the output loop is cut where its
       signal runs in one path.
     - Tests ``test_matrix_cut_reads_a_loop_on_two_parallel_wires`` (23.75 degrees read as
       23.75), ``test_cut_of_one_of_two_parallel_wires_reads_a_false_margin`` (50.20
       degrees), ``test_matrix_cut_reads_two_mixed_loops_at_their_own_margins`` and
       ``test_matrix_cut_counts_the_encirclements_of_an_unstable_mode``. Row
       squarer_encirclements at every point.
   * - 19
     - A bench that includes the extracted cell through its ports cannot split an inner
       wire.
     - wrong as stated
     - The loop bench edits the extracted netlist itself before it simulates, so it can
       open any wire. Since extraction renumbers devices, each cut names its devices by
       kind and by the nets on their other terminals.
     - Bench ``loop`` on the extracted netlist in every sign-off run, and
       ``test_cut_names_the_kind_and_connectivity_that_match_nothing``.
   * - 20
     - At ``iin = 0`` the output has no small-signal gain, so a small step there moves
       ``isq`` by under 1 pA.
     - major
     - The step bench steps ``iin`` by 120 nA around ``-3 ib``, ``-ib``, ``+ib`` and
       ``+3 ib`` and reads ``isq``, and around 0 and reads ``v(g2) - v(g1)``, and prints
       the largest overshoot for the row squarer_overshoot (at most 20 %). No point meets
       the row. The small step at ``iin = 0`` overshoots by 15.5 % to 25.0 %, and those at
       ``+/-ib`` and ``+/-3 ib`` by up to 480 %, since the differential loop first takes
       the input's step into M2 alone, so ``isq`` moves by about the whole step before
       the loop shares it between M1 and M2 (Squarer, Results).
     - Bench ``step`` (``overshoot_pct``) at every point, and
       ``test_step_reads_the_overshoot_of_a_second_order_cell`` (damping 0.5 reads
       16.70 %, 0.4 reads 25.82 % and fails), ``test_step_fails_a_step_that_does_not_move``
       and its neighbours. Pending as ``gauss:spec:squarer_overshoot``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Md saturates at V_C = 0.3 V near ``|I_in|`` = 3 I_B, and no row sees the lost tail.
     - major
     - Not built yet. The rule stands in the pending list: the solver keeps Md linear
       at V_C = 0.3 V and ``|I_in|`` = 3 I_B, and the static bench gains a figure for the
       deviation of I_O from the stage equation over the whole input range.
     - Pending as ``laidgauss:case:md_linear``.
   * - 2
     - Nothing checks that the reference delivers 2 uA and 1 uA, or that gauss works
       from it.
     - major
     - Not built yet. The rule stands in the pending list: I_B and I_R of bias against
       2 uA and 1 uA at every corner, and the static bench on gauss_top.
     - Pending as ``laidgauss:case:reference_check``.
   * - 3
     - An oscillating squarer passes every DC row.
     - critical
     - The case holds for the first design, which oscillated by 14 uA to 48 uA peak to
       peak at every point while every DC row of the squarer read normally. The third
       design powers up and follows every step, but on the extracted netlist its
       differential and gate common-mode loops lack margin, det(I + L) encircles the
       origin at 17 points, and the step bench reads 67.9 nA to 453 nA peak to peak
       (Squarer, Results).
     - Bench ``step`` with the project's row ``squarer_settling`` (1 pF on iin, at most
       5 nA peak to peak), and bench ``loop`` with the row ``squarer_encirclements``.
       Pending as ``gauss:spec:squarer_settling`` and ``gauss:spec:squarer_encirclements``.
