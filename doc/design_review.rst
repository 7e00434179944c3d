Design review
=============

The read path is the conveyor column selector (leesa_colsel) driving the
split-load current sense amplifier (leesa_csa). Both are built, sized by hand
in the first form of the plan, with the amplifier's diode-connected NMOS input.
The plan was reviewed in three rounds on paper and by probes of the kit's
models (LEESA: design review of the plan), and six more cases were found when
the plan and the specification were read side by side. Most fixes live in
cells, benches, faults and studies that are not built yet.

The table below has one row for each of the 23 findings of the three rounds,
in their order, and one for each of the six later cases. A second table at
the end holds the repairs found on the built cells and the tool. The severity says
what would break without the fix: a row of the specification at some corner,
the sign-off, CI, or only a study. A state is "covered" only where a named
test or run covers the finding in full today. Every other finding is "open",
with the keys of its rows in the pending list that ``make pending`` prints.
A finding whose fix has no row there says so.

Runs
----

Every measured figure in the table below comes from one of these runs at
commit 84a63c8 on 2026-12-23. The first four ran inside one ``bash .ci/run``
on a fresh clone with an empty HOME, on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``make headroom``
     - PASS: both margins at least 100 mV at all seven corners.
   * - ``make decision``
     - PASS: C and D separate the right way for both signs at tt.
   * - ``make pytest``
     - 256 passed.
   * - ``make signoff``
     - SIGNOFF OPEN. lock, drc, lvs, pex and rebuilt pass for both cells.
       spec is open, because no bench of a row exists yet, and every open
       item has its row in the pending list.
   * - ``PYTHONPATH=. build/venv/bin/python -m pytest -s tests/test_review_cases.py``
     - 1 passed.

