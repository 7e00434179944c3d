Design review
=============

The read path is the conveyor column selector (leesa_colsel) driving the
current sense amplifier (leesa_csa). Both are built, sized by hand and laid
out. leesa_csa is in the folded split-load form that the front-end study
chose (Front end of the read path). The plan was reviewed in three rounds on
paper and by probes of the kit's models (LEESA: design review of the plan),
and six more cases were found when the plan and the specification were read
side by side. Most fixes live in cells, benches, faults and studies that are
not built yet.

The first table below has one row for each of the 23 findings of the three
rounds, in their order, and one for each of the six later cases. A second
table holds the repairs found on the built cells and the tool, and a third
the findings of the two reviews of the front end and of the study's own runs,
and a fourth those of the bias cell's review and benches.
The severity says what would break without the fix: a row of the
specification at some corner, the sign-off, CI, or only a study. A state is
"covered" only where a named test or run covers the finding in full today.
Every other finding is "open", with the keys of its rows in the pending list
that ``make pending`` prints. A finding whose fix has no row there says so.

Runs
----

The first four runs below ran inside one ``bash .ci/run`` on a fresh clone
of commit 1240ddc with an empty HOME, on eight cores, on 2026-12-23; it
printed ``ci: make test took 89 s on 8 cores``. The study's runs ran outside
CI at the commits named.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``make headroom``
     - PASS: every margin met or a known miss at all seven corners, in 23
       ngspice runs. The known misses are the ``todo:headroom`` rows.
   * - ``make decision``
     - PASS: the three reads went the right way at tt.
   * - ``make pytest``
     - 309 passed.
   * - ``make signoff``
     - SIGNOFF OPEN. lock, drc, lvs, pex and rebuilt pass for both cells.
       spec is open, because no bench of a row exists yet, and every open
       item has its row in the pending list.
   * - ``make frontend`` at 9f3d94e
     - The front-end study: three forms at every corner, 366 ngspice runs,
       281 CPU-s.
   * - ``make crossings`` at 9f3d94e
     - The headroom check and the folded form's benches at the four
       crossings; every headroom miss is on the pending list.
   * - ``make bias`` at 112c0f6
     - leesa_bias with four leesa_colsel and leesa_csa: the equalization
       current and each cell's share at every corner, start-up from 50 ps and
       10 us ramps, the hold of the equalization state, 30 Monte Carlo
       samples at tt; 58 ngspice runs, 690 CPU-s (Bias of the read path).
   * - ``leesa bias --table design/crossings.toml --hold`` at 112c0f6
     - The same benches at the four crossings; every start-up run started.
   * - ``make frontend`` and ``make crossings`` at 943655d
     - The front-end study with the folded form biased by leesa_bias and its
       reference switches on VREF (Front end of the read path).

