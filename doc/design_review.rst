Design review
=============

The residue amplifier of the 1.5-bit stage is a gain-boosted telescopic OTA
with wide output swing and a symmetric-load switched-capacitor CMFB, built from
SKY130 1.8 V devices. The document Design review of the plan records thirteen
findings (R1 to R13) on the plan's normal operation, its limits and mode
changes, and its budgets, each raised before any design work. They are kept
here with the test or run of this project that covers each.

The project has finished step 6 of the order of work and the booster bench and models of step 7. The OTA exists as the
first-cut sizes of ``doc/first_cut.md`` at a unit finger width of 12 um, a
netlist written by ``polesize netlist``, a Magic layout with common-centroid
pairs and a guard ring per device group (``doc/layout.md``), and the ``ac``,
``mdac``, ``loop``, ``swing``, ``noise`` and ``mdac_mc`` testbenches on the
extracted netlist, the last with 40 mismatch samples (``doc/benches.md``). The tool reads the stage specification, holds gm/ID tables of both
device types at the nine corner and temperature points, and holds the thesis's
models, each derived again in sympy (``doc/models.md``). A finding counts as
covered only when its test exists and has been run. That holds for R2, R10,
R13, R15 and R18, for parts of R1, R3, R5, R9, R14 and R16, and for the CI
timing of R6. Later
steps are named by their number in the revised order of work (3 models,
4 layout, 5 ``mdac`` and ``loop`` benches, 6 ``swing``, ``noise`` and
``mdac_mc``, 7 sizing, 8 schematic writers, 9 CACE and the ratio table,
10 planted faults).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - At ss −40 °C a kit transmission gate passing about 1.0 V measures
       15 kΩ, which puts the feedback pole at 8 to 52 MHz against a 220 MHz
       closed-loop bandwidth and stretches settling to 22 to 71 ns.
     - high
     - The MDAC and loop testbenches use clock-boosted NMOS switches on their
       own supply. The sizing models include the switch resistance, and the
       CMFB gates are sized at the worst corner.
     - The CMFB gates: ``doc/first_cut/cmfb_switch.spice`` swept from 0.5 to
       1.3 V at tt 27 °C, ss −40 °C and ff 125 °C (``make first-cut``). Two
       fingers of each type measured 25.1 kΩ at worst, at ss −40 °C near
       1.0 V, and the one-finger gates of 12 um measure 14.2 kΩ, which is 13
       time constants on C1 in a half period. The ``mdac`` and ``loop``
       benches use clock-boosted kit switches whose gate stands 1.66 to
       1.68 V above the level they pass, and ``signoff run`` runs both at ss
       −40 °C among the nine points (``doc/benches.md``). At tt 27 °C a
       20 ps time step moves ``settle_ns`` by 0.02 ns. The switch model
       against a direct sweep (step 7) is not built yet.
   * - R2
     - Sized with equation 3.11 as printed, the tail current comes out at
       156 uA and settles in 20.4 ns, and equation 4.14 as printed asks a
       booster gain near 7000 where 28 is right.
     - high
     - Both models are derived again in sympy from the circuit and carry unit
       checks. The settling model is compared with a behavioural run.
     - ``tests/test_model_settling.py``: ``test_time_by_hand`` (5.787 ns at
       0.55 mA) and ``test_printed_form_by_hand`` (1.833 ns as printed),
       ``test_printed_sizing_by_hand``, and
       ``test_model_against_the_tanh_bench``, which runs
       ``doc/models/settling_tanh.spice`` at 0.55 mA and 156 uA. The testbench
       measured 5.874 ns and 20.677 ns and the model gave 3.9 % and 3.8 %
       less, within the 10 % asked. The review's 5.4 ns simulated at 0.55 mA
       was not reproduced. ``tests/test_model_gain_boost.py``:
       ``test_r_out_unchanged_when_gm1_doubles``,
       ``test_booster_gain_for_70_db_is_28`` (27.0) and
       ``test_equation_4_14_as_printed_asks_7000``.
       ``tests/test_model_common.py``:
       ``test_printed_equation_4_14_is_no_resistance``.
   * - R3
     - The level shift of the SC CMFB has no loop gain, so a table-sized
       replica that misses the gate voltage of MP by 57 mV at tt (85 mV worst
       of 40 seeds) moves the output common mode by as much.
     - high
     - One unit finger width per device type, tables swept at that width, and
       a replica made of one MP finger at the V_SD and current of MP. The
       error budget is 20 mV.
     - The ``replica_error`` row of the project's configuration: ``cmfb``
       minus ``cmref`` in the operating point of the ``ac`` bench, on the
       extracted netlist at the nine PVT points of ``signoff run``, within
       ±20 mV. The gm/ID tables are swept at the unit finger width of the
       sizes file, and ``tests/test_gmid.py`` holds a lookup by gm/ID against
       a 1 mV sweep of the same device at each of the nine corner and
       temperature points, for both types, within 5 mV of V_GS and 2 % of gm.
       The CMFB model passes the replica's error to the output 1:1 as the
       common-mode gain grows
       (``test_settled_error_tends_to_the_replica_error`` in
       ``tests/test_model_cmfb.py``). ``mdac_mc`` at tt 27 °C on the RC
       netlist reads 7.7 to 47.5 mV of common-mode error over the 40 samples
       of ``signoff run``, 21 above the 30 mV of ``cm_error_mismatch``, which
       stays pending. The circuit as drawn settles at 32.1 mV, because the
       CMFB's switch injection adds about 25 mV to the replica's 7 mV, and a
       replica 50 mV off raises the error by 99 mV (``doc/benches.md``).
   * - R4
     - With the booster bias removed, the cascodes either turn off and the
       step never starts, or turn hard on and the output settles to a wrong
       value within 8 ns, so the settling row does not fail.
     - high
     - The fault cuts the booster bias to a tenth, ``mdac`` also prints
       ``final_error_mv``, and the tool predicts the faulted settling time.
     - ``mdac`` prints ``final_error_mv``, and the project's row
       ``final_error`` holds it within ±1.95 mV at the nine points (0.66 to
       0.79 mV on the first cut). The patch at a tenth
       (``tests/faults/booster_bias_tenth.patch``) cuts the four booster
       tails to 5.5 and 5.6 uA. In a patched copy ``signoff sim`` of ``mdac``
       at tt on the RC netlist read 15.2 to 17.9 ns of settling and 0.81 to
       0.88 mV of final error, so the ``final_error`` entry is not caught,
       and the ``settling`` entry cannot show while the row fails without
       the patch. Both stay pending. The patch at zero and the prediction of
       the faulted settling time are not built yet.
   * - R5
     - A booster input pair at a quarter width keeps about half its gm, so the
       DC gain falls by only 3.7 to 6.4 dB and the fault flips its row only in
       a marginal design.
     - high
     - Each booster is a differential pair with a current-mirror load, fed
       through a source follower from the cascode source. A fault that the
       design does not catch stays listed as unmet.
     - ``tests/test_netlist.py`` checks that each of the four boosters has
       a sensing device on its cascode source, a matched differential pair on
       the sensed level and the reference, its tail and a current-mirror load
       driving the cascode gate. The predicted fault figures (step 7) and
       the fault entries (step 10) are not built yet.
   * - R6
     - Counted from the limits and the way ``signoff`` schedules runs, CI
       takes about 75 minutes on 2 cores against a limit of 60.
     - high
     - ``mdac`` stays within 30 s, mismatch runs on the 15 s ``mdac_mc``
       bench, stretch rows share the binding runs, and CACE runs at tt
       27 °C and at each figure's predicted worst point only.
     - ``.ci/run`` on a fresh clone held to two cores, with every step time
       in the CI budget document: 3 min 45 s at step 1, 5 min 14 s at step 5
       (commit 24041e5), 8 min 52 s at commit b912b06, with six benches at
       their points and 40 mismatch samples, and 14 min 38 s at commit
       fe7c5b4 with the ``booster`` bench and the booster bias patch. On one core at tt
       27 °C, with the command of the CI budget document, an ``ac`` run took
       13.8 and 14.1 s at commit b912b06 (its budget 15 s), ``mdac`` runs
       22.9 to 27.5 s at three points (30 s) and ``loop`` runs 10.4 to
       13.7 s at the nine points (15 s), both at the layout of commit
       4cf3ebc. The ``swing`` and ``mdac_mc`` runs miss their budgets now
       and then (``polesize:misses:swing_cost``,
       ``polesize:misses:mdac_mc_cost``). CACE and the booster fault patches
       are not built yet. At step 1 an ``ac`` run of the first cut took 22
       to 24 s.
   * - R7
     - ``signoff`` runs a ratio fault on a clean copy that holds no CACE
       results, so ``make check-ratios`` fails there and the fault is reported
       broken.
     - high
     - CACE runs before ``signoff run`` and writes ``build/measured.csv``,
       which the copies carry. ``make check-ratios`` only recomputes the
       predictions.
     - Steps 9 and 10, the ratio faults after ``make cace`` with no ngspice
       call in their log, and a clean run without the file, not built yet.
   * - R8
     - A predicted miss makes ``polesize size`` exit non-zero and stops
       ``make check`` before ``signoff run`` prints a verdict or the pending
       list.
     - high
     - Exit 0 when every row is predicted met, 2 for a predicted miss with
       every output written, 1 for a bad input with nothing written. The
       Makefile accepts 0 and 2.
     - Step 7, an unmeetable and a garbled specification case, not built yet.
   * - R9
     - During the 1 V step one input device is off for about 1.6 ns, the
       booster pulls the cascode gate towards ground, and recovery takes 1.1
       to 2.7 ns against a 1.5 ns margin.
     - medium
     - The booster output excursion is limited so that the cascodes keep
       conducting, and sizing checks excursion and recovery at ss −40 °C and
       ff 125 °C.
     - ``mdac`` saves ``gn1``, ``gn2``, ``gp1`` and ``gp2`` and prints
       ``booster_dip_mv`` and ``booster_recovery_ns``. On the first cut the
       NMOS booster output falls by 593 to 830 mV and the four outputs are
       back within 5 mV 8.8 to 11.3 ns after the edge, at the nine points.
       The run with the limit (the keep-alive current) and the recovery model
       belong to step 7 and are not built yet.
   * - R10
     - Holding both outputs at ``vcm`` ∓ 0.25 V in φ1 resets the common mode
       every period, and the bench reads 23.6 mV for a true 15 mV error.
     - medium
     - The previous residue is held by one floating source between the
       outputs, which leaves the common mode to the CMFB.
     - ``doc/benches/mdac_studies.py hold``: ``mdac`` on the schematic at
       tt 27 °C with 15 mV in series with the replica's gate, held and free.
       Settled (12 periods in front) the error grows by 20.3 mV with the
       floating hold and by 24.1 mV with both outputs held, so the two do
       not read the same, and the floating hold is kept. The CMFB passes
       the replica error by about 1.35 rather than 1 (``doc/benches.md``).
   * - R11
     - At the high capacitor corner a 1 pF MIM unit is 1.124 pF and settling
       slows from 5.77 to 6.35 ns, and picking the worst corner on gm/ID
       misses ss at 125 °C.
     - medium
     - The corner set carries res and cap, MIM capacitance is scaled per
       corner, and the worst corner is picked on the predicted figure.
     - The stage specification names res and cap for each corner, and its
       reader refuses a corner whose process, res or cap differs from the
       locked limits file (``tests/test_spec.py``, with the cases
       ``corner_other_process``, ``corner_other_res`` and
       ``corner_nominal_cap``). Step 7, the MIM scaling and
       the worst-corner selection test with unequal values, and step 9, the
       ratio table at ss 125 °C, are not built yet.
   * - R12
     - The ``cmfb`` node has no DC path and starts at 0.90 V, so MP is off and
       the CMFB needs 11 to 26 periods to converge.
     - medium
     - ``mdac`` and ``mdac_mc`` preset ``xdut.cmfb`` by ``.ic`` without
       ``uic``, take their period count from the CMFB model and print
       ``cm_drift_mv``.
     - Superseded by R15: the ``.ic`` is not used, and the run it asked for
       was not made.
   * - R13
     - An extracted ``mdac`` deck of 240 ns takes 88 s at a 20 ps step and
       40 s at 50 ps, and a full save writes about 220 MB per run.
     - medium
     - Two periods precede the measured step, the last amplify phase is held
       40 ns, the maximum step is 50 ps, and only the outputs, ``cmfb`` and
       the ``vdd`` current are saved.
     - ``doc/benches/mdac_studies.py step`` on the RC netlist at tt 27 °C:
       ``settle_ns`` is 10.7317 ns at a 50 ps maximum step and 10.7137 ns at
       20 ps, 0.018 ns apart, and the NumPy figure lies within 0.00001 ns
       of ``.meas`` in both. ``benches/mdac_post.py`` computes
       ``settle_numpy_ns`` on every run, and the project's row
       ``settling_numpy`` holds it within 0.1 ns of ``settle_ns`` at the nine
       points. The bench saves the outputs, ``phi2``, the four booster
       outputs and the ``vdd`` current.

