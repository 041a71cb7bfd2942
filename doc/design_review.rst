Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan.
Each row gives the failing case they showed, its severity, the fix now in the design, and the test or
run that covers it. Where that test or run is not built yet, the row says so, and the part is listed in
``signoff/pending``. Row R9 was found later, by the second simulations of ``tests/test_crosscheck.py``,
and is kept here in the same form, as are rows B1 and B2, found by the first timing runs of the routed
block. Rows C1 to C3 come from the change review of the flip-flop's master loop, which was measured
against the alternatives before the flip-flop was built and then went to one reviewer with the
requirements and the changed plan. Rows S1 to S5 come from the change review of the study's figures,
the shipped metastability table and the block's MTBF, which went to one reviewer in the same way.
Row S6 was found after the study was built, with a clock that falls.
Rows T1 to T4 come from the change review of the T0 check, made after the first counts showed that Q of
our flip-flop stays on its old rail while the master is metastable.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The generator read widths and connectivity from the CDL, so a width nudged in the CDL moved layout
       and schematic together, and swapping the A1 and B1 tracks of ``bs_aoi21_x1`` moved each pin with its
       net. A 5 nm nudge on 0.74 um (0.68%) is also inside the 1% LVS tolerance.
     - serious
     - The layout recipe is the layout's own description and the generator never reads the CDL. The width
       fault widens a drawn pair device by at least 2% after snapping, and the aoi21 fault swaps the pin
       labels in the recipe.
     - The ``faults`` check of ``signoff run``: ``tests/faults/aoi21_pin_swap.patch`` swaps the A1 and B1
       labels of ``bs_aoi21_x1`` in its recipe, and ``tests/faults/dff_pair_width.patch`` widens the master
       loop's forward NMOS (MNF) of ``bs_dff_x1`` from 0.64 to 0.66 um (3.1%) in its recipe. Both must fail
       ``lvs``. ``tests/test_draw.py`` checks that drawn gate widths equal the recipe's, and
       ``tests/test_sizing.py`` that the recipe and the CDL carry the widths of the sizing file.
   * - R2
     - A contacted ntap1 needs 0.30 um of diffusion, and with NWell 0.31 um past the row edge its
       enclosure was 0.16 um against NW.e 0.24 um. pSD drawn past VDD made the ntap1 P+, and the ptap1
       implant came within 0.12 um of NMOS diffusion.
     - serious
     - NWell ends 0.39 um past the edge, pSD stops at 4.02 um, NMOS diffusion starts at 0.48 um, and the
       ties sit at fixed heights under the rails.
     - ``tests/test_template.py`` (bounds from NW.e, pSD.c, pSD.d1, pSD.i, pSD.j and the others), and
       ``drc`` and ``abutment`` on ``bs_tap`` in ``signoff run``.
   * - R3
     - The budget assumed eight cores. Counted runs gave about 8 CPU-hours of characterisation, and the
       study at ``ss_0p60V_m40C`` needed microsecond windows. The count is the review's own, and no
       committed command makes it.
     - serious
     - The budget is in CPU time for two and eight cores, characterisation gets 200 CPU-s a corner with
       one model load a process, both edges in one run, steps from the slew, six bisection steps from a
       predicted bracket and leakage from operating points. The sweep and the kit comparison leave CI.
     - ``make bench`` (one corner, measured CPU-seconds a cell and kind of run, and the total against the
       budget) and the stage times that ``make`` prints. Brackets from the nearest computed neighbours,
       one-transient widenings, setup and hold of one Q edge in one session with shared relaxed delays,
       a shorter flip-flop prologue and ``alter`` in place of ``reset`` cut the transients of the
       latch's and flip-flop's setup and hold. Every measured run, with its commit, is listed in
       ``doc/characterisation.rst`` (section Run time). The runs on a machine shared with other
       simulations came out over the budget, and the budget was listed in ``signoff/pending``
       (``budget:characterisation_cpu``). The runs on an otherwise idle machine hold it, so that row
       has left ``signoff/pending``.
   * - R4
     - A 28-site bit pitch less four tap sites leaves 24, while a flip-flop of about 24 devices needs about
       21 sites and a mux2 about 10.
     - serious
     - A 36-site (17.28 um) bit pitch and a tap every second bit, 34.56 um apart, inside LU.a and LU.b.
     - ``tests/test_template.py`` bounds the tap spacing by LU.a and LU.b. ``tests/test_register_bit.py``
       adds the drawn cells of each register bit and a whole tap: 29 sites for slice 0 (``bs_mux2_x1`` 9,
       ``bs_dff_x1`` 18, tap 2) and 20 for slice 1, and a pitch one site below either bit fails.
       ``brickslice.slices`` stops on ties farther apart than LU.a or LU.b allow (``tests/test_slices.py``
       has 84 sites between taps, 19.82 um, passing and 85 sites, 20.06 um, failing), and ``signoff run``
       runs the kit deck on the slice arrays ``bs_slice0_x8``, ``bs_slice1_x8``, ``bs_slices_x8`` and
       ``bs_central_x2`` (``drc``).
   * - R5
     - Bisection to 1 fs lies below the numerical floor of ngspice (t_meta moved 7.6 fs at 1.2 V and 38 fs
       at 0.60 V with the time step alone), and at ``ss_0p60V_m40C`` points near t_meta never resolved in
       a delay-sized window. These figures come from the review's own runs, and no bench in the
       repository reproduces them yet.
     - serious
     - Tight tolerances, a maximum step of about tau/20, a window of at least 25 tau, a three-way outcome
       with one longer retry and then an error, a measured floor, and a least-squares fit over two to three
       decades above ten times the floor.
     - ``make study`` (``python -m brickslice.study tau``) bisects t_meta at every CI corner and for both
       D edges down to the floor at which runs at tau/20 and tau/40 disagree, with reltol 1e-6 and
       trtol 0.01. ``doc/study_tau.md`` gives each floor. At 8305b7a they were 0.0009 to 0.019 fs at
       1.20 V and 0.017 to 2.5 fs at 0.60 V. ``tests/test_tau_fit.py`` covers the fit on synthetic
       data (known tau, jitter of the floor, unresolved points) and ``tests/test_tau_bench.py`` the
       three-way outcome and its retry.
   * - R6
     - Equation 2.10 ignores the node between the feedback inverter and the transmission gate, which gives
       a true tau 1.19 to 1.48 times the two-node estimate, so a band tight enough to expose a factor of 2
       would fail a correct design. The ratios come from the review's own runs, and no bench in the
       repository reproduces them yet.
     - serious
     - The estimate is the dominant eigenvalue of the linearised master loop with every loop node,
       capacitances from an AC analysis at the metastable bias. Equation 2.10 is a hand estimate at one
       point.
     - The locked spec row ``tau_agreement`` (0.71 to 1.4 at every corner) on the ``dff_tau`` bench of
       ``signoff run``, and ``make study``, whose table ``doc/study_tau.md`` gives the estimate, the ratio
       and the hand estimate at every CI corner. At 8509a81 the ratio was 0.92 to 1.00, and at
       ``tt_0p60V_27C`` equation 2.10 gave 8.07 ns against 6.22 ns from the network and 6.15 ns from
       the fit. ``tests/test_estimate.py`` covers the solver.
   * - R7
     - A 0.28 um rail leaves 0.175 um between the rail and a Via1 pad on track 1, under M1.b (0.18 um).
     - serious
     - 0.26 um rails (0.185 um space), and the block's own power grid uses the same width.
     - ``tests/test_template.py`` (the M1.b bound on the rail width, for both outer tracks), and ``routed``
       in ``signoff run``, whose kit DRC runs on the block ``sync2x8`` with its 0.26 um followpins.
   * - R8
     - ``signoff extract`` writes no netlist when layout and schematic differ, so the signoff bench has
       nothing to simulate on the faulty latch. A 20 us hold would also miss the open feedback when cold,
       where the open node needs about 70 ms to move 0.3 V. That time comes from the review's own runs,
       and no committed command reproduces it.
     - serious
     - The fault has two entries, ``lvs`` and our own command that extracts the faulty GDS with the kit's
       KLayout LVS deck and runs the hold-state bench, and the hold lasts 0.1 s.
     - The ``faults`` check of ``signoff run``: ``tests/faults/latch_feedback_contact.patch`` must fail
       ``lvs``, and ``make hold-check`` (``python -m brickslice.checks hold``) must report that the latch holds no value at
       ``ss_0p60V_m40C`` and ``tt_1p20V_125C``. The bench ``benches/latch_hold.sp`` is judged at every CI
       corner by the locked row ``latch_hold``.
   * - R9
     - The latch's setup tables did not follow the stated pass criterion. The characteriser checked that
       Q stays within 10% of the rail from 1.1 relaxed delays on, so with a fast enable Q had to reach 90%
       by then, and at the first point of ``ss_1p20V_27C`` the table held 0.1440 ns (D rising) and
       0.1965 ns (D falling), well above an independent bisection (``doc/checks.rst``, section Second
       simulations). Its relaxed
       delay was taken with the data four delays and one data ramp ahead of the enable's 50% point, which a
       slow enable ramp overlaps. At ``tt_1p20V_27C`` with slews of 0.02 ns (D) and 1.5 ns (G), D rising,
       the table held 0.398 ns where the stated criterion gives 1.044 ns, so that entry was optimistic.
       The table figures are those of the committed Liberty at d8c5c20. The 1.044 ns came from a run
       outside the repository, and no committed command reproduces it.
     - serious
     - The relaxed delay is taken with the enable held open, and the stay window opens one time step
       after Q first comes within 10% of the new rail. The twelve Liberty files were rebuilt with the fix
       (``make lib views`` at 686ef27). The first point of ``ss_1p20V_27C`` now agrees with the
       independent bisection (``doc/checks.rst``), and the slow-enable entry of ``tt_1p20V_27C`` holds
       1.074 ns in the committed Liberty.
     - ``tests/test_crosscheck.py::test_latch_setup_matches_own_bisection`` at the first point of
       ``ss_1p20V_27C`` (within the allowance that ``doc/checks.rst`` gives), and
       ``test_latch_setup_swapped_fails``. The slow-enable entry is compared with a run outside the
       tests only.
   * - C1
     - A series transmission gate inside the master loop adds a node and a resistance to it. On schematic
       loops of 0.64 and 0.84 um devices with nothing else on their nodes, at tt 0.60 V 27 C, tau was 3.6 ns
       for a plain inverter pair, 4.0 ns for a forward and a clocked feedback inverter and 5.6 ns for a
       pair closed by a series gate. These figures come from the change review's own runs, which
       followed one node. Following both loop nodes, with the junctions of the extracted ``bs_dff_x1``,
       ``python -m brickslice.study loops --corner tt_0p60V_27C`` at 25be29a gives 3.26 ns for the
       plain pair, 3.83 and 3.87 ns for the forward and clocked feedback pair, 4.98 and 5.80 ns for the
       pair with a series gate and 7.10 and 7.43 ns for the kit's ``sg13g2_dfrbpq_1`` with RESET_B
       high. The two figures of a loop are for the +1 and -1 mV starts, smaller first, and the plain
       pair gives the same for both.
     - serious
     - The master holds its critical node MX with a forward inverter and a clocked feedback inverter and
       no switch in series, and the slave takes the state of MF through a transmission gate of its own.
     - The divergence bench (``python -m brickslice.study divergence --corner tt_0p60V_27C``) measures
       tau of the extracted ``bs_dff_x1`` with its slave attached (5.79 and 6.07 ns at 25be29a), and
       ``python -m brickslice.study loops`` runs it on the three bare loops and on the kit's
       ``sg13g2_dfrbpq_1``, whose netlist it writes from the kit's CDL. Both are described in
       ``doc/study.rst``, which also notes that the one-node figure quoted for the kit loop with its
       slave is not reproduced. Tau from the clock-to-Q fit of ``make study`` at every CI corner is in
       ``doc/study_tau.md``.
   * - C2
     - The small-signal estimate left the slave out. With the slave behind a 0.15 um gate the fitted tau
       was 4.49 to 4.65 ns at tt 0.60 V 27 C, while tying the slave to the master node gave ratios of 0.59
       to 0.74 and leaving it out 1.20 to 1.32. These figures come from the change review's own runs,
       and no bench in the repository reproduces them yet.
     - serious
     - The linearised network keeps every internal node of the flip-flop with the slave's input gate
       conducting, and a unit test replaces that gate by a short and by an open, whose estimates must
       bracket the real one and the fit.
     - The locked row ``tau_agreement`` at every CI corner, our own row ``tau_bracket`` (the fitted tau
       between the estimates with the gate open and shorted, every CI corner), and
       ``tests/test_estimate.py::test_gate_bracket``, which runs the three estimates on the extracted
       flip-flop at ``tt_0p60V_27C`` (5.01, 6.22 and 8.01 ns for open, drawn and shorted at 8509a81,
       around the fitted 6.15 ns).
   * - C3
     - One 25-tau run of the whole flip-flop at ``ss_0p60V_m40C`` took 1.5 CPU-s, so a tau extraction of
       50 to 60 runs may take 30 to 60 CPU-s and the re-check of five sizing points more than its share.
       The 1.5 CPU-s comes from the change review's own run, and no bench in the repository reproduces
       it yet.
     - minor
     - One extraction is timed before the row is fixed. If it is over, CI re-checks only the two
       load-axis neighbours and the full re-check moves to ``make sizing``.
     - ``make bench`` times the tau fit at ``ss_0p60V_m40C``: 68.5 CPU-s for both edges at 8305b7a,
       so one extraction is within the case above. ``make sizing`` at c36574e re-checked three points
       (the chosen one sits at a corner of the grid) in 195 CPU-s, and it runs outside CI
       (``study:sizing_recheck`` in ``signoff/pending``).
   * - M1
     - Gat.f has no number in the deck.
     - minor
     - The rule table keeps Gat.f as a prohibition, and the generator draws rectangles only.
     - ``tests/test_rules.py`` compares its text with the deck.
   * - M2
     - T0 and MTBF had no independent check, and the two-stage MTBF overflows a double at 1.2 V.
     - minor
     - T0 is checked by a second simulation at one point and MTBF by a hand calculation, and MTBF is
       reported as log10 of years.
     - The T0 check of ``make study`` (``doc/study.rst``, rows T1 to T4) and ``tests/test_t0check.py``.
       ``tests/test_mtbf.py`` checks one and two stages against the formula evaluated directly at one
       point and against the thesis's own figures for one, two and three stages, and an exponent of 1000
       that a direct evaluation cannot take. The report of ``make kit-study`` (``doc/metastability.md``)
       gives log10 MTBF at every CI corner.
   * - M3
     - The sizing sweep had no netlist for a point before it is drawn.
     - minor
     - The sweep runs on the CDL with substituted widths and a stated wiring capacitance.
     - ``make sizing`` at c36574e, whose report ``doc/sizing.md`` states the wiring of ``mx`` and ``mf``
       taken from the extracted netlist, and ``tests/test_sweep.py`` (the widths, the wiring and the
       point's netlist).
   * - M4
     - Tau was evaluated at a corner where it is not largest.
     - minor
     - The sweep runs at the typical corner at 0.60 V and -40 C.
     - ``make sizing`` at c36574e chooses at ``tt_0p60V_m40C`` and reports the same points at
       ``tt_0p60V_27C`` and ``tt_1p20V_m40C`` (``doc/sizing.md``).
   * - M5
     - Leakage from the last transient point read 37.7 pA where the operating point gave 12.7 fA.
       These figures come from the review's own runs, and no committed command reproduces them.
     - minor
     - Leakage comes from operating points, with gmin at 1e-15 S.
     - The ``arcs`` check of ``signoff run`` (three leakage states against ngspice at every corner).
   * - M6
     - A setup or hold point counted as a pass without Q staying at its new value, and the bisection did
       not check that its bracket straddled the boundary.
     - minor
     - A pass also needs Q within 10% of the rail to the end of the window, and the bracket is confirmed
       before bisecting.
     - ``tests/test_bisection.py`` (synthetic pass-fail functions, brackets that do not straddle the
       boundary raise), and the setup and hold items of the ``arcs`` check for ``bs_latch_x1``, where the cell
       works at each value and is disturbed 30% short of it.
   * - M7
     - No Metal1 track was a legal gate-contact position between the diffusions.
     - minor
     - The diffusions stop at 1.65 um and 2.35 um, so track 5 (2.10 um) keeps Cnt.e to both.
     - ``tests/test_template.py`` (the Cnt.e bounds).
   * - M8
     - The slice array had no LEF for signoff to check.
     - minor
     - The slice generator writes a LEF of CLASS BLOCK for each slice array (``build/lef/NAME.lef``,
       committed in ``lef/``), with a pin for every pin of every cell, the rails as VDD and VSS, and the
       other metal as OBS.
     - The ``lef`` check of ``signoff run`` on the four arrays (size, pins on their own nets, all metal
       under a PIN or OBS), and ``rebuilt`` for the committed copies.
   * - M9
     - The loosened-spacing fault would be stopped by the rule unit test before DRC saw it.
     - minor
     - The fault builds with ``make cells`` only.
     - The ``faults`` check of ``signoff run`` (``tests/faults/loosen_cont_space.patch`` must fail ``drc``).
   * - M10
     - Files that only ``make corners`` builds would be compared in CI.
     - minor
     - ``[[rebuilt]]`` names the twelve CI Liberty files one by one.
     - ``rebuilt`` in ``signoff run``.
   * - M11
     - Liberty paths in the locked limits file could not follow the implementation.
     - minor
     - The locked file holds the corners' process, supply and temperature, and the paths stay in
       ``signoff/brickslice.toml``.
     - ``lock`` in ``signoff run``.
   * - B1
     - The first control column of ``sync2x8`` gated slice 1's clock from ``clk0``, after the buffer to
       slice 0, so slice 1 clocked 0.155 ns after slice 0 at ``tt_1p20V_27C`` and the path from slice 0 to
       slice 1 missed its hold by 2.3 ps (``make timing`` on that netlist, which was not committed).
     - serious
     - The clock gate takes ``clk_p``, where the buffer to slice 0 starts, and the latch takes ``clk_n``, so
       both slices get their clock after two stages.
     - ``make timing``, whose worst hold slack at both corners is in ``doc/block_timing.md``.
   * - B2
     - The eight select pins of slice 0 (6 fF each) and the wire across the slice made a 70 fF net on the
       ``load`` port, past the 0.06 pF max capacitance of its assumed ``bs_inv_x1`` driver at both corners
       (``report_check_types`` on that netlist, which the timing stage did not run then).
     - minor
     - Two ``bs_buf_x4`` in the control column drove the select pins of bits 0 to 3 and 4 to 7 (about 49
       and 39 fF in ``make timing`` at ac06c95). Since the load grid scales with drive, ``bs_buf_x4`` is
       characterised to 0.24 pF, and one of them drives all eight. The timing stage stops on any max slew
       or max capacitance violation.
     - ``make timing`` (the electrical checks of ``doc/block_timing.md``).
   * - S1
     - The block's MTBF put the routed slack alone in the exponent, but T0 comes from clock-to-Q timed
       from the capturing edge and the slack has already had the launching flip-flop's clock-to-Q taken
       off. At ``tt_1p20V_27C`` that delay is 0.138 to 0.159 ns against a tau of 47 ps, so the MTBF read 19
       to 30 times low. These figures come from the change review's own runs.
     - serious
     - The settling time of a path is its slack plus the launching flip-flop's clock-to-Q on that path,
       and a unit test gives a path of zero slack e^(t_cq/tau) / (T0 f_data f_clk).
     - ``tests/test_block_mtbf.py`` gives a path of zero slack e^(t_cq/tau) / (T0 f_data f_clk) by hand,
       and a slack of -0.0001 ns and a corner missing from the table fail. ``make timing`` reports each
       synchroniser path and the block in ``doc/block_timing.md``, whose run it names.
   * - S2
     - T0 counted one side of the window. An offset just after t_meta stays unresolved as long as one just
       before it, so the window that fails a synchroniser is twice the capture side's, and a one-sided T0
       overstates MTBF by 2. The second simulation that checked it counted offsets whose clock-to-Q
       exceeds t_s, which on the late side never moves, so it agreed with the wrong T0.
     - serious
     - T0 is the whole width on both sides, as the X-intercept log(T0/2) of section 2.8 gives it, and the
       check counts offsets on both sides of t_meta and for both D edges. Q of our flip-flop does not show
       the late side, so the check counts at the master's critical node (rows T1 to T4).
     - The fit takes T0 as twice the distance at which its line reaches zero, and
       ``tests/test_tau_fit.py`` recovers the whole window T0 from synthetic clock-to-Q. The T0 check of
       ``make study`` at 29644bb (``make views``) counted both sides at ``mx`` (ratios 0.880 to 0.940 at
       ``tt_0p60V_27C``), and ``tests/test_t0check.py`` shows on those counts that the capture side alone
       (0.428 to 0.444) fails.
   * - S3
     - At 1.5 to 2 CPU-s a run, a fit of 50 to 60 runs costs 75 to 120 CPU-s a corner, not 30 to 60, and
       ``signoff run`` would fit again at all twelve corners for the locked row, so CI on two cores came to
       52 to 67 minutes.
     - serious
     - The fit runs once a corner in the ``study`` stage, and the ``dff_tau`` bench reuses a corner's
       record when the netlist and the study's sources hash to the recorded values. The study gets 120
       CPU-s a corner and the sizing re-check runs under ``make sizing``.
     - ``make study`` and the ``dff_tau`` bench of ``signoff run`` at every CI corner, and
       ``tests/test_dff_tau.py``, which shows that a changed netlist or changed sources are simulated
       again and a matching record is not. ``make bench`` times the fit (``doc/study.rst``).
   * - S4
     - Shipping every built corner and the kit's flip-flop in one table made the committed file hold 42
       corners while CI rebuilds 12, and ``make timing`` read a file that only a later stage wrote.
     - minor
     - The shipped table holds our flip-flops at the twelve CI corners and has a ``[[rebuilt]]`` entry,
       the other corners and the kit's cell go into the study report, and the ``study`` stage runs before
       ``timing``.
     - The ``study`` stage runs after ``lib`` and before ``block`` and ``timing`` in ``make`` and writes
       ``build/lib/brickslice_metastability.csv`` (our flip-flop at the twelve CI corners), which
       ``make views`` copies to ``lib/``. Its ``[[rebuilt]]`` entry passed in ``signoff run --only rebuilt``
       after ``make views`` at 29644bb, and ``tests/test_metastability_table.py`` covers the reader.
   * - S5
     - ``tests/faults/dff_pair_width.patch`` widens MNF from 0.64 um, so a sizing study that moves MNF stops
       the patch from applying and the ``faults`` check fails.
     - minor
     - The patch is regenerated with the sizing file, and a unit test applies every fault patch with
       ``git apply --check``.
     - ``tests/test_fault_patches.py`` applies every fault patch with ``git apply --check``, and
       ``make sizing`` writes the patch again at the chosen point (MNF from 0.705 to 0.73 um at c36574e),
       which ``tests/test_sweep.py`` checks for at least 2% after snapping.
   * - S6
     - MTBF applied the master's tau, measured with CLK held high, over all of t_s. With a 50% clock the
       slave resolves the rest with a larger tau.
     - serious
     - Each printed MTBF states that condition.
     - No run lets CLK fall.
   * - T1
     - The check's one settling time was the fitted clock-to-Q at the middle of the fit's grid, where any
       line through the points agrees with the mean of the runs. A tau 10% high moves T0 to 0.54 times
       its value while the prediction at that t_s moves by 1%, and a tau halved by a bug moves T0 886
       times and the prediction 1.12 times, so both pass.
     - serious
     - The check counts at two settling times, the fitted clock-to-Q at 10^1.5 and 10^3.5 floors from
       t_meta (21.7 and 44.7 ns at ``tt_0p60V_27C``), each against its own prediction.
     - ``tests/test_t0check.py`` and the T0 check of ``make study``.
   * - T2
     - Counted at Q within 10% of a rail, the window of our flip-flop was 0.06 to 0.07 of T0 e^(-t_s/tau)
       at ``tt_0p60V_27C``: the slave holds its old value while the master is metastable, so Q stays on
       the old rail on the late side and is between the rails only while it switches. Moved to the
       master's critical node, the count is biased by the delay from the master leaving its band to Q's
       50% crossing and by a metastable voltage off mid-rail: 0.88 to 0.94 at 0.60 V, but 0.45 to 0.75
       at ``tt_1p20V_27C``, where a correct T0 would fail. The failure window that Q shows is one-sided,
       so an MTBF with the two-sided T0 counts twice the failures that Q shows.
     - serious
     - A third count takes Q past half the supply at t_s, the fit's own clock-to-Q, on the capture side
       against (T0/2) e^(-t_s/tau). It reads 0.97 to 1.05 at both supplies. The check gates on it and on
       the master's two-sided count, at 0.60 V only. The count at Q within 10% of a rail stays in as a
       known miss. T0 stays two-sided in the MTBF, as section 2.8 defines it, which errs on the safe side
       by a factor of 2 only while CLK stays high until t_s, and ``doc/study.rst`` says so.
     - ``tests/test_t0check.py`` (the recorded counts, with the Q count an expected failure) and the T0
       check of ``make study``. The 1.20 V bias of the master's count is named in ``doc/study.rst`` and
       not mended.
   * - T3
     - A defect that copied the capture side's boundary onto the other side would read 0.859 and 0.878 at
       ``tt_0p60V_27C`` and pass, and a unit test on recorded counts cannot see it.
     - minor
     - Each side is bisected on its own from t_meta, and the record keeps each side's width. No planted
       patch mirrors a side.
     - Not covered by a fault. ``tests/test_t0check.py`` covers the width of each side on synthetic
       outcomes.
   * - T4
     - A bracket that misses the window, for example a t_meta of the other D edge, reads as a count of
       zero, which looks like the real zero of Q's late side.
     - minor
     - Each bracket end must be settled to its own side's value at t_s, and the count stops otherwise. A
       side that is already settled at t_meta counts zero, which only the known-miss count at Q shows.
     - ``tests/test_t0check.py`` (a bracket end that is not settled fails).

Two suggested findings were not taken. Verilog specify delays from the 1.20 V Liberty were expected to
fail the liberty check at 0.60 V, but the measurement recorded with the review (signoff on kit cells at two
corners) shows that a value inside the range of the arc's tables over all corners is accepted. This is not
measured on our own Liberty yet. A locked limits file was expected to lock the pending list empty, but with
only the limits file locked our own pending rows are accepted (``lock`` passes in ``signoff run`` with the
current ``signoff/pending``).
