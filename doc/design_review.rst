Design review
=============

The plan had findings before design work on each part: the first review of the plan, a second set of cases that changed it, and the reviews of each later change. Each row gives the failing case, its severity, the fix and the test or run that covers it. A row marked *open* has no covering test yet, and its part is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``TRIP`` held across the non-overlap gap meets the next phase, so ``RST`` pulses twice, the divider toggles twice per conversion and the gain reads about 187 Hz/nA instead of 94.
     - high
     - ``TRIP`` returns to zero in every gap, drives ``RST`` directly, and the divider toggles on its rising edge.
     - open: gain bench at three corners and a control bench that counts ``RST`` pulses per conversion
   * - R2
     - 30 fF more on the node moves the INL from 0.21 to 0.67 % FS, and the half period at 50 nA moves in 0.5 us steps, so neither INL nor the supply gain change can be predicted within a factor of two.
     - medium
     - The recipe predicts the frequency at each INL point (held within 5 %) and upper bounds for INL and supply gain change (held one-sided).
     - open: ``lofty-pulse compare`` and its tests
   * - R3
     - Tables that stop at VDS 2.5 V with the bulk on the source miss the reference's PMOS at VSD 2.7 to 3.0 V and the input pair 1.5 V above its well, which needs 0.36 V more VSG at ss and -40 C.
     - high
     - Tables to VDS 3.6 V with VSB steps of 0, 0.5, 1.0 and 1.5 V.
     - ``tests/tables.test`` holds the grid, and ``tests/lookup_ngspice.test`` compares a PMOS lookup at VSD 2.9 V and VSB 1.0 V with an operating point: gm/ID within 0.2 %, gds/ID and fT 3.9 and 2.5 % off, listed misses of the linear lookup
   * - R4
     - At 50 nA with 5.3 to 5.5 pF, nine rising edges of ``OUT`` need 1.83 to 2.1 ms, longer than the planned bench.
     - high
     - ``.ic`` start state and a stop time of 17 conversions at the lowest admitted gain plus 10 %, and a stopped converter prints zero.
     - open: gain bench at ``ss_3v0_125c`` and a bench test on a stopped converter
   * - R5
     - A fault planted in the sizes file is overwritten by a build that reruns the sizer, or rejected by the committed-equals-fresh check, so it is never caught.
     - high
     - Fault builds rerun only the netlister and Magic (``make -B netlist layout``).
     - ``guard_ring_deleted``, ``cmim_halved_lvs`` and ``half_width_input`` in the fault stage of ``signoff run signoff/lfc.toml``, whose builds skip ``make check-regen``; ``half_width_input`` patches ``design/lfc.sizes.tcl`` and must fail ``spec:offset`` on the extracted comparator; ``cmim_halved_gain`` and ``reset_stuck_closed`` are open
   * - R6
     - A metal short across the reset switch joins ports ``NODE`` and ``VRESET``, and extraction stops instead of failing the gain row.
     - medium
     - ``reset_stuck_closed`` holds the switch closed through its gates in both views.
     - open: fault ``reset_stuck_closed``
   * - R7
     - Predictions keyed by corner alone cannot be found among signoff's labels (``tt temp=125``, area without a corner, offset as two figures).
     - medium
     - Predictions at each row's locked points, matched on signoff's labels, with offset as two ordered figures.
     - ``tests/compare.test`` with the fixtures under ``tests/cases/compare/``, and ``make compare`` on the offset row after every sign-off run
   * - R8
     - ``lfc_bias`` has no layout in the first release, so its rows stay pending and no release can be cut.
     - medium
     - The first release waits for the bias layout.
     - open: release run
   * - R9
     - At the planned costs CI needed 56 CPU-minutes on two cores before build, DRC and LVS.
     - high
     - Gain at each corner's own supply, supply gain change in characterisation, short INL form in CI, biased offset at the typical corner only.
     - open: ``doc/reports/simulation-cost.md`` and the CI time of each landing
   * - R10
     - The 60-transistor proxy cost 34 to 125 ms per clock period against the 25 ms planned.
     - medium
     - Plan with 40 ms, measure the first clocked cell, and revisit the plan above 50 ms.
     - ``doc/reports/simulation-cost.md`` from ``make study-cost``: the extracted comparator measured 179 to 203 ms per period and with a clocked phase generator 485 to 539 ms, so the plan must be revisited (open in ``signoff/pending``)
   * - R11
     - The INL command starts eleven processes but counts as one core, and the 1 nA bench needs 68 to 300 minutes against signoff's 30-minute run limit.
     - high
     - INL counted as eleven cores, points started longest first, ``minutes`` set from the measured cost; 1 nA only in characterisation.
     - open: INL bench log and characterisation report
   * - R12
     - On a finer capacitance grid with the comparator delay swept, the staircase's worst INL at 0.5 us decisions is 1.06 % FS rather than 0.83 %.
     - low
     - Table recomputed; the design still meets 1.5 % FS.
     - open: INL row at three corners