Second round of findings
------------------------

The second round was written on the plan as revised after the first cut had
been extracted. Its findings concern the layout step, the cost of transient
runs and the order in which sizing reads the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R14
     - At ten times the schematic's cost a 240 ns ``mdac`` run takes 64 s
       against 30 s, 40 ``mdac_mc`` runs take 10 minutes on two cores, and
       the fault table has eight entries, so CI comes to about 72 minutes.
     - high
     - The layout is budgeted on the ``mdac`` deck itself: at most 0.3 s per
       simulated nanosecond on one core at the slowest corner. The cost is
       measured again after every resize.
     - Step 4, the closed-loop step ``doc/layout/step.spice`` on the RC
       netlist at nine points, one core each, recorded in ``doc/layout.md``
       and ``doc/ci_budget.md``. The slowest point, tt 27 °C, costs 0.31 s
       per ns as the median of three runs and 0.38 s at worst, against 1.30 s
       for the first cut, so the budget is missed by a little and stands as
       ``polesize:misses:step_cost``. The ``mdac`` bench of step 5 (70 ns
       simulated) took 26.5 s at ss 125 °C, 27.5 s at tt −40 °C and 22.9 s
       at tt 27 °C on one core, within its 30 s budget (``doc/ci_budget.md``).
       An ``mdac_mc`` run of step 6 (a probe of 41.6 ns and a run of 31.7 ns)
       took 11.9 to 15.5 s in three runs against its 15 s budget
       (``polesize:misses:mdac_mc_cost``), and the 40 samples of
       ``signoff run`` are in the CI figures of ``doc/ci_budget.md``.
   * - R15
     - A ``.ic`` on ``cmfb`` alone rails the outputs, because the common-mode
       gain from ``cmfb`` is about 3500.
     - high
     - Both MDAC benches solve their operating point with a servo on
       ``cmfb`` that applies the CMFB's own relation.
     - ``mdac`` sets ``cmfb`` = ``cmref`` + output common mode − ``vcm`` for
       its operating point through a path that opens at 10 ps, not through
       the planned 1 GH inductor, which made KLU take 26 Newton iterations per
       time point on the RC netlist. Its operating point converges at the
       nine points. The test of R15 fails: at tt 27 °C two more periods
       in front move ``cm_error_mv`` from 24.66 to 29.66 mV, and twelve to
       32.30 mV, because the CMFB's own switch injection is not in the DC
       relation and settles by about 0.6 per period. ``cm_drift_mv`` is 1.0
       to 5.2 mV at the nine points against the project's row of ±1 mV. Both
       stand open (``polesize:misses:mdac_cm_convergence``,
       ``telescopic_ota:spec:cm_drift``, ``doc/benches.md``). ``mdac_mc``
       uses the same servo with an offset that a probe run of two periods
       finds, so its start includes the switch injection. Its reading lies
       within 0.55 mV of a run eight periods longer as drawn and with a
       replica 50 mV off (second review, CMFB case).
   * - R16
     - Output capacitance explains a fifth of the extraction penalty, so a
       model with C_out alone predicts a pass for a block that takes twice
       the limit.
     - high
     - The layout's capacitance enters the models by node group.
     - Step 4, ``doc/layout/node_groups.py`` on the first cut and on this
       layout at tt 27 °C and ff 125 °C (``doc/layout.md``). On the first cut
       the cascode sources cost 5.1 and 4.9 ns and the booster nodes 4.9 ns,
       against 0.9 and 1.2 ns for the outputs. On this layout the cascode
       sources cost 0.3 ns or less and the booster nodes 1.6 and 2.3 ns. The
       models against the extracted probe belong to the sizing step (step 7)
       and are not built yet.
   * - R17
     - The predicted node table needs an extraction that CI makes only after
       sizing.
     - medium
     - Wiring coefficients are committed under ``data/layout/``, sizing reads
       committed files only, and ``polesize compare`` runs after extraction.
     - Step 7, not built yet. The extraction side exists: ``polesize
       parasitics`` reads each net's wiring capacitance and junction area
       from the RC netlist, with ``tests/test_parasitics.py``.
   * - R18
     - The unit finger width would be chosen after the tables are swept, and
       tables at 4 um would be wrong by the narrow-width shift at 11 um.
     - medium
     - The layout step chose 12 um for both types from the terminal budget,
       and the tables were swept again at it.
     - Step 4, ``make tables`` at 12 um (``doc/gmid_tables.md``) and
       ``tests/test_gmid.py`` against direct runs at the nine points: 0.35 mV
       of V_GS and 0.19 % of gm at worst. The replica is one 12 um finger of
       MP, and the first cut's operating points were run again
       (``doc/first_cut.md``).