Findings and cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 10 20 13 22 23 12

   * - Name
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - State
   * - headroom
     - Any read at ss_cold, where a PMOS input under the conveyor's PMOS put
       two PMOS drops and an NMOS drop in series and left C and D no level.
     - Every read row at ss_cold.
     - The amplifier's low-voltage form (LEESA: architecture, section 3).
       Headroom is the sizer's first constraint, with 100 mV to spare at every
       corner, checked device by device at the read current. The diode input
       of this fix was later found to fail the offset and delay rows (see
       data-line-impedance). The headroom rule stands.
     - ``make headroom``, part of ``make test``: each device's drop from its
       own ngspice run at all seven corners, judged by
       ``headroom.CORNER.margin_mv`` and ``headroom.CORNER.level_margin_mv``,
       and cross-checked at tt against the stack's own DC solution
       (``headroom.xcheck.tt.*``). ``tests/test_headroom.py::test_ten_mv_short_fails``
       and ``::test_level_short_fails`` show that sizings about 10 mV short
       fail, and both passed in ``make pytest``. ``make headroom`` (84a63c8, 2026-12-23) printed
       ``headroom.worst_margin_mv = 161.6`` and
       ``headroom.worst_level_margin_mv = 480.3``, both at ss_cold. The sizer's
       headroom constraint, to be tested at ss_cold, is not built.
     - Open: ``todo:prediction:sizer``. The hand sizes pass.
   * - eq-four-cells
     - The eq bench at ff_cold with word line 0 on, where four cells drew
       current through always-on loads, far over 30 uA.
     - eq_current at ff_cold.
     - eq_current is the read path's bias current with the word lines off
       (LEESA: architecture, section 2), and the selected cell's current is
       printed beside it. The loads of unselected pairs are off. The sizer
       holds I_cell >= 1.5 x offset_3sigma at every corner.
     - The eq bench, with the selected cell's current printed beside the
       row's figure, and the sizer's read condition at ss_hot and ff_cold.
       Neither exists.
       With the hand sizes, ``make headroom`` (84a63c8, 2026-12-23) printed
       ``headroom.xcheck.tt.colsel_supply_ua = 46.2``, leesa_colsel alone
       with CLOCK high and no cell current.
     - Open: ``todo:bench:eq``, ``leesa:spec:eq_current``,
       ``todo:prediction:sizer``.
   * - eq-stuck-after-write
     - The first read after the pattern's writes, when a write had set EQ
       high with no SCDS fall to reset it and the conveyor locked.
     - residual_ab and pattern_errors at every corner.
     - WE high holds EQ low, and ATD sets EQ only while WE is low (the timing
       cell, LEESA: architecture, section 3). The residual row covers the
       first read after a write of the opposite value.
     - The residual bench's write-then-read case and the pattern bench. The
       timing cell and both benches are not built.
     - Open: ``todo:cell:leesa_scdc``, ``todo:bench:residual``,
       ``todo:bench:pattern``.
   * - faults-unbuilt
     - shrink_large_loads under a sign-off that simulated views built before
       the patch, so the row passed and the fault counted as missed.
     - The sign-off: a missed fault, or a patch that breaks LVS and crashes.
     - The generators write into build/ (``make views``), ``make
       commit-views`` copies the netlists into cells/, and [[rebuilt]] holds
       each committed netlist equal to the one just built. Every fault gets
       ``build = "make views"`` and patches the one source of both views.
     - Every [[fault]] and [[rebuilt]] in each sign-off of CI. In ``make
       signoff`` [[rebuilt]] ran and passed for both cells, and no [[fault]]
       is listed yet.
     - Open: ``todo:fault:shrink_large_loads``,
       ``todo:fault:delete_equalizer-residual``,
       ``todo:fault:delete_equalizer-pattern``,
       ``todo:fault:swap_sa_inputs``.
   * - shrink-fault-bite
     - shrink_large_loads against a delay model in which larger loads only
       slow regeneration, so the sizer shrinks them and the patch changes
       little.
     - The sign-off: shrink_large_loads would not fail sense_delay.
     - A large-signal term in the delay model, for the loads and the cross
       pair carrying the losing output past the readers' trip. The objective
       minimises the equalization current, so the large loads carry the
       speed. No device is weakened so that the fault bites, and a miss is
       listed.
     - The equation test of the delay with and without the large loads
       against schematic runs, and the shrink_large_loads fault on
       sense_delay. Neither exists.
     - Open: ``todo:prediction:equations``,
       ``todo:fault:shrink_large_loads``.
   * - probe-under-fault
     - The residual bench under delete_equalizer, probing A and B that were
       labelled only inside leesa_colsel, so the run was void.
     - The sign-off: a void run under a fault is a crash, not a catch.
     - Every probed net is labelled in the top cell of leesa_column and
       leesa_macro and is a port of the generated schematic.
     - The delete_equalizer fault on residual, not built. For the built cells,
       ``tests/test_layout.py::test_every_port_labelled_on_metal`` and LVS. In
       ``make pytest`` the test passed for both cells, so A and B are
       labelled, and in ``make signoff`` lvs passed for both cells.
     - Open: ``todo:cell:leesa_column``, ``todo:cell:leesa_macro``,
       ``todo:fault:delete_equalizer-residual``.
   * - next-release-rows
     - A release, blocked because the pending list held the next release's
       items and could never empty.
     - The sign-off of the release.
     - Both items are planned and built in this release (LEESA: architecture,
       section 8) and stay on the pending list until then. Dropping them from
       the list was not taken, because the list must hold everything asked
       for that is not built.
     - None. ``make pending`` prints both rows.
     - Open: ``todo:next:replica-bitline``, ``todo:next:8t-read-port``.
   * - ci-over-budget
     - CI on a 2-core machine, where the plan's benches needed more than the
       CI budget (LEESA: architecture, section 7).
     - CI, through its time budget.
     - Each bench holds the smallest circuit its row needs. The offset is
       found by bisection over +-8 uA in 8 steps, no small time step is
       forced, decks save only the nodes they measure, and the decision-error
       run is 300 reads. The budget is given per row in CPU-min and measured
       as each bench lands. No sample count or corner is dropped to fit.
     - Each bench's CPU time when it lands, and CI's own time, which .ci/run
       prints. No bench of a row exists. The run of .ci/run printed ``ci: make
       test took 88 s on 8 cores``, and ``make headroom`` in it printed
       ``headroom.cpu_s = 7.48`` for ``headroom.runs = 47``.
     - Open: ``todo:study:budget``. The benches that carry most of it are
       ``todo:bench:offset``, ``todo:bench:pattern`` and ``todo:bench:der``.
   * - sample-counts
     - A design just under 5 uA, which fails one of six corners by chance on
       50 samples, and a prediction check that fails at zero model error.
     - offset_3sigma_corners at any of its six corners, the prediction check,
       and the decision_error_rate stretch row.
     - The sizer targets 3.75 uA at every corner. The offset prediction is
       judged at tt on 200 samples. The other corners print their band, and a
       miss inside it is listed as not resolved. The decision-error row counts
       300 reads at 1.3 x noise_rms and stays a stretch row.
     - The tests of ``leesa compare`` with the sampling band, and the der
       bench. Neither exists.
     - Open: ``todo:prediction:compare``, ``todo:bench:der``,
       ``todo:stretch:decision_error_rate``, ``todo:prediction:sizer``.
   * - issue-size
     - The first unit of work of the plan, which held about three units'
       worth, as did three others.
     - None of the rows, the sign-off or CI. It concerns the plan's units of
       work only.
     - The order of work (LEESA: architecture, section 8) has units of one
       cell or one bench each. A unit closes with ``signoff run --only`` on
       its own checks and a green CI.
     - None can cover it.
     - Closed by the plan's order of work, which no test can cover.
   * - area-write-parts
     - area_per_column on a leesa_column that held the write drivers and the
       precharge sized for 4 pF in a 10 ns cycle.
     - area_per_column, a stretch row that gates nothing.
     - The write driver and the precharge live in leesa_wdrv under
       leesa_macro, so leesa_column is the read path that the row names.
     - The area row on the layout of leesa_column, not built. ``signoff run
       signoff/leesa.toml --only drc,lvs,pex`` at commit f7254d9 printed
       ``leesa_colsel.area_um2=199.13`` and ``leesa_csa.area_um2=165.98``
       (both drawn with matched pairs), so four conveyors and one amplifier
       alone exceed the 400 um2 target.
     - Open: ``todo:stretch:area_per_column``, ``todo:cell:leesa_wdrv``.
   * - data-line-impedance
     - Any read at every corner, where the diode input's kilohms on 4 pF let
       almost none of the difference reach the diodes by the CLOCK fall.
     - offset_3sigma, offset_3sigma_corners and sense_delay at every corner.
     - M3 and M4 stay saturated, so the conveyor's outputs are current
       outputs. The amplifier's input becomes a folded cross-coupled NMOS
       stage with a differential input resistance near zero (LEESA:
       architecture, section 3), with a regulated input as second candidate
       and the diode as baseline, chosen by a schematic-level study before any
       layout.
     - The input study's benches at every corner (share at C and D at the
       CLOCK fall, input resistance in both CLOCK states, 30-sample static
       offset, headroom margins), later the offset and csweep rows. The study
       is not built. The run of offset-bench-timing below measures the
       diode's slow response. ``make decision`` (84a63c8, 2026-12-23), a
       sanity run without mismatch, printed ``decision.tt.plus.cd_v = 1.007``
       and ``decision.tt.minus.cd_v = -1.007`` for +-10 uA, with
       ``decision.tt.plus.delay_ns = 0.303``. It shows the sign, not the
       offset.
     - Open: ``leesa:spec:offset_3sigma``,
       ``leesa:spec:offset_3sigma_corners``, ``leesa:spec:sense_delay``,
       ``todo:study:front-end``.
   * - triode-loads
     - The equalization state at ff_hot, where triode PMOS loads let the
       stack's current follow the corner past 30 uA per column.
     - eq_current at tt and ff_hot.
     - The bitline loads and the amplifier's sinks are current sources from
       leesa_bias, with a start-up. 2 x I_B plus the bias cell, the detector
       and the timing cell stay within 30 uA at ff_hot.
     - The eq bench at every corner and crossing, and the bias cell's start-up
       from slow and fast supply ramps. Neither exists. ``make headroom``
       (84a63c8, 2026-12-23) printed
       ``headroom.xcheck.tt.colsel_supply_ua = 46.2`` for the triode loads of
       the hand sizes.
     - Open: ``leesa:spec:eq_current``, ``todo:bench:eq``,
       ``todo:cell:leesa_bias``.
   * - load-rule
     - The equalization state at ff_cold, with each load as strong as the
       cell, so the two loads alone pass 30 uA.
     - eq_current at ff_cold.
     - The signal is min(I_cell, I_load), and both must exceed 1.5 x
       offset_3sigma at every corner. Where the cell draws more than the
       load, its bitline droops by (I_cell - I_load) x t_WL / C_BL, and the
       precharge restores it.
     - The read bench at ff_cold and the residual bench. Neither exists.
     - Open: ``todo:bench:read``, ``todo:bench:residual``,
       ``todo:prediction:sizer``.
   * - conveyor-bitline-side
     - tt with 4 pF on the bitlines alone, where the first build's conveyor
       passed as little of the difference in 1 ns as the diode input did.
     - sense_delay, delay_spread and the offset rows at every corner.
     - M3 and M4 saturated with gm(M3) close to gm(M1). The study measures the
       differential resistance at the bitlines as well as at the data lines.
     - The input study's resistance bench at every corner, and the csweep
       row. Neither exists.
     - Open: ``leesa:spec:delay_spread``, ``todo:bench:csweep``,
       ``todo:study:front-end``.
   * - regulated-input-power
     - A regulated input on 4 pF passing 80 % of the signal within tclk, whose
       loop needs several times the column's current per line (an estimate).
     - eq_current at every corner, had it been chosen. As a check it touches
       only the input study.
     - The regulated input is kept only as a check. Both stages rely on
       cancellation in a cross-coupled pair.
     - The study's report gives the estimate and, if time allows, one
       simulation of a regulated input's phase margin and current. Not built.
     - Open: ``todo:study:front-end``.
   * - dl-level
     - The folded input at ff_hot with CLOCK low, where the unheld data-line
       level leaves M3 and M4 out of saturation.
     - sense_delay and the offset rows at ff_hot.
     - A reference holds the data-line level in both CLOCK states, inside the
       saturation window of M3 and M4 (a replica bias, or common-mode feedback
       on the loads of C and D).
     - The study's DC runs in both CLOCK states at every corner and crossing,
       printing the window's margins. Not built.
     - Open: ``todo:study:front-end``.
   * - sensing-resistance
     - The folded input sensing at tt, ss_cold and ff_hot, where the large
       loads leave too little transimpedance for 5 uA to regenerate.
     - sense_delay and pattern_errors at tt, ss_cold and ff_hot, and the
       sign-off of shrink_large_loads.
     - The input devices carry I_B - I_line, so the split of the loads
       becomes a split of the sinks too: small in equalization, large while
       sensing. The sensing state must regenerate at every corner (load
       resistance above 1/gm of the input device, or a cross pair on C and
       D). If the shrink fault stops biting, the miss is listed and no device
       is weakened.
     - The study's resistance and decision benches, later the sense_delay row
       and the shrink_large_loads fault. None exists.
     - Open: ``leesa:spec:sense_delay``,
       ``todo:fault:shrink_large_loads``, ``todo:study:front-end``.
   * - cd-equalizer
     - A read after a read of the opposite value, where the NMOS equalizer
       hardly conducts at the folded form's level of C and D.
     - sense_delay and pattern_errors at tt and ss_cold.
     - A PMOS or transmission-gate equalizer across C and D.
     - The study prints C - D at the CLOCK fall after an opposite read, later
       the sense_delay and pattern rows. None exists. In the built diode form
       C and D sit low, from ``headroom.ff_cold.ceq_mv = 16.4`` to
       ``headroom.ss_cold.ceq_mv = 49.4`` in ``make headroom`` (84a63c8,
       2026-12-23), where the NMOS equalizer conducts.
     - Open: ``leesa:spec:sense_delay``, ``leesa:spec:pattern_errors``,
       ``todo:study:front-end``.
   * - dl-step
     - The CLOCK edges of a read at 4 pF, where the unheld data lines step
       and only I_B - I_DL pulls them back, over far more than tclk.
     - residual_ab and delay_spread at every corner.
     - The same reference as dl-level, through both CLOCK states.
     - The residual bench and the csweep row. Neither exists.
     - Open: ``leesa:spec:residual_ab``, ``todo:bench:residual``,
       ``leesa:spec:delay_spread``.
   * - bench-precharge
     - Repeated reads at ff_cold with 1 pF on benches without a precharge, so
       nothing restored the charge a strong cell takes beyond its load.
     - sense_delay, delay_spread and residual_ab at ff_cold, measured on
       drifting bitlines.
     - Every bench that drives a word line holds a leesa_wdrv per pair for the
       precharge.
     - The read and residual benches, run over consecutive accesses. Neither
       exists.
     - Open: ``todo:bench:read``, ``todo:bench:residual``,
       ``todo:cell:leesa_wdrv``.
   * - conveyor-resonance
     - Any read at 4 pF at every corner, where L = C_A / (gm1 gm3) rings with
       C_BL and little of a 5 uA step has passed 1 ns after it.
     - offset_3sigma, offset_3sigma_corners and sense_delay at every corner.
     - The plan states the conveyor's w_n = gm / sqrt(C_A C_BL) and its
       damping (d / 2) sqrt(C_BL / C_A) (LEESA: architecture, section 3). The
       study minimises C_A, runs M1 and M3 in weak inversion, damps with
       gm(M3) above gm(M1), and prints the share at t_dev of 1, 2 and 3 ns. A
       t_dev longer than 1 ns is a change of the plan and a timing
       requirement of the datasheet. If no sizing within 30 uA per column
       passes enough of the signal at 1 ns, the offset and delay rows stay
       unmet with the best figure after three recorded attempts.
     - The front-end study's share and resistance benches, later the offset
       and csweep rows. None exists.
     - Open: ``leesa:spec:offset_3sigma``,
       ``leesa:spec:offset_3sigma_corners``, ``leesa:spec:delay_spread``,
       ``todo:study:front-end``.
   * - conveyor-window
     - Equal M1 and M3, which cannot meet the load's headroom at ss_cold and
       M3's saturation at ff_hot together.
     - Every read row at ss_cold or at ff_hot.
     - M3 sized apart from M1, or its n-well biased to lower its threshold,
       with the data-line reference set per corner inside the window. The
       study prints both margins at every corner and crossing.
     - The study's DC runs at every corner and crossing, not built. ``make
       headroom`` checks the load's headroom at the seven corners but not the
       crossings, and prints the drop of M3 without judging its saturation.
       At 84a63c8 on 2026-12-23 it ranged from
       ``headroom.ff_cold.m3_vsd_mv = 4.9`` to
       ``headroom.ss_cold.m3_vsd_mv = 31.0``.
     - Open: ``todo:prediction:sizer``, ``todo:study:front-end``.
   * - offset-bench-timing
     - An offset bench whose constant current settles the data lines before
       CLOCK falls, while a real cell's current starts only 1 ns before.
     - offset_3sigma and offset_3sigma_corners at every corner, judged on a
       signal that a read never has.
     - The offset bench's current steps from zero at the word-line rise, 1 ns
       before CLOCK falls, after an access of the opposite value. The 5 uA
       limit and the read condition I_cell >= 1.5 x offset_3sigma are judged
       on that figure.
     - ``tests/test_review_cases.py::test_case1_share_of_step_at_one_ns``
       runs benches/review/case1_diode_step.sp at tt: leesa_csa's hand-sized
       input diode (8/1 um in two fingers) biased at 15 uA, 4 pF on its data
       line, a 7.2 uA step. ``PYTHONPATH=. build/venv/bin/python -m pytest -s
       tests/test_review_cases.py`` (84a63c8, 2026-12-23) printed
       ``case1_share_1ns`` as 0.0657569 and ``case1_share_10ns`` as 0.465114,
       the first below the test's hand bound from tau = C / gm. The offset
       bench is not built.
     - Open: ``todo:bench:offset``.
   * - dl-equalizer
     - A read after a read of the opposite value, with nothing to equalize DL
       and DLB but the slow discharge through the input diodes.
     - sense_delay and pattern_errors at every corner, for a read after a read
       of the opposite value.
     - An NMOS equalizer across DL and DLB in leesa_column, on while EQ is low
       and off from the ATD rise. The residual bench prints DL - DLB at the
       ATD rise.
     - The residual bench, not built. The run of offset-bench-timing shows
       the slow discharge. It printed ``case1_share_10ns`` as 0.465114, less
       than half of the step after one 10 ns cycle (``PYTHONPATH=.
       build/venv/bin/python -m pytest -s tests/test_review_cases.py``,
       84a63c8, 2026-12-23).
     - Open: ``todo:cell:leesa_column``, ``todo:bench:residual``.
   * - precharge-from-atd
     - A read after a long idle at 125 C, with PRE made from ATD and WE alone
       and the idle bitlines floating.
     - sense_delay and pattern_errors at ss_hot and ff_hot, for the first read
       after an idle.
     - leesa_wdrv makes PRE from the word lines and column selects as well,
       because from ATD and WE alone it acts only between the ATD rise and the
       word-line rise, too briefly to restore 4 pF. PRE is on, with BL and BLB
       equalized, from the word-line fall until just before the next
       word-line rise, idle included.
     - A bench that reads after a long idle at 125 C. Not built.
     - Open: ``todo:cell:leesa_wdrv``, ``todo:bench:idle-read``.
   * - write-then-read
     - A read in the cycle after a write to the same column, which the
       pattern test never makes and the residual bench makes with a bench
       switch for the write.
     - pattern_errors in use, at any corner, in a case that no row of the
       specification exercises.
     - An own check on the extracted leesa_macro at every corner writes a
       cell, then in the next 10 ns cycle reads an opposite cell in the same
       column, for both values and all columns.
     - That check. Not built.
     - Open: ``todo:bench:write-then-read``.
   * - cell-per-pair
     - A residual bench with one bitcell per pair, which cannot read 0 then 1
       through one conveyor.
     - residual_ab and sense_delay at every corner: the read after a read of
       the opposite value cannot be measured.
     - The read and residual benches hold two bitcells of opposite data on
       separate word lines on each pair, read in consecutive cycles through
       the same conveyor, in both orders.
     - The read and residual benches. Neither exists.
     - Open: ``todo:bench:read``, ``todo:bench:residual``.
   * - array-shape
     - A second array shape, which needs code changes everywhere because the
       plan fixes four conveyors, eight rows and a 32-cell pattern.
     - Only a study. No row of this design breaks.
     - A design file with the rows and the pairs per column lands with
       leesa_column, the first cell that depends on the shape, and the sizer,
       generators, views and decks read it. leesa_colsel is one bitline pair
       and depends on no shape. A second shape is built and simulated once the
       sizer exists.
     - The second-shape study. Not built.
     - Open: ``todo:study:second-shape``.