Figures that name commit 84a63c8 come from the runs of the first build,
before the front end was rebuilt.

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
     - The amplifier's input is an NMOS device whose source is the data line
       (the folded form), so the data-line level does not add to the stack.
       Headroom is the sizer's first constraint, with its spare at every
       corner, checked device by device in one DC solution of the front end.
     - ``make headroom``, part of ``make test``: the margins of the load
       stack, M1, M3's window, the sink, the input device, the load of C and
       the level of C and D from the front end's operating point at all seven
       corners, each device cross-checked alone at tt, and ``make crossings``
       at the four crossings. ``tests/test_headroom.py`` holds the limits just
       past each margin and fails a miss that the pending list does not name.
       ``make headroom`` at 9f3d94e (2026-12-23) met every margin at ff_cold
       only. The load margin is short from 22 mV (tt) to 207 mV (ss_cold), and
       M3's window by 149 mV at ff_hot (Front end of the read path, what
       binds).
     - Open: ``todo:headroom:tt`` and the other nine ``todo:headroom`` rows,
       ``todo:prediction:sizer``.
   * - eq-four-cells
     - The eq bench at ff_cold with word line 0 on, where four cells drew
       current through always-on loads, far over 30 uA.
     - eq_current at ff_cold.
     - eq_current is defined as the read path's bias current with the word
       lines off, and the selected cell's current is printed beside it. The loads of unselected pairs are off. The sizer
       holds I_cell >= 1.5 x offset_3sigma at every corner.
     - The eq bench, with the selected cell's current printed beside the
       row's figure, and the sizer's read condition at ss_hot and ff_cold.
       Neither exists.
       ``make frontend`` (9f3d94e, 2026-12-23) printed 21.5 to 23.6 uA
       from VDD for one leesa_colsel and leesa_csa in the equalization
       state, with current-source loads.
     - Open: ``todo:bench:eq``, ``leesa:spec:eq_current``,
       ``todo:prediction:sizer``.
   * - eq-stuck-after-write
     - The first read after the pattern's writes, when a write had set EQ
       high with no SCDS fall to reset it and the conveyor locked.
     - residual_ab and pattern_errors at every corner.
     - WE high holds EQ low, and ATD sets EQ only while WE is low, in the
       timing cell. The residual row covers the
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
     - Both items are planned for this release and stay on the pending list
       until they are built. Dropping them from
       the list was not taken, because the list must hold everything asked
       for that is not built.
     - None. ``make pending`` prints both rows.
     - Open: ``todo:next:replica-bitline``, ``todo:next:8t-read-port``.
   * - ci-over-budget
     - CI on a 2-core machine, where the plan's benches needed more than the
       CI budget.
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
     - The plan's order of work has units of one cell or one bench each. A unit closes with ``signoff run --only`` on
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
     - M3 and M4 stay saturated, and the amplifier's input is the folded
       cross-coupled NMOS pair, chosen by the front-end study over the
       baseline and a comparator form. With C and D equalized the pair
       cancels nothing, so its input resistance is still 10 to 22 kOhm. No
       form within the plan meets the rows (Front end of the read path).
     - ``make frontend`` (9f3d94e, 2026-12-23): the share at the data lines and at C and D, the resistances in
       both CLOCK states, the reads and 30 + 10 Monte Carlo samples for each
       form. The chosen form's samples at tt: 23 of 30 beyond +-64 uA. Three
       attempts are recorded, best mean + 3 sigma 65.3 uA with a longer time
       before the CLOCK fall.
     - Open: ``leesa:spec:offset_3sigma``,
       ``leesa:spec:offset_3sigma_corners``, ``leesa:spec:sense_delay``,
       each with its best figure.
   * - triode-loads
     - The equalization state at ff_hot, where triode PMOS loads let the
       stack's current follow the corner past 30 uA per column.
     - eq_current at tt and ff_hot.
     - The bitline loads are current sources behind select switches, biased
       from VBL, and the amplifier's sinks are biased from VBN. leesa_bias,
       with a start-up, supplies both. 2 x I_B plus the bias cell, the
       detector and the timing cell stay within 30 uA at ff_hot.
     - ``make frontend`` (9f3d94e, 2026-12-23) printed 21.5 to 23.6 uA over the seven corners for the folded
       form, against 22.8 to 110.9 uA for the first build, both with bench
       bias. The eq bench and the bias cell's start-up do not exist.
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
     - M3 and M4 saturated with gm(M3) close to gm(M1), where the headroom
       allows. The study measures the differential resistance at the
       bitlines as well as at the data lines.
     - ``make frontend`` (9f3d94e, 2026-12-23): the chosen form's bitline resistance is 0.14 to 8.96 kOhm over
       the corners and CLOCK states, and 5 to 14 % of the difference reaches
       the data lines by the CLOCK fall with 4 pF. The csweep row does not
       exist.
     - Open: ``leesa:spec:delay_spread``, ``todo:bench:csweep``,
       ``leesa:spec:offset_3sigma``.
   * - regulated-input-power
     - A regulated input on 4 pF passing 80 % of the signal within tclk, whose
       loop needs several times the column's current per line (an estimate).
     - eq_current at every corner, had it been chosen. As a check it touches
       only the input study.
     - The regulated input is kept only as a check. Both stages rely on
       cancellation in a cross-coupled pair.
     - The estimate stands, and no regulated input was simulated. The study's
       report names a preamplifier with gain as one way out of the offset
       miss, a change of the plan.
     - Open: ``leesa:spec:offset_3sigma``.
   * - dl-level
     - The folded input at ff_hot with CLOCK low, where the unheld data-line
       level leaves M3 and M4 out of saturation.
     - sense_delay and the offset rows at ff_hot.
     - VBP sets the loads so that the data lines sit at v_dl_v with CLOCK
       high, and between reads a reference holds them there. At ff_hot no
       level keeps both M3 and the sink saturated with their spare.
     - ``make frontend`` (9f3d94e, 2026-12-23) trims VBP by a DC loop at each corner and holds the data lines
       at the reference while EQ is low, both bench stand-ins. M3's margin is
       -149 mV at ff_hot and ff_hot_low.
     - Open: ``todo:headroom:ff_hot``, ``todo:headroom:ff_hot_low``,
       ``todo:cell:leesa_bias``, ``todo:cell:leesa_column``.
   * - sensing-resistance
     - The folded input sensing at tt, ss_cold and ff_hot, where the large
       loads leave too little transimpedance for 5 uA to regenerate.
     - sense_delay and pattern_errors at tt, ss_cold and ff_hot, and the
       sign-off of shrink_large_loads.
     - Small and large sinks and loads, and a PMOS cross pair on C and D,
       switched in while sensing. The pair regenerates at every corner.
     - ``make frontend`` (9f3d94e, 2026-12-23): C and D part by VDD/2 within 0.30 to 1.09 ns at 1 pF and 0.44
       to 1.56 ns at 4 pF. The large loads are the small loads' size, so the
       planned shrink fault changes nothing, and it is to remove them instead.
     - Open: ``leesa:spec:sense_delay``,
       ``todo:fault:shrink_large_loads``.
   * - cd-equalizer
     - A read after a read of the opposite value, where the NMOS equalizer
       hardly conducts at the folded form's level of C and D.
     - sense_delay and pattern_errors at tt and ss_cold.
     - Two PMOS equalizers across C and D, one on while CLOCK is high and one
       on while EQ is low.
     - ``make frontend`` (9f3d94e, 2026-12-23): C - D at the CLOCK fall after an opposite read is 6 to 230 uV
       for the folded form at every corner, against -188 mV for the first
       build's NMOS equalizer at ss_cold.
     - Covered at schematic level by ``make frontend``; the pattern row is
       ``leesa:spec:pattern_errors``.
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
     - Every bench that drives a word line holds a precharge. The front-end
       study's stand-in, 2/0.13 um at first, left a bitline drooped by 20 uA
       unrestored within the cycle, and later reads followed it. It is
       10/0.13 um, and leesa_wdrv must restore the bitlines as well.
     - ``make frontend``: the read bench's precharge and the repeated read.
       The read and residual rows' benches do not exist.
     - Open: ``todo:bench:read``, ``todo:bench:residual``,
       ``todo:cell:leesa_wdrv``.
   * - conveyor-resonance
     - Any read at 4 pF at every corner, where L = C_A / (gm1 gm3) rings with
       C_BL and little of a 5 uA step has passed 1 ns after it.
     - offset_3sigma, offset_3sigma_corners and sense_delay at every corner.
     - The plan states the conveyor's w_n = gm / sqrt(C_A C_BL) and its
       damping. Within 30 uA per column no sizing passed enough of the signal
       at 1 ns, so the offset and delay rows stay unmet with their best
       figure after three recorded attempts.
     - ``make frontend`` (9f3d94e, 2026-12-23): 5 to 14 % at the data lines at the CLOCK fall with 4 pF. The
       attempt with 3 ns before the fall (d733d3c) brought mean + 3 sigma to
       65.3 uA at tt. The share at 2 and 3 ns is 17.5 to 40.5 % and 28.3 to
       65.3 % (``leesa frontend --tclk``, db941b5).
     - Open: ``leesa:spec:offset_3sigma``,
       ``leesa:spec:offset_3sigma_corners``, ``leesa:spec:delay_spread``.
   * - conveyor-window
     - Equal M1 and M3, which cannot meet the load's headroom at ss_cold and
       M3's saturation at ff_hot together.
     - Every read row at ss_cold or at ff_hot.
     - M3 wider than M1 (5 against 4 um). A well bias of M3 that lowers its
       threshold, and a data-line reference set per corner, are not built.
     - ``make headroom`` and ``make crossings`` (9f3d94e, 2026-12-23) judge
       both margins at the seven corners and the four crossings: the load is
       207 mV short at ss_cold, and M3 149 mV at ff_hot.
     - Open: the ``todo:headroom`` rows, ``todo:prediction:sizer``.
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