Third round of findings
-----------------------

The third round was written on the plan as revised after the extracted first
cut settled late and rang, and it added the booster step (step 7). Its
measurements of the extracted first cut are made again here with the
project's own benches. Its trial fixes (keep-alive sinks, larger tails,
shorter booster devices) belong to the redesign and were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R19
     - Compensation at the booster output pushes its unity-gain frequency
       below the window of inequality 4.27, because it leaves the second pole
       in place.
     - high
     - The booster loop is sized by its second pole, and an output capacitor
       is only a trim inside the window. The runs after the review found the
       second pole at the sensing node and kept the placement rule as a
       binding row and the margin as a stretch row of 45°.
     - The ``booster`` bench at the nine points (``doc/boosters.md``): the
       NMOS loops cross at 300.8 to 405.6 MHz with 33.9 to 41.7°, the PMOS
       loops at 208.6 to 301.0 MHz with 34.2 to 42.3°, 1.33 to 2.42 times the
       main crossover. ``doc/benches/booster_study.py poles`` puts the second
       pole at ``dn`` and ``dp``. The booster loop model meets the bench at
       tt 27 °C within 1.6 and 4.0 % and 5.4 and 2.2°
       (``doc/boosters/model_check.py``). The sizing for the margin belongs
       to the redesign.
   * - R20
     - A cascode cannot keep current while its input device is off, and a
       clamp near the operating point costs the DC-gain row.
     - high
     - A keep-alive current above the sensing current flows from each NMOS
       cascode source to ``vss``, and the replica carries it.
     - ``booster_dip_mv`` of ``mdac`` reads 593 to 830 mV at the nine points
       on the first cut, which has no keep-alive sink. The recovery model
       gives the keep-alive rule (``keep_alive_needed``) and its tests hold
       the review's 20 and 40 uA cases against the 29 uA sensing current.
       The sink itself belongs to the redesign.
   * - R21
     - A deck cannot break the booster loop on the RC netlist.
     - high
     - ``booster`` is a command bench that moves the booster output
       terminals onto probe pins of its own copy of the netlist.
     - ``tests/test_booster.py`` (21 cases: a missing net, a net without
       the booster devices, a garbled netlist, one terminal too many or too
       few, a finger of the wrong length, a hand-written RC netlist with
       the probe placed as expected, and the start of every piece at its
       net's schematic level), and the bench in ``signoff run``. Its first
       form failed to find the operating point in one CI run, when the
       extraction named its pieces in another order, so it now starts from
       the schematic's operating point (``doc/boosters.md``).
   * - R22
     - Goals cannot read per-corner bench figures, and a bench that no row
       uses is not run.
     - medium
     - The booster figures are rows of the project's configuration: the
       placement ratios binding, the margins and the recovery stretch.
     - ``signoff run`` lists ``booster_placement_n`` and
       ``booster_placement_p`` (1.33 to 2.42, met), ``booster_margin_n`` and
       ``booster_margin_p`` (missed, ``polesize:misses:booster_margin``) and
       ``booster_recovery`` (missed, ``polesize:misses:booster_recovery``)
       at the nine points.
   * - R23
     - A slower booster recovers too late for the settling row, and a 10 mV
       recovery band is 1.1 mV at the output.
     - medium
     - ``booster_recovery_ns`` uses a 5 mV band and a stretch row of 6 ns.
     - ``booster_recovery_ns`` reads 8.8 to 11.3 ns at the nine points. The
       recovery model reproduces the review's first three figures (4.9, 8.9
       and 10.4 ns) with inputs that the review does not state, but gives
       2.9 ns where the review expects about 4 ns with the keep-alive, and
       against the bench at tt 27 °C it gives 6.46 ns for 9.48 ns, a miss
       that stays listed (``polesize:misses:booster_recovery_model``).
   * - R24
     - No document said that the rows hold at 1.8 V only. At 1.62 V the
       swing and the gain at the residue ends collapse.
     - low
     - The README's operating conditions name the single supply.
     - README, first paragraph.
   * - R25
     - The swing bench held the outputs at ``vcm``. The cell holds them
       23 mV higher in the MDAC.
     - medium
     - Levels at the MDAC's common mode, MRPT at 5.5 um.
     - ``swing``: 0.959 Vpp before, 1.088 after, ss 125 °C.

