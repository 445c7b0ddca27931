Design review
=============

The row template, the way views are generated and the sign-off of scant all
follow from the design review of the architecture. Each fault it found in the
plan came with a worked failing case, and the plan has been changed for every
one of them. The table gives each row's severity, the case, the fix the plan
took and what covers it in this library. An entry that has no test or run yet
says open, and the part it waits for has a row on the pending list
(``signoff/pending``).

Rows of the design review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Fingers of 0.55 um (N) and 0.9 um (P) do not fit the 2.38 um row. Once
       diffusion sits 0.235 um inside each row edge and the gate-contact band
       takes 0.595 um, N + P is at most 1.315 um, and a 0.88 um P finger
       leaves only 0.165 um of n-well around its diffusion where difftap.8
       asks for 0.18 um.
     - The template derives the finger limits from the kit's rules (N 0.42 to
       0.45 um, P 0.42 to 0.865 um), and the generator refuses any width
       outside them. The least N finger is 0.42 um rather than the 0.36 um of
       areaid.sc, because the kit's combined models bin nfet_01v8 from
       0.42 um.
     - The finger-limit tests in ``tests/test_template.py``
       (``test_widest_n_finger_from_licon_14``,
       ``test_widest_p_finger_from_well_and_psdm``,
       ``test_narrowest_fingers_from_the_kits_model_bins``) and ``signoff
       run`` drc on TIEHL, which is drawn at the least fingers (N 0.42 um,
       P 0.42 um). ``make widest`` draws CLKINV_1 (with two P fingers), TIEHL
       and CLKBUF_4 at the widest fingers on the 0.01 um sizes grid (N
       0.45 um, P 0.86 um) and runs ``signoff run`` drc, abutment, lvs, lef
       and logic on them.
   * - R2
     - serious
     - A total width cannot always be split into legal fingers. One N finger
       draws 0.36 to 0.45 um and two draw 0.72 to 0.90 um. A loop step from
       0.42 to 0.52 um therefore gives two 0.26 um fingers and a DRC error.
     - Every device is given as a finger count times a width per finger, and
       the loop moves both.
     - The Magic emitter refuses a finger outside the limits, and
       ``tests/test_layout.py`` covers the refusal one grid step past each
       limit (``test_finger_just_outside_a_limit_is_refused``) and a width
       off the 0.01 um grid. The layout data form
       gives sizes as fingers times width. The sizing tests with a total
       inside a gap are open, because the sizing loop does not exist yet.
   * - R3
     - serious
     - A flip-flop needs gate contacts on neighbouring gates. Two 0.27 um poly
       pads at one height on the 0.46 um pitch are 0.19 um apart (poly.2 needs
       0.21 um), and two contacts stacked in one column need a 1.135 um band,
       which leaves 0.775 um for N + P, less than the least fingers
       (0.36 + 0.42 um).
     - A pad is offset away from a neighbour that also needs one, and a second
       contact position outside the band is allowed. The router treats
       same-height pads, and li1 closer than li.3 to a pad, as conflicts. A
       fit study of DIV2 holds the template before the first cell.
     - The DIV2 fit study chapter of this guide. On the dense columns the
       offset became the pad pitches of row D5 below, and
       ``test_old_site_grid_positions_stay_legal`` in
       ``tests/test_template.py`` shows that a run of pads on the old 0.46 um
       pitch, each moved 0.01 um from the next, keeps them. The study found
       that no second contact position exists for a column with devices in
       both rows, and no wired order of DIV2 at 20 to 26 sites, so DIV2's
       width is open. The router treats pads, pin stubs and li1 closer than
       li.3 as conflicts, and the ``NAND2_STACK`` and ``CLOCKED_INV`` cases in
       ``tests/cases/layout/`` place and route neighbouring gates with pads of
       their own at their worked optimum (``tests/test_place_route.py``).
       The flat placer and router placed the study's order at 18 sites and
       proved it unroutable, and their placement model stopped at its
       conflict limit with a lower bound of 16 sites (the DIV2 fit study,
       section Placed and routed). By blocks, ``reports/layout/DIV2.txt``
       records that the blocks route alone at 27 sites in all and that the
       orders tried whole were proved unroutable. DIV2's width and DIV2 drawn
       as a cell are open.
   * - R4
     - moderate
     - With met1 tracks at y = 0.34 j, a 0.14 um wire on the track at 0.34 um
       lies 0.10 um from the rail, under met1.2's 0.14 um. Fewer tracks are
       free than the plan counted, and a pin whose only grid point lies on
       such a track cannot be reached.
     - Tracks follow the kit's technology LEF (y = 0.17 + 0.34 j). The five
       tracks from j = 1 to 5 (0.51 to 1.87 um) are free, and every pin holds
       a point x = 0.23 + 0.46 k on one of them.
     - ``test_five_free_met1_tracks`` and
       ``test_pin_points_are_site_centres_on_free_tracks`` in
       ``tests/test_template.py``, and ``test_pin_off_the_grid_is_refused`` in
       ``tests/test_layout.py``. ``make block`` makes the block's tracks
       from the technology LEF's pitches and offsets, prints them (met1 at
       y = 0.17 + 0.34 k from a core edge on a whole track), and routes the
       block with no violation. ``signoff run`` routed passes on it.
   * - R5
     - serious
     - Magic's ``lef write -hide`` covers each painted layer with one
       obstruction and cuts out only the pin on its own layer. In a cell with
       inner met1, a li1 pin then has no way out on li1 or through mcon, and
       the detailed router finds no access point.
     - LEF is written with plain ``lef write``, which gives exact
       obstructions.
     - ``signoff run`` lef on every cell. The detailed router of ``make
       block`` reaches every li1 pin of the block with no violation, and
       ``signoff run`` routed passes. No cell has inner met1 yet, so the
       case that the row describes has not been drawn.
   * - R6
     - serious
     - Generators wrote into the committed view folders, and the CI rebuild
       overwrote them before the sign-off. ``[[rebuilt]]`` then compared each
       file with itself, and a stale view passed after a change of sizes.
     - Generators write only under ``build/views/``, and ``make views`` copies
       them into ``lef/``, ``lib/``, ``verilog/`` and ``cells/spice/``.
       ``[[rebuilt]]`` compares each committed folder with its rebuilt one.
     - ``signoff run`` rebuilt for ``lef/``, ``lib/``, ``verilog/`` and
       ``cells/spice/``.
   * - R7
     - serious
     - The first block's netlist named cells that were not built yet. Without
       filler, the n-wells of cells one to three sites apart are 0.08 to
       1.00 um apart, under nwell.2a's 1.27 um, which makes routed fail on
       every landing.
     - The block netlist is generated from the list of built cells. FILL_1
       and FILL_2 are built with the first block.
     - ``block/generate.py`` writes the netlist from the library's cell list
       and refuses a cell that has no role in the block
       (``test_a_built_cell_without_a_role_is_refused_by_name`` in
       ``tests/test_block.py``). FILL_1 and FILL_2 fill every gap of the
       routed block, and ``signoff run`` routed passes DRC and LVS on its
       GDS.
   * - R8
     - serious
     - An ngspice 45 run of one inverter with the kit's combined models takes
       7.6 s, nearly all of it spent loading the models. About
       960 characterisation runs as separate processes take about 2 hours on
       one core, and the budget table added up to 45 minutes while it stated
       40.
     - Every point of one cell at one corner runs in one ngspice process with
       a ``.control`` loop. The budget is planned for 45 minutes and set from
       the counts measured at the first landing.
     - ``python -m scant.char`` runs one process a cell and corner. CLKINV_1
       (50 transients and 2 operating points) takes 2.1 to 3.0 s a corner.
       The model load itself proved cheaper than the row says when the
       corner's files are included directly, as the characteriser does: the
       same operating point of CLKINV_1 took 11.0 s with ``.lib
       sky130.lib.spice tt`` and 0.46 s with the tt section's files
       included one by one (ngspice 45, measured while the characteriser
       was written). The README's budget table holds the measured stages.
   * - R9
     - serious
     - A fixed cut of 10 % in clock-pin capacitance at no worse delay is out
       of reach from a logical-effort start. For CLKBUF_4 at a fan-out-of-4
       load the best cut at equal worst-edge delay is about 7 % at mu = 2 and
       under 1 % at mu = 3, and a delay cell held to no worse delay cannot
       take the move that helps it.
     - Each cell's stated gain is computed before its loop from the
       skewed-gate model at the fitted mu and written in its sizes file. DLY4
       and DLY8 keep their delay within 5 % of the start instead.
     - Open. ``make proof`` will hold each cell to its stated gain.
   * - R10
     - serious
     - ``make proof`` re-measured only capacitance. A loop that looked only at
       the falling output of CLKINV_1 could narrow P from 0.84 to 0.42 um and
       claim a 33 % gain while the rise delay doubles. The corner-swap fault
       named ``make proof``, but the committed sizes do not change under the
       patch, because CI does not run the loop.
     - ``make proof`` re-measures the start and final delay, rise and fall, at
       each corner and holds the final delay once against the committed
       Liberty. The corner-swap fault must fail the ``worst_corner`` tests and
       a fixed acceptance case whose corners rank two candidates in opposite
       orders.
     - Open. ``make proof`` and the corner_min_max_swap fault will cover it.
   * - R11
     - moderate
     - A check of the fitted g and p at a second input slew fails a correct
       fit, because d = g h + p has no slew term. In the kit's clkinv_1 tables
       the delay at h = 5 rises by 12 % (tt) and 13 % (ss) when the input slew
       doubles.
     - A fresh sweep at h = 5 and h = 8, driven by the fit's own chain, must
       agree with the fit within 10 %. The error at a second slew is reported
       with no bound.
     - Open. The fresh-sweep test will cover it.
   * - R12
     - moderate
     - A pattern search spends 2 d evaluations a poll. DIV2 (about 12
       parameters) then needs about 72 evaluations and the mux about 120,
       while the plan capped every cell at 40. A flat CP-SAT routing model of
       the mux (about 60 devices) has several hundred thousand flow variables
       and would not prove optimality within a branch limit.
     - The loop stops after 2 d (k + 2) evaluations, and devices that scale
       together share one parameter. Cells of more than about 30 devices are
       placed as sub-blocks, each solved to optimality, and then abutted. One
       DIV2 evaluation is timed before its loop's numbers are set.
     - Open. The loop log of DIV2 and the placer tests on the mux's sub-blocks
       will cover it. ``scant.layout.blocks`` places DIV2 as six blocks of at
       most 6 devices, whose every solve ends OPTIMAL or INFEASIBLE, abuts
       them and routes the cell whole, and ``reports/layout/DIV2.txt`` records how far it got.