Second review
-------------

These cases were found by reading the plan and the specification, and nothing was simulated for them. We recomputed the endpoint fit of S2 from its three frequencies (9090.9, 8333.3 and 467.7 Hz give 1.65 % FS at 90 nA), and the staircase table of the plan gives up to 1.80 % FS at 1 us decision spacing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reference left in its zero-current state after the 10 us ramp settles to 5 nA of leakage, which the start-up row accepts as its final value, and the other bias benches can start from the live DC solution, so a dead chip passes.
     - high
     - The start-up bench also prints its final current, held to 0.5 to 2.5 uA by ``startup_current``, and a 10 ms ramp bench is held the same way by ``startup_slow_current`` (amended by D1).
     - open: start-up benches (``lfc_bias`` not built)
   * - S2
     - With two latches and offsets of +5 and -5 mV, the +5 mV latch trips first at every current, decisions fall 1 us apart, and the endpoint INL reaches 1.65 % FS at 90 nA. Neither the INL bench (no mismatch) nor the offset bench (sees the first latch only) fails.
     - high
     - One latch, clocked by ``PHI1 or PHI2``, makes every decision.
     - ``xschem/lfc_comparator.sch`` has one latch enabled by NOR(``PHI1``, ``PHI2``), and the offset bench decides on both phases; the INL bench with mismatch is open
   * - S3
     - ``supply_current`` is measured with an ideal 1 uA ``IBIAS``. A converter drawing 70 uA in mirrors scaled from ``IBIAS`` reads 80 uA there, but 185 uA with a reference at 2.5 uA, which its own row allows.
     - high
     - The ``biased`` bench also prints ``idd_ua``, held to the specification's 100 uA by the row ``biased_supply_current`` of ``signoff/bias.toml``.
     - open: ``biased`` bench (``lfc_bias`` not built)
   * - S4
     - The reference is signed off only at hot with high resistance and cold with low resistance, where mobility and resistor spread cancel. A design at 0.85 uA typical reads about 0.48 uA cold with high resistance, below the 0.5 uA limit.
     - high
     - ``signoff/bias_full.toml`` runs the current and start-up benches at the crossings and at -40 C and 125 C against both resistor extremes.
     - open: ``signoff/bias_full.toml`` has no benches yet

Review of the changed plan
--------------------------