Second review of the plan
-------------------------

Two further cases were found by reading the plan and the specification. Both
hold. They concern the ``mdac`` and ``mdac_mc`` benches of step 5, so each is
settled here as a rule that those benches must follow, and each stays on the
pending list until the bench exists. The arithmetic of each case was checked
with ideal behavioural elements only, not with the OTA. Both runs are under
``tests/cases/issue6`` and exit non-zero when a figure leaves its expected
value by more than 10 %.

CMFB read before it has settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``mdac_mc`` presets C2 at the nominal level shift and reads the common mode at
the end of its regular amplify phase, three refreshes after the preset. Every
refresh moves C2 by C1/(C1 + C2) of the remaining error, which is 20 % with
C2 = 4·C1. A sample whose replica is 50 mV off is therefore read at about half
its error and passes the 30 mV row while the circuit settles at 50 mV.

The case was run as a behavioural ngspice testbench of the symmetric-load CMFB
(the thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D
Converters), section 4.3, figure 4-6) with C1 = 50 fF and C2 = 200 fF per side, ideal
switches, a 50 MS/s clock, and an ideal transconductor (4 mS into 1 pF per
output, 0.64 pF on the MP gates) in place of the OTA. The figures below come
from ``python3 tests/cases/issue6/cmfb_convergence.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - refreshes after preset
     - error read (mV)
     - phase
   * - 1
     - 10.0
     - zero-input amplify phase
   * - 2
     - 18.0
     - sampling phase
   * - 3
     - 24.4
     - regular amplify phase, the value ``mdac_mc`` reads
   * - 18
     - 49.1
     - first within 1 mV of the settled value (9 clock periods)
   * - 39
     - 49.99
     - settled