Rows of the dense-column review
-------------------------------

After the first three cells, device columns left the 0.46 um site grid for
the least pitches that the kit's rules allow inside areaid.sc, and the start
of the sizing loop was made to balance rise and fall. Rows D1 to D4 come from
a measurement of CLKINV_1 beside sky130_fd_sc_hd__clkinv_1 and from reading
the first cells, D5 to D9 from a review of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - On the site grid a contacted gate takes a whole site, the first contact
       sits 0.46 um from the side and a break costs 0.92 um. Inside areaid.sc
       licon.11a is 0.05 um, so the rules allow 0.42, 0.26 and 0.52 um. A clock
       inverter with one N and two P fingers needs four sites on the grid and
       three at the rules' pitch.
     - Columns take a free x on the 5 nm grid, no closer than the least
       pitches. The pitches are minima, so the old grid stays legal.
     - ``test_contacted_pitch_from_licon_11a``,
       ``test_uncontacted_pitch_from_poly_2``,
       ``test_island_pitch_from_difftap_3``,
       ``test_first_contact_from_the_side`` and
       ``test_old_site_grid_positions_stay_legal`` in
       ``tests/test_template.py``. In ``tests/test_layout.py`` each pitch is
       accepted at its least and refused one grid step closer with the rule
       named. ``signoff run`` drc and abutment pass on CLKINV_1 with two P
       fingers in three sites. The placer gives the ``BALANCED_INV`` case
       (one N finger, two P fingers) its worked optimum of three sites, and
       CLKINV_1 is placed and routed by it in three sites (P contacts at 0.28,
       0.70 and 1.12 um). The uncontacted and island pitches are in the
       placer's ``NAND2_STACK`` and ``SPLIT_BUF`` cases, and DLY4 draws both
       at their least: its stack gates stand 0.36 um apart across each bare
       node, and its N and P islands meet with 0.52 um between the last
       contact of one and the first of the next. ``signoff run`` drc and
       abutment pass on DLY4.
   * - D2
     - serious
     - The start at beta = 2 gives CLKINV_1 a 27 ps gap between rise and fall
       at 5 fF (82 against 55 ps), which distorts the duty cycle at every stage
       of a clock tree.
     - The start balances rise and fall at tt with beta = mu.
     - CLKINV_1 is drawn with two P fingers of 0.71 um (beta about 3.4, the
       plan's balance at tt) until mu is fitted. At the nominal point of its
       Liberty (0.12 ns, 6 fF) it rises in 97.5 ps and falls in 87.1 ps at
       tt, and rises in 119.8 ps and falls in 124.0 ps at ss. The kit
       comparison report is written by ``make compare``. ``make proof`` is
       open (sizing loop).
   * - D3
     - serious
     - The loop accepted a candidate whose clock-pin capacitance plus
       weighted energy fell, so a step could raise the clock-pin load while
       the proof asks for a smaller one.
     - A candidate's clock-pin capacitance may not exceed the incumbent's,
       and energy only breaks ties.
     - Open (sizing loop and its acceptance tests).
   * - D4
     - moderate
     - DLY4 and DLY8 were held within 5 % of the start while the proof asked
       for no worse delay. A shorter delay costs hold margin in your design.
     - Delay cells keep a delay no shorter than the start's and at most 5 %
       longer, in the loop and in ``make proof``.
     - DLY4's four spec rows in ``signoff/scant.toml`` (``dly4_rise_tt``,
       ``dly4_fall_tt``, ``dly4_rise_ss`` and ``dly4_fall_ss``) hold each
       edge between its stated figure and 5 % more, so ``signoff run`` spec
       fails a DLY4 that becomes faster or slower. ``scant.stated.judge``
       holds the same window for the loop, and ``tests/test_stated.py``
       tests it just past each end. Open for DLY8, the sizing loop and
       ``make proof``.
   * - D5
     - serious
     - With free x per row, the N clock gate and the P clock gate of a clocked
       inverter each need a pad and can land 0 to 0.06 um apart, which shorts
       the two clocks in the band (poly.2).
     - Pads and poly in the band are spaced across both rows: 0.48 um between
       pads of different nets, 0.42 um from a pad to other poly, 0.36 um
       between N and P gates of different nets that both reach the band.
     - ``test_pad_pitches_across_both_rows_from_poly_2`` in
       ``tests/test_template.py`` and the refusal cases one grid step inside
       each of the three pitches in ``tests/test_layout.py``. TIEHL is drawn
       with its HI (N) and LO (P) gates exactly 0.36 um apart and LO's pad
       exactly 0.42 um from HI's gate, and ``signoff run`` drc passes on it.
       The placer draws TIEHL the same way. The 0.48 um pad pitch is not yet
       in a signed-off cell. The placer's ``CLOCKED_INV`` case (CK on the N
       row, CKB on the P row, both on the rail side) gives its worked optimum
       of four sites.
   * - D6
     - serious
     - The DIV2 study's li1 crossings at the cell edges rely on the first
       contact at 0.46 um. At 0.26 um a crossing on the contact column comes
       0.04 um from the pad on the first gate, and moved clear of it, 0.09 um
       from a mirrored neighbour's crossing.
     - An edge that a net crosses on li1 moves its first contact to 0.30 um.
       li1 keeps 0.085 um (half of li.3) to the side, and other li1 keeps
       li.3 to a band pad.
     - ``test_edge_crossing_moves_the_first_contact_to_300`` in
       ``tests/test_template.py``, and the edge-crossing case in
       ``tests/test_layout.py``, which is refused at 0.295 um with li.3
       named. The placer moves every column right by up to 0.04 um when the
       last site has room, which puts the first contact at 0.30 um, and the
       router's grid has a column 0.17 um inside each side for an edge
       crossing. DIV2 placed and routed at its least width is open, because
       no routed DIV2 has been found, flat or by blocks
       (``reports/layout/DIV2.txt``).
   * - D7
     - serious
     - From a balanced start with N at its 0.42 um floor, a single inverter
       has no legal move that keeps the worst-edge delay, so CLKINV_1 and
       CLKINV_4 would stay on the pending list.
     - mu is fitted at tt and the loop judges the worst corner. The start is
       then fall-limited at ss, and the loop can narrow P until the slow
       corner balances.
     - Open (fit of mu, sizing loop and ``make proof``).
   * - D8
     - moderate
     - Bringing every pin to its nearest site-grid point fails the two-high
       stack, where A's stub comes 0.09 um from B's pad (li.3) although A can
       reach another point.
     - The router chooses a pin's point among those it can reach, and stubs
       count among the pad conflicts. A pad may sit off its gate.
     - The generator refuses a pin whose li1 does not hold the router's mcon
       square and other-net li1 within li.3 of a pad
       (``test_pin_whose_stub_misses_the_access_square_by_5_nm_is_refused``
       and the edge-crossing case). CLKINV_1's pad sits off its gates near
       the left side, with a stub to the pin point (0.23, 0.85). The router
       chooses each pin's access points among those its li1 can reach, and
       in the placer's ``NAND2_STACK`` case each input gets access points
       whose li1 keeps li.3 from every other net
       (``tests/test_place_route.py``).
   * - D9
     - serious
     - Step 1 sized the start at the fitted mu while step 2 fitted mu from the
       start's own rise and fall, so the first cell could not be sized.
     - mu is fitted once from a fixed bootstrap inverter (N 0.42 um, P
       0.84 um, one finger each) and committed.
     - ``tests/cases/bootstrap/CLKINV_1.toml`` holds the bootstrap sizes.
       ``make bootstrap`` draws it and runs ``signoff run`` drc, abutment,
       lvs, lef and logic on it, and all pass. ``make mu`` fits mu = 3.364
       from it on its extracted netlist and commits ``cells/sizes/mu.toml``,
       which ``scant.start`` reads, and ``tests/test_fit.py`` fits it again
       and requires the committed value. The same file's balance check of an
       inverter at beta = mu at FO4 misses (rise 87.76 ps, fall 72.54 ps,
       21.0 % apart against 5 %), so it is a listed expected miss and
       ``own:spec:mu_balance`` on the pending list.