The changes of the second set were given to a reviewer with the requirements and nothing else. The reviewer built a stand-in beta multiplier (W 2 um, L 4 um, 1:4, rppd of 350 um, one start-up transistor, 1.22 uA at tt), because the bias cell is not designed yet, and ran its operating points at 16 corner and supply settings and its start-up on 10 us and 10 ms ramps. The latch figures are hand calculations. The single latch of S2 held in every case worked: the reset of the latch and of ``RST`` takes 1 to 2 ns of the 20 ns gap, regeneration about 0.6 ns, and kickback about 0.6 mV.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Timed from the start of a 10 ms ramp, the stand-in reference reaches 5 % of its final current after 5,420 us (tt, 3.0 V), so a start-up row run on that ramp can never meet 20 us.
     - high
     - Only the 10 us ramp is timed. The 10 ms bench ``startupslow`` prints its final current alone, held to 0.5 to 2.5 uA by ``startup_slow_current``.
     - open: ``startup`` and ``startupslow`` benches
   * - D2
     - With its start-up transistor deleted, the stand-in still reaches full current on the 10 ms ramp (1.215 uA at tt), because leakage starts the loop, so the slow ramp cannot show a missing start-up circuit.
     - medium
     - Fault ``startup_deleted`` must fail ``spec:startup`` on the 10 us ramp, where the stand-in without it stayed at 33 pA at ff, -40 C.
     - open: fault ``startup_deleted``
   * - D3
     - A 10 ms transient with a 10 ns step took 1.1 million time points and 100 s for 12 devices, about 10 min for six corner points against a reference budget of 8 min.
     - medium
     - The 10 ms bench steps at 1 us (1 s for the stand-in) and logs its CPU time.
     - open: ``startupslow`` bench log
   * - D4
     - The locked corners pair heat with ``wcs`` and cold with ``bcs``, where the stand-in gives only 1.22 to 1.35 uA, while ff, -40 C, ``wcs`` gives 0.89 uA and ss, 125 C, ``bcs`` gives 1.87 uA, so the biased gain and supply current are never seen at the reference's extremes.
     - medium
     - ``signoff/bias.toml`` adds those two corners for every bias row.
     - open: biased bench at ``ss_3v6_125c_res_bcs`` and ``ff_3v0_m40c_res_wcs``
   * - D5
     - Corners that name only temperature and resistor leave the MOS process at tt, which moved the stand-in's extremes by 2 to 3 % and will move a strong-inversion design more.
     - low
     - ``signoff/bias_full.toml`` names ss with ``bcs`` at 125 C and ff with ``wcs`` at -40 C.
     - ``signoff/bias_full.toml`` (no benches yet)
   * - D6
     - ``biased_supply_current`` lives only in the project's configuration, so the recipe predicts nothing for it and ``lofty-pulse compare`` never checks it.
     - low
     - The recipe predicts every row of the project's configurations and ``compare`` covers them.
     - open: ``lofty-pulse compare``

Review of the built comparator
------------------------------

A review of the extracted comparator, sized for a 1 uA ``IBIAS`` and a 40 ns gap, ran the offset bench at the ends of the reference's current range (0.5 to 2.5 uA) and of the plan's non-overlap gap (20 to 50 ns), with 40 mismatch samples each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ``ss_3v0_125c`` and 2.5 uA the 0.5/10 um diode loads put ``outp`` at 1.84 V with ``tail`` at 1.96 V, so the input pair ran in triode and the preamplifier gain fell from 3.32 to 0.43. Mean minus 3 sigma was -41.0 mV.
     - high
     - The recipe sizes the loads at 2.5 uA, ``ss_3v0_125c``: their gate voltage must stay 0.15 V below ``VTHRESH`` + abs(VTp). The loads are now 0.95/5 um, at 1.44 V against 1.46 V, with a gain of 4.33 there. The pair is 12/0.6 um a side in two units.
     - ``offset_bias_high`` at tt and ``ss_3v0_125c``, 2.5 uA, 50 ns gap
   * - C2
     - At ``ff_3v6_m40c``, 0.5 uA and a 20 ns gap the offset without mismatch rose to +10.46 mV and mean plus 3 sigma to +21.96 mV. The latch's coupling onto ``outn`` was about four times that onto ``outp``, the slow loads did not recover within the gap, and every sample tripped on the same phase.
     - high
     - The layout gives ``outp`` and ``outn`` equal tracks and spines between split ``VSS`` shields, places the MIM units so that no matched net sees another net on one side only, and trims the top-plate spines of ``a`` and ``qa`` to the lengths of ``b`` and ``qb``. The loads are shorter (L 5 um against 10 um). Without mismatch both phases now decide within 0.5 mV of each other at both ends of the range, and the point of C2 reads -0.5 mV. The recipe's recovery check (3 tau of the preamplifier outputs within the 20 ns gap) is still missed, at 28.2 ns here and at 38.5 ns at ``ss_3v0_125c``, and is listed.
     - ``offset_bias_low`` at tt and ``ff_3v6_m40c``, 0.5 uA, 20 ns gap; the phase sweep in ``doc/design.md``; open: ``recipe:lfc:recovery`` and ``plan:offset-low-ss``
   * - C3
     - ``benches/offset.sp`` fixed ``IBIAS`` at 1 uA and the gap at 40 ns, so the offset row passed while C1 and C2 failed.
     - medium
     - ``ibias`` and ``gap`` are parameters of the bench, with defaults of 1 uA and 40 ns for the locked row, and the own rows set them with ``at``. The 66-period ramp became a successive-approximation search of eight 1.3 us runs on the same 0.5 mV grid.
     - ``tests/offset_bench.test``; ``offset_bias_high`` and ``offset_bias_low``