The common-mode change between the two amplify phases is 14.4 mV, and no limit
bounds it. The ratio per refresh is exactly C2/(C1 + C2) as long as the
common-mode loop settles within a half period, because ``cmfb`` returns to the
same voltage after each refresh and the MP gate capacitance drops out.

Outcome: the CMFB model of step 3 (``polesize.models.cmfb``) gives the
count. ``periods_to_settle`` returns 9 periods for 50 mV at C2 = 4·C1, and
``tests/test_model_cmfb.py`` holds it against a behavioural switched-capacitor
run at C2 = 4·C1 and C2 = 10·C1. The benches are not built yet, and the step-5
benches must follow this rule.

* ``mdac_mc`` runs from the preset for the number of periods that the CMFB
  model gives for the worst expected replica error to settle within 1 mV
  before its zero-input and regular phases. For 50 mV at C2 = 4·C1 that is
  9 periods.
* ``mdac`` and ``mdac_mc`` each carry a goal of ``cm_drift_mv`` ≤ 1 mV. With
  C2 = 4·C1 a drift of 1 mV over one period leaves at most 1.8 mV still to
  settle.
* The longer ``mdac_mc`` run is measured against its 15 s budget. Should it
  exceed it, a preset taken from the sample's own replica in a first operating
  point shortens the run, and the drift goal still applies.

