Second review of the plan: cases that held
==========================================

The second review read the plan and the specification and simulated nothing.
Each case below held for the plan. Where a part is not built yet, its rule is
written here and in its row of signoff/pending. The shortest simulation run
for a case is named with its result.

1. Offset bench signal at CLOCK fall
------------------------------------

- The case: a constant bench current settles the data lines before CLOCK
  falls. A real cell's current starts only 1 ns before. With 4 pF on a data
  line and a diode-connected input, only a small share of the cell current
  reaches the mirror by then.
- Simulation (tt, 25 C): the hand-sized input diode, 8/1 um in two fingers,
  biased at 15 uA, 4 pF on its data line, a 7.2 uA step. 6.6 % of the step
  reaches the diode after 1 ns, 46.5 % after 10 ns (benches/review/
  case1_diode_step.sp, run by `pytest -s tests/test_review_cases.py`,
  2026-12-23). The case's hand bound is 13.5 %.
- Rule for the offset bench (step 11): the bench current steps from zero at
  the word-line rise, 1 ns before CLOCK falls, after an access of the
  opposite value. The 5 uA limit and the rule I_cell >= 1.5 x offset_3sigma
  are judged on that figure.

2. Data lines keep the previous read
------------------------------------

- The case: M5 equalizes A and B and the amplifier's equalizer joins C and
  D, but nothing equalizes DL and DLB. Their only discharge path is the input
  diodes, with a time constant of tens of nanoseconds at 4 pF.
- Simulation: the run of case 1 gives the same time constant; the step
  response reaches 46.5 % in 10 ns, a time constant of about 16 ns.
- Rule for leesa_column (step 5): an NMOS equalizer across DL and DLB, on
  while EQ is low and off from the ATD rise. The residual bench (step 10)
  prints the DL - DLB difference at the ATD rise.

3. Precharge from ATD and WE alone
----------------------------------

- The case: PRE made from ATD and WE acts only between the ATD rise and the
  word-line rise after a read, about 0.2 to 0.3 ns, against 3.0 ns that a
  12 um PMOS needs to restore 4 pF. After a read all loads are off, so an
  idle column's bitlines float and leak down at 125 C.
- Not built. Rule for leesa_wdrv (step 12): PRE is made from the word lines
  and column selects as well; it is on, with BL and BLB equalized, from the
  word-line fall until just before the next word-line rise, idle included.
  A bench reads after a long idle at 125 C.

4. Read in the cycle after a write to the same column
-----------------------------------------------------

- The case: the pattern test writes all 32 cells, then reads all 32, so the
  first read of a column comes cycles after its last write. The residual
  bench uses a bench switch and no leesa_wdrv, and measures only A - B.
- Not built. Rule for the pattern step (step 13): an own check on the
  extracted leesa_macro at every corner writes a cell, then in the next 10 ns
  cycle reads an opposite cell in the same column, for both values and all
  columns.

5. One cell per pair in the residual bench
------------------------------------------

- The case: with one bitcell per pair, the same conveyor always reads the
  same value, so the residual row cannot read 0 then 1 through one conveyor
  without moving to another pair or rewriting the cell.
- Not built. Rule for the read and residual benches (steps 9 and 10): two
  bitcells of opposite data on separate word lines on each pair, read in
  consecutive cycles through the same conveyor, in both orders.

6. One array shape
------------------

- The case: the table holds no array shape, and the plan fixes four
  conveyors, eight rows and a 32-cell pattern. Another shape needs code
  changes everywhere.
- Not built. leesa_colsel, the one cell of step 1, is one bitline pair and
  depends on no shape. Rule: a design file with the rows and the pairs per
  column lands with the first cell that depends on the shape (leesa_column,
  step 5); the sizer, generators, views and decks read it; a second shape is
  built and simulated once the sizer exists (step 8).