Review of the front end
-----------------------

The front end changed the plan's amplifier, so each form we meant to build
was reviewed first, with only the specification, the plan and a description
of the form, by working cases through it in ngspice at the worst corners and
crossings. The first review took the comparator form, the second the folded
form before its second equalizer, its cross pair and its wider bench
precharge. The study's own runs found the last four rows. The state names
the run that covers a row or the pending rows that keep it open.

.. list-table::
   :header-rows: 1
   :widths: 12 24 12 22 18 12

   * - Name
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - State
   * - input-stage-too-slow
     - The comparator form at 4 pF: its input resistance at the data lines
       was 3.4 to 15.2 kOhm, and P - Q at the CLOCK fall held 0.01 to 0.02 %
       of its final value.
     - sense_delay, offset_3sigma and pattern_errors at every corner.
     - The comparator form is not built. The folded form has the same kind
       of resistance (data-line-impedance).
     - ``make frontend`` keeps the comparator form as a study form: 2 of 6
       reads right at 4 pF at five corners.
     - Open: ``leesa:spec:offset_3sigma``, ``leesa:spec:sense_delay``.
   * - conveyor-too-slow
     - 4 pF on the bitlines, where 1.4 % (ss_cold) to 6.2 % (ff_cold) of a
       5 uA step had passed 1 ns after it, with w_n near 3e8 rad/s at tt.
     - sense_delay and the offset rows at every corner.
     - None within the plan: a faster conveyor needs more current or less
       C_A than the headroom and matching allow. The study's report gives
       the ways out, each a change of the plan.
     - ``make frontend``: 5 to 14 % at the data lines at the fall with the
       loads and M3 of this build.
     - Open: ``leesa:spec:offset_3sigma``, ``leesa:spec:sense_delay``.
   * - bitline-load-in-triode
     - The load at ss_cold, 190 mV short of saturation and carrying 2.4 uA
       of its 8 uA; short at 9 of 11 corners and crossings.
     - The read condition I_load >= 1.5 x offset_3sigma, at the slow and
       cold corners.
     - The load widened to 8/1 um in two fingers, which lowers its
       saturation voltage. The rest is the drop of M1 and M3 (headroom).
     - ``make headroom`` and ``make crossings``: the load margin is still 22
       to 207 mV short at four corners and three crossings.
     - Open: the ``todo:headroom`` rows.
   * - no-saturation-window-when-hot
     - ss_hot, ff_hot and ff_hot_low, where no data-line level lets M3 and
       the sink both keep their spare (M3 needs V_DL <= 0.14 V, the sink
       V_DL >= 0.32 V at ff_hot).
     - The headroom rule, and the conveyor's virtual short at the hot
       corners.
     - The sink widened to 4/1 um. The window is still empty at ff_hot.
     - ``make headroom``: M3 149 mV and the sink 7 mV short at ff_hot.
     - Open: ``todo:headroom:ff_hot``, ``todo:headroom:ss_hot``,
       ``todo:headroom:ff_hot_low``.
   * - input-pair-latches-at-low-line-current
     - The comparator form's always-on input pair, whose resistance turned
       negative at low line current (fs) and which rested latched after a
       10 us VDD ramp at fs_cold_low.
     - pattern_errors at fs and at the cold low-supply points.
     - The comparator form is not built. The folded form equalizes C and D
       while CLOCK is high and while EQ is low.
     - ``make frontend``: the folded form decides reads 1 to 3 right at 1 pF
       at every corner. Its power-up is a separate row.
     - Covered at schematic level for reads; power-up open in
       ``todo:bench:power-up-read``.
   * - data-line-common-mode-unheld
     - With no column selected the sinks pulled the data lines to 0.043 V,
       and a read from there never reached 0.25 V within the access.
     - pattern_errors and sense_delay on any bench that deselects between
       accesses.
     - A data-line reference that holds DL and DLB at v_dl_v while EQ is
       low, in leesa_column, and VBP from a replica in leesa_bias.
     - ``make frontend`` holds the data lines with a bench stand-in.
     - Open: ``todo:cell:leesa_column``, ``todo:cell:leesa_bias``.
   * - read-history-decides
     - Reads 0, 1, 0, 1 at 4 pF on the comparator form, where P - Q at the
       CLOCK fall had the previous read's sign (-3.8 mV at tt).
     - pattern_errors and sense_delay at every corner tried.
     - The folded form with C and D equalized from the fall of EQ, the
       bitlines restored by the precharge, and a repeated read in the read
       bench (decision-follows-previous-read).
     - ``make frontend`` and ``make decision``.
     - Open at 4 pF where the repeated read fails:
       ``leesa:spec:sense_delay``.
   * - comparator-kickback-on-pq
     - Each CLOCK fall stepped P and Q by 45 to 54 mV and moved P - Q by 9 to
       12 mV at tt and ff_hot.
     - sense_delay and pattern_errors through the next read's start.
     - None: the comparator form is not built.
     - None.
     - Closed with the form.
   * - eq-budget-taken-by-sinks
     - The equalization state, where the sinks take 2 x I_sink, 21 to 24 uA,
       and leave 6 uA of the 30 uA for the bias cell, detector and timing.
     - eq_current, most at ff_hot, and the sizer's 85 % target.
     - The folded form splits the sinks, but the small sinks still carry the
       loads' current and the input devices'. Bias references scaled down in
       leesa_bias are the next step.
     - ``make frontend``: 21.5 to 23.6 uA with bench references, 6.4 uA left
       at ff_hot.
     - Open: ``leesa:spec:eq_current``, ``todo:cell:leesa_bias``.
   * - decision-follows-previous-read
     - The folded form with one C-D equalizer: reads 1, 1, 1, 1, 0, 0, 0, 0
       at 4 pF, where the 2nd, 4th, 5th and 7th went wrong at five corners,
       and alternating reads were all right. The latched pair drew unequal
       currents from the data lines until the next access.
     - pattern_errors and both offset rows at every corner.
     - A second equalizer MER across C and D, on while EQ is low, so the
       pair is balanced and the data lines settle between reads; the read
       bench and ``make decision`` repeat a read's value, so a decision that
       follows the last read fails.
     - ``make frontend``: every read right at 1 pF at every corner and
       crossing; ``tests/test_decision.py::test_no_cell_current_fails``.
     - Open at 4 pF, where the repeated read still fails at ss_hot, ss_cold
       and three crossings: ``leesa:spec:sense_delay``.
   * - data-line-input-resistance
     - The folded form with CLOCK high, where the equalized C and D make the
       input pair two diodes: 5.0 to 10.8 kOhm at the data lines.
     - The plan's requirement of a resistance near zero, and through it the
       offset rows.
     - None within the plan. Leaving C and D free during the signal needs a
       differential load that tracks gm of the input pair at every corner,
       and neither form tried holds that.
     - ``make frontend``: 10.0 to 21.6 kOhm with CLOCK high; the hand formula
       matches within 15 % at tt (``tests/test_frontend.py``).
     - Open: ``leesa:spec:offset_3sigma``.
   * - offset-far-above-limit
     - Bisection at tt, 4 pF, with mismatch: no sample of six flipped within
       +-64 uA.
     - offset_3sigma and offset_3sigma_corners.
     - None within the plan; three attempts are recorded (Front end of the
       read path).
     - ``make frontend``: 23 of 30 samples beyond +-64 uA at tt.
     - Open: ``leesa:spec:offset_3sigma``,
       ``leesa:spec:offset_3sigma_corners``.
   * - regeneration-too-slow
     - 8 uA reads at 4 pF, where C and D parted by VDD/2 only 1.70 to
       2.86 ns after the CLOCK fall, the high side charged by the loads alone.
     - sense_delay at ff_hot and ff_cold, and with the latch at tt and
       ss_hot.
     - A PMOS cross pair on C and D through the large loads' switches.
     - ``make frontend``: 0.44 to 1.56 ns at 4 pF.
     - Covered for the amplifier; the row is ``leesa:spec:sense_delay``.
   * - sink-margin-and-clock-low-level
     - With CLOCK low and the data lines free in DC, they fall to 0.06 to
       0.125 V and the sinks leave saturation; the CLOCK-high level is held
       only by the bench's trim of VBP.
     - The headroom rule in the sensing state.
     - The review found that in the read's transient the data lines move by
       less than 25 mV. The reference of dl-level holds them between reads.
     - ``make frontend`` (the reads), no DC check with CLOCK low.
     - Open: ``todo:cell:leesa_column``, ``todo:cell:leesa_bias``.
   * - conveyor-equalizer-weak-cold
     - ``|A - B|`` at the read's start after an opposite read, 10.7 mV at ss_cold
       with 4 pF, on the review's 2/0.13 um precharge.
     - residual_ab at ss_cold.
     - With the wider bench precharge that restores the bitlines, M5 as
       drawn leaves less than 0.002 mV. leesa_wdrv's precharge must do the
       same.
     - ``make frontend``: at most 0.0010 mV at every corner.
     - Open: ``todo:bench:residual``, ``todo:cell:leesa_wdrv``.
   * - first-read-after-power-up
     - VDD ramps of 50 ps and 10 us at ss_cold and ff_hot, where C and D rose
       latched and the first read decided against that state.
     - pattern_errors after power-up.
     - The second equalizer should clear the state while EQ is low, and the
       first access after power-up starts with EQ low. Not run.
     - None yet.
     - Open: ``todo:bench:power-up-read``.
   * - alternating-reads-blind
     - The read bench of alternating values, which passes a decision that
       only follows the previous one.
     - The study's own figures, and every row judged on such a bench.
     - Read 3 repeats read 2's value, in the read bench and in ``make
       decision``.
     - ``tests/test_decision.py::test_no_cell_current_fails``.
     - Covered.
   * - offset-bench-plot
     - The bisection of offset.sp, whose decision vectors died with the plot
       of each transient, so every sample read as no flip.
     - The study's offset figures.
     - The bisection keeps its state in control variables.
     - ``tests/test_frontend.py::test_offset_bisection_sense``: 3 uA more
       from BLB moves the flip point by 3 uA.
     - Covered.
   * - cross-pair-short
     - The first layout of the PMOS cross pair, whose gate strap crossed a
       via of the input row's C track and shorted C to D.
     - LVS of leesa_csa.
     - The cross pair reaches C and D on tracks of its own above the gate
       band.
     - lvs and pex in ``make signoff``.
     - Covered.
   * - large-equals-small
     - The folded form's large loads, drawn the size of the small ones, so
       the planned shrink_large_loads patch changes nothing.
     - The sign-off of that fault.
     - The fault removes the large loads instead. No device is weakened.
     - None until the read bench lands.
     - Open: ``todo:fault:shrink_large_loads``.