The two periods that precede the measured step of ``mdac`` (R13) hold only
while its drift goal is met.

The ``mdac`` bench of step 5 shows the case on the OTA itself. Started at
the CMFB's DC steady state, it reads 24.66 mV of common-mode error on the RC
netlist at tt 27 °C after one regular period, while the error settles at
32.30 mV after twelve more, and the drift between its two amplify phases is
3.50 mV. The drift row (``cm_drift``, ±1 mV) is in the project's
configuration and fails at the nine points, so a reading taken too early is
flagged.

``mdac_mc`` (step 6) does not follow the first two rules. Nine periods in
front would cost about three times its 15 s budget on the RC netlist, so it
takes the fallback of the third rule in another form: a probe run of two
periods in the same ngspice session finds the sample's own steady state, with
the CMFB's switch injection, and the run that is read starts there
(``doc/benches.md``). ``doc/benches/mdac_mc_studies.py start`` ran it on the
RC netlist at tt 27 °C with the replica gate 50 mV above ``cmref``. The
reading, 131.377 mV, lies 0.41 mV above that of the same run eight periods
longer, 130.971 mV, within 1 mV, and the circuit as drawn reads 0.55 mV below
its longer run. The first three mismatch samples read 0.40 to 0.45 mV below
theirs. The case is closed for ``mdac_mc``. Its ``cm_drift_mv`` is printed
but carries no row, because its zero-input phase lies before the state that
the probe aims at and reads 0.09 to 1.35 mV above the regular phase over 200
samples where the settled phases differ by −0.06 to −0.48 mV. The case stays
open for ``mdac`` (``polesize:misses:mdac_cm_convergence``).