Cases from the second review of the plan
----------------------------------------

The second review of the plan raised two cases against the glitch-free clock
mux (CLKMUX2GF). Both hold against the plan as written. The mux is not built
yet, so each case is carried as a rule the mux must meet and as a row on the
pending list.

Glitches below half supply
~~~~~~~~~~~~~~~~~~~~~~~~~~

The mux pulse row bounds only the width of the narrowest X pulse, and the plan
times every edge at 50 % of VDD. When A0 falls slowly while the enable of A0
is turning on, the AND-OR stage can conduct partly and lift X to about 0.8 V
at a 1.8 V supply before it falls back. The bump never crosses half supply and
the row counts no pulse, yet a following clock cell with a lower threshold can
take it as an edge.

The mux must therefore meet a second row. An excursion of X that leaves a rail
by more than 20 % of VDD and does not complete its swing fails. The bench runs
at the slowest input slew of the Liberty tables and also at light load. This
row is not built yet and stands on the pending list as
``unbuilt:spec:mux_glitch_excursion``.

Recovery and removal of RESET_B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan measures recovery and removal for DIV2 only, and for the mux only
the setup and hold of S. With S at 0 and A0 running, both enables are clear
while RESET_B is low, and the data input of the enable flop of A0 is 1. If
RESET_B is released just as A0 falls, that flop can capture 1, stay at 0 or go
metastable, and a late resolution while A0 is high gives a shortened X pulse.
The Liberty has no arc for this. OpenSTA then reports no violation in your
block, and re-simulating the arcs that exist cannot reveal the missing one.

