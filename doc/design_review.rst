Design review
=============

This is the project's own table of the findings of the design review of the
architecture (Design review of the architecture, findings 1 to 8, and its second round
on the squarer, findings 9 to 15), followed by the cases of the second review of the
plan. Each row gives the failing case, its severity, what the project did about it and
the test or run that covers it. Rows whose part is not built yet say so, and their
items stand in ``signoff/pending``.

The figures quoted come from ``signoff run signoff/gauss.toml`` of 2026-12-25 on this
machine, in ngspice's spe mode, on the netlist that Magic extracted from the layout,
unless a row names another run.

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
       which carry the same current. No PMOS diode sits on a loop drain. The gate loops
       hold the drains at the reference ``vd``. The odd part of the error at 2 I_B lies
       between +0.58 % and +1.35 % over the 62 points measured, from the cascodes PK1
       and PK2 (Squarer, Attempts). The squarer error is 3.93 % at ss, -40 C, 1.08 V and
       8.81 % at ff, 85 C, 1.32 V, and met at 47 of the 62 points measured. The solver's headroom
       report is a later part.
     - Bench ``transfer`` (``error_pct``, ``odd_error_pct``) at every point. The
       headroom report belongs to the solver, pending as ``laidgauss:solver``.
   * - 3
     - The loop drains and the PMOS copy follow vdd, so the residual changes sign inside
       the supply range.
     - critical
     - Fixed in part. PR4, equal to PM3 and with its drain at the same voltage, returns
       I_B into the sum, so that M3 is the replica at I_in = 0, and NOS and NO give the
       residual a positive sign. The residual I_sq(0) is 13.6 nA with a slope of 25.2 nA/V at ss, -40 C, 1.08 V, and
       53.4 nA with 37.1 nA/V at ff, 85 C, 1.32 V. Over the 62 points measured it lies
       between 6.12 nA and 63.2 nA, and its slope between 14.4 nA/V and 41.2 nA/V, over
       the budget of about 15 nA/V, so the budget is still open. At fs, -40 C, 1.32 V an
       operating point of the bench lies in a state of the xhigh_po model outside the
       supplies, and the bench fails there (Squarer, Results). A replica of M3 that
       would keep the current of the capacitors on ``d3`` off the output at
       ``iin = 0`` cost the loops their margins and was not kept (Squarer, Attempts,
       26).
     - Bench ``transfer`` (``residual_na``, ``residual_slope_na_per_v``) at every
       point. Pending as ``laidgauss:squarer:residual_slope``. The static bench's
       ``line_pct_per_v`` is a later part.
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
       machine with taskset, took 87 min 28 s on 2026-12-25 for this design and ended
       with SIGNOFF OPEN, while a sign-off run held to the other six cores shared the
       machine. The plan allows 60 minutes. The previous design took 56 min 4 s on
       2026-12-24 with no other run on the machine.
   * - 9
     - The gate window. The 8-unit loop device of the plan needs its large gate at
       0.943 V at ss, 85 C, a 0.65 V drain puts it in triode there, and its own loop
       error reaches +4.0 % at ff, -40 C.
     - major
     - In part. The second design puts the loop, its copies and M3 on ``vs``, about
       0.1 V above vss, with 5-unit, 4-finger devices and every drain on ``vd``. Its
       gates stay between 0.090 V and 0.733 V at 1.08 V, but M1, M2 and their copies
       lose saturation at sf, 85 C and the cascodes PK1 and PK2 at fs, 85 C (Squarer,
       Gate window and headroom). The solver is to choose units, fingers, source and
       drain voltages together.
     - A later part: the solver's window and headroom table, pending as
       ``laidgauss:solver``. Bench ``transfer`` at all 63 points, pending as
       ``gauss:spec:squarer_error``.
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
     - The loop-gain bench cuts each of the six loops and measures its margins at
       I_in = -3 I_B, 0 and +3 I_B, at every corner, temperature and supply, for the
       rows phase_margin and gain_margin. The second design has four loops, each
       compensated with MIM capacitors, and the common loop in two stages with its own
       driver, and the channel's track order keeps the loops' nets apart. On the
       extracted netlist it keeps 46.85 degrees and 10.86 dB at tt, 27 C, 1.2 V, and
       reads 34.91 degrees at ss_rc_low, 85 C, 1.08 V and 7.044 dB at ff_rc_high, -40 C,
       1.08 V at worst, both in gate1. Both margins are met at 24 of 63 points, and the
       common loop keeps its gain margin at all of them (Squarer, Results and
       Attempts).
     - Bench ``loop``, with its tests on stand-in loops and the hand check of its
       unity-gain frequency (Squarer, Benches). Pending as ``gauss:spec:phase_margin``
       and ``gauss:spec:gain_margin``.
   * - 12
     - The gate-drive budget of 1 uA could not meet a settling target of 5 nA in
       10 us with the one-fifth rule between nested loops.
     - major
     - The step bench holds each level to 1 % of full scale 15.5 us to 19.5 us after
       its step (row squarer_levels), within the 20 us of the plan. The gate drivers
       have 0.75 uA each, and the common and output drivers are expanding drivers of
       two offset pairs with 2 uA and 1 uA, 4.5 uA in all against the 2 uA of the
       plan. On the extracted netlist the cell powers up and follows both steps, the
       levels are met at 27 of 63 points and the ripple at 7, and the worst level error
       is 6.16 % at sf, -40 C, 1.08 V (Squarer, Results). The squarer's 11 uA line
       belongs to the cancellation path.
     - Bench ``step`` at every point. Pending as ``gauss:spec:squarer_levels``.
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
       is met at every point without the fault, 86.6 % at worst. With the fault the
       swing falls below 82 % at 55 of the 62 points that give a value, but at ss,
       -40 C, 1.32 V ngspice prints an error from the kit's xhigh_po model during gmin
       stepping, so signoff voids that run and does not see the fault caught. Pending
       as ``gauss:faults:ib_open``.
   * - 14
     - In 20 mismatch samples of the first layout the squarer error met 8 % in 5 of
       17 completed runs, and the residual was cut off in 9 of 20.
     - major
     - None yet. The cancellation chain is sized for mismatch in a later part.
     - A later part: the residual-sigma stretch row, pending as
       ``laidgauss:bench:mismatch``.
   * - 15
     - ngspice's all mode drops the kit's HSPICE mode, so bins are chosen at the
       other edge.
     - major
     - Every run reads the models in spe mode. Over the 63 transfer decks of the
       sign-off run, spe and hsa reach the same dc state at 60 points and agree
       within 0.002 percentage points there. hsa lands in other states at three
       points at -40 C, 1.2 V and took 1362 s against 313 s (Squarer, Simulation
       settings).
     - Every sign-off run, and ``python3 studies/compatibility_mode.py`` on its
       transfer decks.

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
       peak at every point while every DC row of the squarer read normally. The second
       design no longer oscillates. Its step bench reads 3.15 nA to 476.5 nA peak to
       peak, and the loop-gain bench reads positive margins at the 62 points measured,
       short of the rows at most of them (Squarer, Results).
     - Bench ``step`` with the project's row ``squarer_settling`` (1 pF on iin, at most
       5 nA peak to peak). Pending as ``gauss:spec:squarer_settling``.