Charge sharing takes part of the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the φ2 edge Cf, charged to the input during φ1, is connected to the output,
which still holds the previous residue of −0.5 V on its own capacitance.
Charge is shared through the switches before the OTA has moved, so part of
the 1 V step is made without it, and how much depends on the input and decision
that give the +0.5 V residue. With Cs = Cf = 1 pF, Cin = 0.2 pF and 0.75 pF on
each output the three cases are:

.. list-table::
   :header-rows: 1
   :widths: 15 15 35 35

   * - D
     - Vin (V)
     - output after the edge (V)
     - step left to the OTA (V)
   * - +1
     - 0.5
     - −0.079
     - 0.579
   * - 0
     - 0.25
     - −0.272
     - 0.772
   * - −1
     - 0
     - −0.465
     - 0.965

The figures come from ``python3 tests/cases/issue6/charge_sharing.py``, which
solves the charge balance exactly and runs an ngspice transient of the same
stage with ideal switches and no OTA. The script holds the two within 1 mV
and prints each difference. Run with ngspice 45 for the third review's
repairs, it printed 0.025 uV at most (D = 0). A bench that
measures D = +1 at Vin = 0.5 V asks the OTA for only 58 % of the step and can
pass a slow OTA. D = −1 at Vin = 0 lies at the edge of what the 1.5-bit
redundancy corrects (a comparator offset of Vref/4) and leaves 96.5 % of the
step.

Outcome: the settling model of step 3 starts from the same case.
``polesize.models.settling.step_left`` solves the charge balance and gives
0.9649 V, and ``tests/test_model_settling.py`` holds it against this table
within 1 mV and settles that step in the tanh testbench.

The ``mdac`` bench of step 5 measures the same case: Vin = 0 and D = −1 after
the −0.5 V hold. In its run on the RC netlist at tt 27 °C
(``doc/benches/mdac_studies.py step``, read from the raw file of the 50 ps
run) the differential output stands at −0.504 V before the edge and at
−0.465 V 0.15 ns after it, the level that the charge balance gives for charge
sharing alone. The OTA has begun to slew by then, so the figure shows the size
of the jump rather than an exact split.