The mux must have recovery and removal of RESET_B against the falling edges of
A0 and of A1 characterised and written to its Liberty, and the mux bench must
release RESET_B at those limits. This part is not built yet and stands on the
pending list as ``unbuilt:part:mux_reset_recovery_removal``.

Rows of the central-cell review
-------------------------------

Before CLKBUF_4, DLY4 and DIV2 were built, the plan gained their topologies and
starts, and a review worked cases through them with schematic runs at tt and
ss. Its rows go in here as the cell that each one concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - DLY4's window bounded only the worst delay over corners and edges. At
       the rated load (10.8 fF) a candidate with stage 4's P cut from 2 x 0.71
       to 1 x 0.71 um moved the worst edge 4.6 %, inside 5 %, while the tt
       fall dropped 15 % (555 / 533 ps to 591 / 454 ps) and the gap between
       rise and fall grew from 22 to 137 ps, and it was accepted. The plan
       also stated the delay at 6 fF and tt while the loop measured the worst
       corner at the rated load, so the start fell outside its own window.
     - DLY4's stated delay is four figures, rise and fall at tt and ss, of the
       start at the rated load and nominal slew. Each is held between its
       start value and 5 % more.
     - ``python -m scant.stated DLY4 --write`` measures the four figures with
       the bench ``dly4_delay`` (four CLKINV_1 inputs on X, a 0.12 ns ramp on
       A) through ``signoff sim`` on the extracted start, and writes them into
       ``cells/sizes/DLY4.toml`` with the run. The four spec rows
       ``dly4_rise_tt``, ``dly4_fall_tt``, ``dly4_rise_ss`` and
       ``dly4_fall_ss`` bind each figure to its own window at its own corner
       in ``signoff run``, and ``tests/test_stated.py`` holds the rows equal
       to the sizes file. Its cases judge every edge on its own window: swapped
       edges leave both windows, and the review's case (tt fall 15 % shorter
       with the worst edge inside) is outside. ``make proof`` is open
       (sizing loop).
   * - E3
     - moderate
     - CLKBUF_4's start was given as 10 to 11 sites with P split into equal
       fingers of at most 0.86 um, which gives 7 x 0.82 um for stage 2, a
       width that one strip cannot share with stage 1's 0.71 um. Either split
       needs 11 sites (a P row of 4.72 or 4.82 um).
     - A stage of drive k is k unit inverters, 2k P fingers of the unit
       width. CLKBUF_4's start is 11 sites, 1.6 times clkbuf_4.
     - ``scant.start`` writes CLKBUF_4's start as MP1 2 x 0.71 um and MP2
       8 x 0.71 um (``tests/test_start.py``). The placer and router prove
       11 sites, the least that the placement model allows, with no break
       (``reports/layout/CLKBUF_4.txt``, held equal to the record of
       ``make library`` by ``tests/test_solve.py``). ``make compare`` measures 1.60 times
       clkbuf_4's area.