Review of the bias cell
-----------------------

leesa_bias was reviewed once it had its netlist and benches. A fresh review,
given only the specification, the plan and the cell, worked cases through it
in ngspice at the seven corners and the four crossings, with 4 pF on the
lines: start-up from ramps of 50 ps, 10 us and 1 ms and from lines starting
at either rail, the loop's gain, phase margin and step response at 1 and
4 pF, the headroom of its own devices, and 40 Monte Carlo samples at ff_cold,
ss_cold and ss_cold_high. It found no start-up that rests in a wrong state and
a loop with a phase margin of at least 72 degrees. The rows below are its
findings and those of the bias benches (Bias of the read path). The cell was
not changed after the review, so the rows stay open.

.. list-table::
   :header-rows: 1
   :widths: 12 24 12 22 18 12

   * - Name
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - State
   * - bias-loop-gain
     - The common-level loop's gain is 4 to 8 times. DL sits 64 mV below
       VDL at ss_cold and 44 mV above it at ff_hot, and 2 uA more into each
       line at ff_hot puts VBP at the rail. The pair's fixed split makes 6 U
       of small-load current where the sinks less the conveyor need 1.4 to
       6.4 uA.
     - Headroom of the sink and M3 in the static equalization state, and the
       current that the column's data-line reference must supply while EQ is
       low. In a read the reference has held DL at VDL until EQ rises, and the
       loop settles in 0.1 to 0.4 us at 4 pF, so over a read of a few
       nanoseconds the lines' common level moves by the residual current
       times the time over 4 pF, about 1 mV for 1.5 uA over 3 ns.
     - A VBP diode fed by a replica of the sink less the load, so the loop
       only trims, and a loop with gain. The replica's copies and the larger
       diodes of bias-mirror-mismatch would add about 6 U (3.3 uA at ff_cold)
       to the bias cell, more than the 2.13 uA left under the sizer's aim at
       ff_cold, so neither is built yet.
     - ``make bias`` prints DL and VDL at every corner.
     - Open: ``todo:bias:loop-gain``.
   * - bias-vdl-slope
     - VDL rises with temperature (0.158 V at ff_cold, 0.236 V at ff_hot)
       while V_A falls (0.44 V to 0.31 V), so M3 is in triode at ff_hot by
       117 mV or more over 40 samples. No level keeps both M3 and the sink
       saturated at ff_hot and ff_hot_low.
     - The conveyor's input resistance at the bitlines at the hot corners.
     - VDL from a replica of M3 less its saturation voltage, and a resizing
       of M3 and the sinks so that a window exists at ff_hot.
     - ``make bias`` prints the window and DL.
     - Open: ``todo:headroom:ff_hot``, ``todo:headroom:ff_hot_low``.
   * - bias-sink-cold
     - At ss_cold the starved bitline load carries 2.08 uA instead of 3.6 uA,
       the loop drives the small loads to 5.7 uA and DL falls to 0.114 V,
       under the sink's knee plus 50 mV (0.168 V); also at sf_cold_low,
       fs_cold_low and ss_cold_high.
     - The sinks' saturation at the cold corners.
     - The loop and the load's headroom together (bias-loop-gain and the
       bitline-load headroom).
     - ``make bias``.
     - Open: ``todo:bias:loop-gain``, ``todo:headroom:ss_cold``.
   * - bias-mirror-mismatch
     - The sink current varies by 8 to 10 % and the load current by 12 %
       (one sigma) over Monte Carlo, from the small diodes MBN (0.5/1 um)
       and MNL (0.31/1 um). One of 40 samples at ss_cold_high draws 30.46 uA
       in the equalization state.
     - eq_current at the high corners with mismatch.
     - Larger MBN, MNL and MBL.
     - ``make bias``: 30 samples at tt.
     - Open: ``todo:bias:mirror-mismatch``.
   * - bias-spread
     - U spreads 2.08 times over the seven corners (0.267 uA at ss_hot to
       0.556 uA at ff_cold), mostly with temperature, because the triode
       devices' mobility falls faster than the PTAT voltage rises.
     - The read signal at the hot corners, and the spare of eq_current at
       ff_cold.
     - The sinks are sized so ff_cold stays within 85 % of the limit. A
       flatter reference needs a temperature-compensated resistor.
     - ``make bias``.
     - Open: ``todo:bias:load-current``.
   * - bias-pullup-current
     - The start-up's pull-up MSU1, MSU2 draws 0.14 uA (ss_hot) to 0.56 uA
       (ff_cold) for as long as the reference runs, as much as U itself at
       ff_cold.
     - eq_current spare, a little.
     - The pull-ups' gates moved from VSS to VBN, which sits at VSS until
       the reference runs. They now draw 0.03 to 0.28 uA.
     - ``make bias`` at 2b04f55 prints their current at every corner, and
       every start-up run still starts.
     - Covered.
   * - bias-dl-limit-cycle
     - With EQ high (M5 and MER off), DL - DLB cycles at ss_cold (14.1 us,
       1.6 mV) and at fs_cold_low (about 1.4 us, 13 to 20 mV). The hold
       bench, with steps of at most 0.5 ns, keeps a swing of 6.3 mV at
       ss_cold and 93.8 mV at fs_cold_low 20 to 40 us after a kick, so
       smaller steps do not remove it. Its cause is not known.
     - The start-up bench's DL figure at fs_cold_low, and a long idle with
       EQ high.
     - None yet. In a read cycle EQ falls after each read and M5 and MER
       equalize.
     - ``leesa bias --hold`` in ``make bias`` and ``make crossings``.
     - Open: ``todo:bias:dl-limit-cycle``.
   * - bias-timestep-abort
     - Transients of the bias cell stop with "timestep too small" at node
       N1 for some maximum steps (a 10 us ramp with 10 ns, a 1 ms ramp).
       The last point of an aborted run looks like a reference stuck near
       zero.
     - A start-up figure read from an aborted run.
     - ngspice's error stops the run and ``leesa bias`` fails on it. The
       benches use 0.2 ns and 5 ns steps, which finished at every corner.
     - ``leesa/ngspice.py`` reads "timestep too small" as a failure.
     - Covered.
   * - bias-start-window
     - After a 50 ps ramp DL comes within 10 mV of its final level in 0.7 to
       2.0 us, so the bench's 2 us run is short for DL, though not for U.
     - The start-up bench's DL figure.
     - The bench judges U, and prints DL at the end for reading.
     - ``make bias``.
     - Open, no row: U is the judged figure.
   * - vdl-as-reference
     - The front-end study with the data-line reference switches joined to
       VDL: at tt with 4 pF VDL swung from 77 to 196 mV during the reads,
       and at ss_cold down to -46 mV, because the self-cascode's middle is a
       high-impedance node and the switches load it with the lines' 4 pF.
     - Every row judged on reads, and the loop's own reference.
     - VREF, an NMOS follower from MVT's gate, takes the switches, and VDL
       is left to the loop.
     - ``make frontend`` with VREF (Front end of the read path).
     - Covered.
   * - bias-no-kick
     - A copy of the cell with MSK's gate at VSS: the reference stays near
       zero at ss_cold after both ramps; at tt and ff_hot it starts from
       leakage within about 1 us.
     - Start-up at the cold corners.
     - The start-up bench judges U against the hand calculation, which holds
       in either state.
     - ``tests/test_bias.py::test_without_its_start_up_the_reference_is_caught``.
     - Covered.