Repairs of the built cells and the tool
---------------------------------------

These were found on the first two cells and on the tool, by reading the cells
as a circuit designer and by trying each command as a new user would, with a
fresh copy for each case. Each is covered by the test named, which failed
before its repair and passed in ``make pytest`` at 84a63c8.

.. list-table::
   :header-rows: 1
   :widths: 12 26 14 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test
   * - colsel-substrate
     - The extracted leesa_colsel, whose substrate was an untied node.
     - Every row after extraction.
     - A VSS port in the schematic and a full-width ptap rail labelled VSS.
     - ``tests/test_layout.py`` (the VSS label over a ptap), lvs and pex in
       ``make signoff``.
   * - colsel-matching
     - The conveyor's offset, with M1/M2 and M3/M4 drawn as mirrored single
       devices.
     - offset_3sigma after extraction.
     - Both pairs drawn finger by finger in one orientation with dummies at
       the ends: D M1 M2 M2 M1 D, and A B B A wells for M3 and M4. "Layout of
       the read path", section leesa_colsel, gives the reasons and the cost.
     - ``tests/test_layout.py`` (the drawn pairs pass colsel.mismatch, five
       broken rows fail it).
   * - m-on-subckt
     - An m= on an instance of our own subcircuit, which ngspice can drop
       without a word.
     - Any row whose bench holds such an instance.
     - Repeated instances. The test reads every netlist and deck the
       project writes.
     - ``tests/test_no_m.py``.
   * - gmid-interrupt
     - Ctrl-C while ``leesa gmid`` writes its tables, which left a cut table
       beside tables of an older run.
     - Every figure the sizer takes from the tables.
     - Each file is written beside its place and renamed onto it, and
       build/gmid/set.json, written last, names the run and the digest of
       each table. The lookup refuses a table that is not of that set.
     - ``tests/test_gmid.py`` (the interrupted write, a table of another
       run, one left from an older run, a missing or garbled set).
   * - gmid-damaged
     - A truncated, overwritten or empty table, which crashed the lookup
       with a traceback.
     - The tool only.
     - Every such read raises GmidError.
     - ``tests/test_gmid.py::test_cut_or_overwritten_table_fails`` on the
       four files of tests/cases/gmid_bad.
   * - pelgrom-interrupt
     - Ctrl-C during the cross-check of ``leesa gmid --mismatch-only``,
       which replaced a complete pelgrom.json with one without its
       cross-check.
     - Every offset figure the sizer takes from the coefficients.
     - pelgrom.json is written once, after the cross-check. Its command is
       recorded once, and the pooled figures, the ones to size with, are
       printed with their bands.
     - ``tests/test_pelgrom.py`` (the interrupted run, the command, the
       printed figures).
   * - sizes-names
     - An unknown device group, a misspelled cell table or an unknown [bias]
       key, accepted without a word.
     - Any row, through a size the designer believes is drawn.
     - All three are rejected and the views are not written.
     - ``tests/test_sizes.py::test_unknown_names_fail`` and
       ``::test_views_unknown_names_write_nothing``.
   * - kit-missing
     - PDK_ROOT at an empty folder, where ``leesa views`` and ``make`` ended
       in a traceback.
     - The tool only.
     - The kit is checked before any layout is drawn.
     - ``tests/test_cli.py::test_empty_kit_folder_gives_kit_error`` and
       ``::test_make_views_empty_kit_folder``.
   * - leesa-script
     - ``leesa --help``, which was "command not found".
     - The tool only.
     - ``make install`` installs the package into build/venv, with its
       script, and the README says how to run it.
     - ``tests/test_cli.py::test_leesa_script_is_installed``.
   * - headroom-count
     - ``leesa headroom`` in a work folder of an older, larger run, which
       counted that run's folders (47 runs where 11 ran).
     - The CPU budget as reported.
     - The runs are counted as they are made.
     - ``tests/test_headroom.py::test_counts_only_its_own_runs``.