Review of the changed plan, second turn
---------------------------------------

After the first clocked cell measured 485 to 539 ms per clock period and C1 to C3 were found, the plan's budget, short forms, comparator ranges and extraction changed. One reviewer, given only the requirements, the changed plan and the locked limits, worked cases through the changed parts. The reviewer found the derived frequencies and conversion lengths, the gain short form, ``rc`` extraction for these cells and the choice of ``ff_3v6_m40c`` at low bias and a 20 ns gap as the worst recovery case sound. The recipe's recovery check, run at every CI corner, later found ``ss_3v0_125c`` slower (P5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The sign-off runs every ``[[fault]]`` after the other checks on an equal share of the cores, one core each on a small machine, so ``half_width_input`` reran 120 offset samples of the 66-period ramp in turn (12 min at 6 s a sample).
     - high
     - The faults are budgeted as a serial tail, and the offset bench is a successive-approximation search of 10.4 periods a sample.
     - CI on 2 and 8 cores in ``doc/reports/simulation-cost.md``
   * - P2
     - The budget set stop times at 85 Hz/nA plus 10 % (6,379 periods a corner for INL, not 5,000), left out ``signoff/bias.toml``, and at about 4 ms per device per period a 150 ms target allows only 36 to 40 devices.
     - medium
     - Runs stop at the ``OUT`` edge they need, ``bias.toml`` is counted, and the binding target is 200 ms per period (about 50 devices) with a goal of 150 ms.
     - open: ``make study-cost`` on the extracted converter
   * - P3
     - The eight-period 5 nA point needs about 16,000 periods (67 min at 250 ms), the 1 nA row more, and a command bench is booked as one core, so eleven processes inside it oversubscribe the machine.
     - medium
     - The INL command runs its points in turn on its one core with ``minutes`` from the measured cost and a margin of two. The long forms run in ``signoff/lfc_full.toml`` outside CI with ``minutes`` set the same way.
     - open: INL bench log and characterisation report
   * - P4
     - With gaps of 20 and 50 ns a conversion that trips in ``PHI2`` reads 0.95 % short at 100 nA, which can move the INL from 0.63 to 1.51 % FS, while the eight-period form reads only 0.06 % short.
     - medium
     - Short forms measure whole output periods between ``OUT`` edges of the same sense after a lead-in. Both forms are compared at tt at every point and at the extreme corners at the four highest currents.
     - open: INL characterisation report
   * - P5
     - The offset at the ends of the bias and gap ranges was not budgeted, and ``at = {ibias, gap}`` over both ends at three corners costs 480 samples.
     - medium
     - Own rows at the corner where each end's cause acts, and at tt: ``offset_bias_high`` at ``ss_3v0_125c`` and ``offset_bias_low`` at ``ff_3v6_m40c``. The sweep without mismatch and the recipe's recovery check later put the low end's worst case at ``ss_3v0_125c``, where the row does not run yet.
     - ``offset_bias_high`` and ``offset_bias_low`` in ``signoff/lfc.toml``; open: ``plan:offset-low-ss``

Review of the tool's input checks
---------------------------------

The changes for damaged and stale tables, the solver's residual, the band rule, the sizes reader and the unit-test runner were given to a reviewer with the requirements, the plan and the list of changes, and nothing else. The reviewer read no code and ran no simulation, so every case below is hand arithmetic on the plan. Where a case named a device bias, it was checked against the netlists afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A band that only has to hold 1 inside 0.5 to 2 takes 0.51 to 1.99, so a recipe that drops the divider's factor of two (200 Hz/nA predicted, 104 measured, ratio 0.52) passes, and so does 50 predicted against 95 measured.
     - high
     - A band must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two, in ``predict`` and in ``compare``.
     - ``recipe-band-5`` to ``recipe-band-19`` and ``compare-14`` and ``compare-band-1`` to ``compare-band-7``
   * - I2
     - A listed miss that is matched by name lets a crash pass, a listed test that passes or never runs is silent, and a test file that stops early runs none of its tests.
     - high
     - A listed test must fail with its listed result text. A failure in another way, a listed test that passes and a file without totals each fail the run.
     - ``runner-5`` to ``runner-13``
   * - I3
     - A residual measured against the end values cannot tell ``x - 1 + 0.002 sgn(x - 1)`` (no root) from ``x - 1 + 0.002 tanh((x - 1)/1e-7)`` (a root at 1) at the recipe's tolerance of 1e-5 on 0.05 to 2.5 V, because both leave 0.002 at the answer.
     - medium
     - For the check only, the last bracket is halved on to neighbouring doubles, where the continuous case falls to rounding and the step keeps its jump. A jump above a millionth of the larger end value is refused.
     - ``solver-26`` to ``solver-32c``
   * - I4
     - The VSB grid stops at 1.5 V, so the reset NMOS with its source at VRESET (VSB 2.0 V) and the reset PMOS with its well at VDD cannot be looked up, and a switch with a small overdrive is half pinched off at VDS 0.05 V. The reviewer also named the comparator pair at VBS 1.7 V, but the pair's wells are tied to the tail in ``xschem/lfc_comparator.sch``, so it sits at VSB 0.
     - medium
     - The switch is sized by hand from ``make study-switch``, not from the tables, so no lookup fails today. Wider VSB and lower VDS points wait for a recipe of the switch.
     - open: ``plan:table-grid-switch``
   * - I5
     - The headroom bound VD at most VG + abs(vth) is the square-law edge of saturation. In weak inversion VSG falls below abs(vth), and the bound alone would let the drain rise past the source.
     - medium
     - No change. The recipe subtracts a margin of 0.15 V, more than 4 UT (0.14 V at 125 C). At 2.5 uA and ``ss_3v0_125c`` the pair's VSG is 0.67 V against abs(vth) 0.61 V and its VSD 0.23 V.
     - the recipe's note in ``make size``, and ``offset_bias_high`` at ``ss_3v0_125c`` in sign-off
   * - I6
     - A kit checksum over the corner library and the model library misses the parameter library that the model library includes (``sg13g2_moshv_parm.lib``), so a kit update made only there keeps the old tables.
     - medium
     - The checksum covers every hv MOS file that the decks read and ``.spiceinit``, and the make rule follows a stamp that changes with the label.
     - ``tables-3.4`` and ``tables-7.5``
   * - I7
     - The one-sided rows cannot carry a ratio band (an INL bound of 1.06 % FS against 0.3 % measured is a ratio of 0.28), and a bound on a magnitude passes a gain change predicted +0.4 % and measured -0.4 %.
     - medium
     - These rows carry a bound and a sign, and ``compare`` checks both once their benches exist.
     - open: ``plan:compare-one-sided``
   * - I8
     - The header can only vouch for the file: a builder that writes VGS 3.6 twice writes a matching count and checksum, ss 125 C rows can sit under a tt 27 C header, and a table built before VDS 0.1 V was added loads when ``size`` runs outside make.
     - low
     - Every sweep is checked point by point against the VGS grid, corner and temperature against the file name, and the builder's own checksum against the builder in use.
     - ``lookup-66``, ``lookup-74``, ``lookup-77``, ``lookup-68`` and ``tables-7.4``
   * - I9
     - The sizes reader takes ``ng 0`` and an NMOS length of 0.3 um, below the kit's 0.45 um.
     - low
     - ``ng`` must be a positive integer in every reader, the recipe's ``device`` included. Kit limits on W and L are left to DRC and the tables' length range.
     - ``sizes-refuse-zero_fingers`` and ``recipe-device-fingers``; open: ``plan:sizes-kit-limits``

Review of the changed plan, third turn
--------------------------------------

The converter over its four extracted cells cost 614 ms per clock period and could not be simulated at ``ff_3v6_m40c``, so the short forms, the budget and the robustness rule of the plan changed again. One reviewer, given only the requirements, the changed plan and the locked limits, worked cases through the changes by hand and with a Python model of the decision staircase. The reviewer found sound that a constant leakage of 100 pA cancels in the two windows, that junction leakage going as the square root of the node voltage leaves 0.4 pA of error, and that 30 fF of input-pair capacitance change inside window B moves the three low INL points by 0.014, 0.026 and 0.046 % FS.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Timed on ``RST`` alone, a divider that toggles on both edges of ``TRIP`` (200 Hz/nA at ``OUT``) still reads 100 Hz/nA, and ``OUT`` stuck low passes gain and INL.
     - high
     - A conversion is the interval between successive ``OUT`` edges, and a bench prints zero unless ``OUT`` toggles exactly once per ``RST`` pulse.
     - ``resets-count-3`` to ``resets-count-5`` hold the reset bench's ``OUT`` count per conversion against its ``RST`` count; open: the gain and INL benches (``plan:bench:gain``, ``plan:bench:inl``)
   * - Q2
     - The conversions that start in ``PHI1`` and ``PHI2`` are equal or one 0.5 us step apart, so a single conversion after a lead-in can be the one that never repeats. With gaps of 20 and 50 ns the INL moves by more than 0.05 % FS for 12 % of node capacitances, by up to 0.70 % FS.
     - high
     - Conversions are measured until one spans an even number of half periods, or two successive ones span odd numbers, and that one or the mean of the two is reported.
     - open: the gain and INL benches, their stand-in tests and the comparison with the eight-period form (``plan:bench:gain``, ``plan:bench:inl``)
   * - Q3
     - ``reset_stuck_closed`` runs 3 x 353 periods (7.1 CPU-min, not 5), and with Q2 the total was 105 CPU-min, 52 min on 2 cores with perfect packing.
     - high
     - The converter must cost at most 350 ms a period (goal 250 ms) and the comparator's offset search at most 300 ms (goal 200 ms), about 90 CPU-min in all.
     - ``make study-cost``; open: ``plan:budget`` until the figures are met, and the CI times on 2 and 8 cores in ``doc/reports/simulation-cost.md``
   * - Q4
     - Three conversions at 85 Hz/nA are 3,529 periods at 5 nA, so a converter that stops tripping runs the INL command to about 8,800 periods (59 CPU-min), past its ``minutes``, and times out instead of printing zero.
     - medium
     - Window B is bounded at 60 periods, and the INL command's ``minutes`` come from the sum of its runs' bounds.
     - open: the INL bench and its test with a converter that never trips (``plan:bench:inl``)
   * - Q5
     - Eight output periods at 1 nA are 85,000 clock periods, about 9 CPU-hours a corner, so the stretch row has no feasible form.
     - medium
     - The 1 nA row is measured in two windows and checked once against one whole conversion at tt.
     - open: the low-current bench and its characterisation report (``plan:bench:lowcurrent``)