Review of the latch and timing cells
------------------------------------

leesa_rslatch and leesa_scdc were put to a fresh review once they had their
netlists and benches. The review was given the specification, the plan and
the two cells, and worked cases through them in ngspice at the seven corners
and the four crossings: the levels that every gate reading C and D sees,
the trip against the levels that the amplifier produces in a read, races of
ATD, CLOCK, WE and SCDS, EN's width against the latch, VDD ramps of 50 ps
and 10 us, and mismatch of the trip. It built a column deck of its own with
leesa_bias, four leesa_colsel, leesa_csa and both cells in the loop, EQ and
EN on their real loads, 4 pF on every line and a 20 uA cell current. That
deck is not kept in the repository. The rows below are its findings and
those of the latch benches (RS latch, detector and timing cell), and the last
that of a column deck of the extracted cells, also not kept. The cells
were changed for scdc-stack-asymmetry and en-after-merge (commit 07d1efe),
and the same deck was run again after it.

.. list-table::
   :header-rows: 1
   :widths: 12 24 12 22 18 12

   * - Name
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - State
   * - scdc-stack-asymmetry
     - The column deck, alternating reads: with one stack (MDA over MDB),
       reads right of 6 were 3 at tt, 1 at ss_hot, 0 at ss_cold and ff_hot,
       3 at ff_cold, sf and fs. When the pull-up comes on at the CLOCK fall
       N steps up, and through the upper device's gate-drain capacitance the
       step reaches C and D unequally: C - D was 2.75 mV 0.1 ns after the
       fall at tt with no cell current, against 0.05 mV with the detector
       reading buffered copies of C and D.
     - Critical: wrong data.
     - A second stack in the opposite order (MDC over MDD), each device at
       half width, so C and D see the same load.
     - The column deck at 07d1efe: 6 of 6 right at tt, ss_hot, ff_cold, sf,
       fs, ff_hot_low, ss_cold_high and sf_cold_low; the misses left are in
       other rows. ``make latch`` prints the trips of C and D apart, now
       equal.
     - Fixed.
   * - en-after-merge
     - EN = not SCDS fell 0.41 to 1.75 ns after EQ, while MER pulled C and D
       together with both of the RS latch's stacks on. The latch's high node
       sagged to 0.49 V at ff_hot; with 5 fF more on C, D, N, EN and EQ,
       DOUT swung to the wrong value for about 0.2 ns. On its own at ff_hot,
       EN falling 0.3 ns after C and D merge flipped 20 of 20 mismatch
       samples.
     - High: a read's data lost after it was latched.
     - EN = nor(SCDS, Y), so it falls with EQ, before C and D move.
     - The column deck at 07d1efe: the high node stays at 1.047 V or more
       at every corner while EN is high, and EN is high 0.26 to 0.62 ns,
       against the latch's 0.07 to 0.32 ns load time.
     - Fixed; the read bench on leesa_column will carry the check
       (``todo:bench:read``).
   * - scdc-trip-dl-drift
     - At ff_hot the data lines sit at 0.42 V in the column, and the lower
       output bottoms at 0.34 to 0.42 V, above the trip of 0.31 to 0.33 V
       (sigma 7.7 mV over 30 samples). Reads 1 to 4 raise no EN and leave
       EQ high; at ff_hot_low after a 50 ps ramp reads 1 to 3 do the same.
     - Critical at ff_hot: the read never ends.
     - None plain: the data-line level must stay under the trip, or the
       trip must follow the data line rather than a fixed threshold.
     - ``make latch`` prints the trip's height over the data line of the
       equalization state (54 mV at ff_hot); the column deck shows the read.
     - Open: ``todo:scdc:trip-over-dl``.
   * - scdc-slow
     - With the detector reading buffered copies of C and D, before the
       fixes above, the amplifier's decision to EN rising took 1.2 to 3.5 ns
       and the CLOCK fall to DOUT 1.9 to 6.5 ns over the corners; after them
       the column deck gives 1.95 to 7.66 ns, against the 2 ns of the sense
       delay row. 5 fF more on C, D, N, EN and EQ at ss_hot
       moves EN's rise from 3.1 to 3.9 ns to 4.3 to 5.7 ns after the fall.
     - Critical for sense_delay.
     - A stronger pull-up of N needs wider stacks, which load C and D; the
       forms tried put the trip under 100 mV at some corner (RS latch,
       detector and timing cell, what is not met). MPI and MON in two
       fingers (commit e9663dc) took 0.1 to 0.25 ns off.
     - ``make latch`` prints the detector's delay at every corner.
     - Open: ``todo:scdc:detector-delay``, ``leesa:spec:sense_delay``.
   * - csa-equalize-cold
     - Started 20 mV apart, C and D end 194 mV apart in the equalization
       state and 229 mV apart at rest after 30 ns at fs_cold_low, and 46 and
       162 mV at ss_cold; every other corner ends under 10 mV. In the column
       at fs_cold_low D rests under the trip, SCDS never rises, and EQ stays
       high from read 2; A - B at the next ATD is 120 to 139 mV.
     - High, at a crossing; the cause is in leesa_csa.
     - None yet: the amplifier's equalizers must win over its cross pair at
       the cold corners.
     - The review's equalization deck; the residual bench will carry it.
     - Open: ``todo:csa:equalize-cold``.
   * - eq-bench-metastable
     - The eq bench with the two cells in it found operating points with
       the RS latch or the EQ latch between its states: 62.74 uA at
       ff_cold, 38.66 uA of it in the RS latch with Q = QB = 0.638 V. A
       nodeset did not move them.
     - Medium: a wrong equalization current, from the bench.
     - The two cells leave the eq bench; their share comes from their own
       static benches, which set the latches by a nodeset and a transient.
     - ``make latch`` (rslatch_static.sp, scdc_static.sp); ``make bias``.
     - Fixed.
   * - eq-power-up-set
     - A 10 us VDD ramp at ss_cold left EQ high at the first access, with
       SET made as nor(ATDB, WE): SET rose with the supply while ATDB lagged.
       With a NAND set and EQ still driven from QLB, the same ramp still left
       EQ high.
     - High: the first access after power-up starts with the equalizers
       off.
     - SET from a NAND of ATD and WEB, so it stays low whenever ATD is low,
       and EQ driven from Y, whose gates load QL. The two causes were not
       separated further.
     - ``make latch``: EQ's peak in both ramps at every corner and crossing
       (at most 0.28 V); ``tests/test_latch.py`` runs tt and ss_cold.
     - Fixed.
   * - eq-write-start
     - ATD comes 0.2 ns before WE, and the set path is about as fast: EQ
       rises to 1.34 V at ff_cold and 1.31 V at ff_hot at the start of a
       write, and to 1.06 V at fs 0.1 ns after CSB has fallen in the column
       deck, before WE takes it low. A and B stayed equal there.
     - Low.
     - None in the cell: it cannot tell a write before WE. A later ATD or an
       earlier WE in the timing would remove it.
     - ``make latch`` prints EQ at the start of a write.
     - Open: ``todo:scdc:write-start-eq``.
   * - eq-set-late
     - ATD takes 0.40 to 0.43 ns to set EQ at ss_hot and ss_cold, so the
       conveyors' equalizers stay on about 0.2 ns after CSB falls.
     - Low: a little of the read's signal is shorted at its start.
     - None yet.
     - ``make latch`` prints ATD to EQ.
     - Open: ``todo:scdc:eq-set-late``.
   * - eq-power-up-blip
     - In the column deck after a 50 ps ramp EQ blips to 0.68 V for 32 ps
       at ss_cold and to 0.75 V for 10 ps at ss_cold_high, then settles
       low; the cell's own bench sees at most 0.28 V.
     - Low.
     - None: it settles before any access.
     - The power-up read bench.
     - Open: ``todo:bench:power-up-read``.
   * - scdc-wiring-false-trip
     - The review looked for an early trip in every read of every run, and
       for SCDS or EN moving while EQ was high with CLOCK low after ATD (at
       most 36 ps of that window, at ff_cold).
     - None found.
     - None needed.
     - ``make latch`` (scdc_trip.sp) checks SCDS, EN and EQ while C and D
       sit equalized.
     - Covered.
   * - extracted-column-misread
     - At tt, sf and ff_cold the extracted column ends every read with D
       high, as leesa_csa and leesa_scdc couple D more than C to switching
       nodes.
     - Critical: wrong data.
     - None yet.
     - No bench yet.
     - Open: ``leesa:spec:pattern_errors``, ``leesa:spec:residual_ab``.