Rows of the layout review
-------------------------

A probe of the placer and router found that a flat model does not scale past
about a dozen devices, and the plan gained folded units, blocks, a routing
start and layout budgets. A review then worked cases through the change. Its
rows are below, each with what covers it now, or "open" where the part it
concerns is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The placer accepted one site wider as soon as that route succeeded,
       after cutting only some orders of the narrower width. DIV2's master
       latch block packed at 8 sites in 8 tries and routed at 9, and its
       record said other orders at 8 sites were not tried, so the least width
       was not proved.
     - A width is the least only when the placement model at the narrower
       width is proved infeasible under the cuts. Otherwise it is the least
       found within that many placements, the report says so, and the cell
       stays on the pending list as ``own:layout:CELL``.
     - ``scant.layout.generate`` keeps a route one site wider as found and
       goes on placing at the narrower width. It calls the width the least
       only when the placement model has no uncut order of the narrower
       width left, and otherwise writes "the least found within N
       placements, not proved" on the report's ``width:`` line. The
       ``placements:`` line gives the count. ``tests/test_solve.py`` covers
       both outcomes with a router that refuses chosen widths. A cell of
       blocks has a line for each block in the same words, and its own width
       is called the least within its partition only when every block's
       width is proved and every narrower order of the blocks was refused or
       proved unroutable (``scant.layout.blocks``).
   * - F2
     - serious
     - With DIV2 in four blocks, the 12-device master routed at its 10th
       placement and the 10-device slave only at its 25th, past the default
       of 12, so DIV2 would not build in CI, and at about a minute a
       placement it would take 35 minutes against a 3-minute budget. The
       loop's estimate also left out layout.
     - DIV2's latches are blocks of at most 6 devices. Larger blocks only
       where they route within two placements. The loop's evaluation
       includes layout, and a poll's candidates run in parallel.
     - ``BLOCKS`` in ``scant/cells/div2.py`` names six blocks of 2 to 6
       devices. ``scant.layout.blocks`` refuses a block of more than 6
       devices unless the topology gives its reason, and gives such a block
       two placements to route in, which ``tests/test_blocks.py`` tests just
       past the limit. DIV2's row of
       ``make layout-bench`` gives its time. The loop is open, because the
       sizing loop is not written yet.
   * - F3
     - serious
     - Blocks routed alone with their own pins cannot be joined: five nets
       cross between DIV2's master and slave, the master's only RESET_B
       point is on the lowest met1 track, and where the slave's RESET_B
       lands a sixth track is needed.
     - Blocks are placed alone and the assembled cell is routed whole, every
       net in one model, after the nets that cross each block boundary are
       counted against the tracks there.
     - ``scant.layout.blocks`` routes a block alone only to choose a
       placement that routes, then abuts the blocks and routes the cell
       whole. The ``BLOCK_PAIR`` case gives its hand optimum, the
       ``CROSSING_OVER`` case is refused by its crossing count without a
       solve, and the ``CROSSING_FULL`` case, whose blocks route alone,
       fails whole with the cell named (``tests/test_blocks.py``). DIV2's
       whole route is in ``make div2-width``, which proved the 4 orders it
       tried unroutable (``reports/layout/DIV2.txt``), so DIV2 routed whole
       is open.
   * - F4
     - serious
     - The CI layout row counted one layout a cell, but CI lays out three
       size sets (the library, the widest fingers, the start sizes of
       ``make proof``), about 46 minutes of core time at the budgets, which
       brought CI to about 63 minutes.
     - The widest set is limited to CLKINV_1, TIEHL and CLKBUF_4, which reach
       every finger limit, each size set is laid out once a run, and the
       budget table is summed again.
     - ``make library`` and ``make widest`` lay each cell out once, in
       parallel, and again only when its sizes or the code that draws it
       change. The tests read the cells from ``build/`` (``tests/drawn_cells.py``)
       instead of drawing them again. The README's CI budget table gives the
       widest set a row of its own from a timed run.
   * - F5
     - serious
     - Keeping beta = mu put the unit inverter's FO4 difference on the
       pending list for good. The stated gain at a single mu gave inverters
       with N at the floor a gain of 0, although the ss slopes let P narrow
       about 11 %. A capacitor load also reports the reverse sense of what a
       tree sees at ss.
     - mu is fitted at both corners and the stated gain uses both. Balance
       gets a spec row per buffer, driving four copies of its own input, at
       5 % of its worst edge, and the kit comparison gives both the
       capacitor and the gate-load difference.
     - Open. mu is fitted at tt only (``unbuilt:part:mu_ss``), the stated
       gains are not computed, and CLKBUF_4's balance row is not a spec row
       yet (``unbuilt:spec:balance_CLKBUF_4``).
