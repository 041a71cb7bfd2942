Checks of our own
=================

``signoff run`` judges what we build, but a few things lie outside what it can see. It writes no
netlist for a layout that does not match its schematic, it compares some Liberty figures only as a
sum or a margin, and it does not know where the flip-flop's widths come from. The checks in
``brickslice.checks`` cover those gaps, each as a command or a test:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - Command
     - Run by
   * - latch hold state on the layout's own netlist
     - ``python -m brickslice.checks hold``
     - ``make hold-check``
   * - flip-flop widths against the sizing file
     - ``python -m brickslice.checks sizing``
     - ``tests/test_sizing.py``
   * - second simulations against the committed Liberty
     - ``brickslice.checks.crosscheck``
     - ``tests/test_crosscheck.py``

Latch hold check
----------------

``benches/latch_hold.sp`` stores a value in two latches (one of each level), closes them, holds D at
the opposite level for 0.1 s and prints ``q_drift_pct``, the larger drift of Q as a share of vdd.
``signoff run`` judges it at every CI corner against the locked row ``latch_hold`` (at most 10%).
The bench integrates with Gear, because trapezoidal steps across the closing edge can throw a loop
without wiring capacitance into its other state.

``signoff extract`` writes no netlist for a layout that does not match its schematic, so the latch's
feedback fault (``tests/faults/latch_feedback_contact.patch``) would leave signoff's bench nothing to
simulate. ``make hold-check`` therefore runs the same bench on the netlist that the kit's KLayout LVS
deck extracts from ``build/gds/bs_latch_x1.gds``, which it writes whatever the match, at
``ss_0p60V_m40C`` and ``tt_1p20V_125C``. That netlist has no ties, so its transistor bodies are
joined to the rails, as the taps of a row would join them. The command prints the drift at each
corner and exits 1 when the latch holds no value at either of them, which the fault must make it
do (design review, row R8). The runs are kept under ``build/hold/``.

Sizing check
------------

The widths that set the flip-flop's tau are named in ``cells/bs_dff_x1/sizing.toml``, in four
groups (``forward``, ``feedback``, ``load`` and ``slave``, see ``doc/cells.rst``). Both the CDL and
the recipe carry them. ``python -m brickslice.checks sizing`` stops when either file differs from the
sizing file by a nanometre or more. It also stops when the sizing file lacks one of the sixteen
devices, names one under another group or names any other device, gives a width that is not a finite
positive number, or gives the two devices of a clocked stack (MNB1 and MNB2, MPB1 and MPB2, MNSB1 and
MNSB2, MPSB1 and MPSB2) two widths, with the file and the group and device named.

Second simulations
------------------

``signoff run`` compares only the sum of a pin's rise and fall energy, and checks setup and hold by
working at the value and failing 30% short of it, so a swap of the two edges would pass it.
``tests/test_crosscheck.py`` compares the committed Liberty with simulations of our own, at one point
each, and fails when the two edges are swapped. The check also demands that the two measured edges
differ by more than twice the allowance, so a swap cannot pass unseen.

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18 9 9

   * - Figure
     - Point
     - Liberty (rise, fall)
     - Own simulation (rise, fall)
     - Allowance
     - Recorded in
   * - ``bs_inv_x1`` internal energy (pJ)
     - ``tt_1p20V_27C``, slew and load index 2
     - 0.0039547, -0.000493209
     - 0.0039813, -0.0004949
     - 0.0001
     - 686ef27
   * - ``bs_inv_x1`` internal energy (pJ)
     - ``tt_0p60V_125C``, slew and load index 2
     - 0.000947967, -0.000110506
     - 0.0009584, -0.0001097
     - 0.00003
     - 686ef27
   * - ``bs_latch_x1`` setup of D against G falling (ns)
     - ``ss_1p20V_27C``, both slews 0.02 ns
     - 0.106384, 0.121985
     - 0.10668, 0.12233
     - 0.0043
     - 686ef27
   * - ``bs_dff_x1`` leakage with CLK low and D high (pW)
     - ``tt_1p20V_27C``, Q low and Q high
     - 457.747, 349.582
     - 457.747, 349.582
     - 10
     - 3de88f9

The Liberty column is read from ``lib/`` as ``make views`` wrote it at 5f9887a. The own column was
recorded with the test in the commit named. The test computes it again at every run but does not
print it. The latch's setup allowance is worked out in the test, as its own bisection's resolution
and the characteriser's first-point resolution added to 0.003 ns.

The own energy bench takes leakage from an operating point in each state and the load's share from a
current probe in series with the load. The hot 0.60 V corner is there because leakage over the
200 ns window outweighs the falling edge's energy there. The own setup bisection reads the waveform
of Q and applies the criterion of ``doc/characterisation.rst`` in Python.

``signoff run`` leaves out the flip-flop's leakage in the states that its own operating point loses
(its report says so), so our leakage is compared at two states that differ only in the stored value.
The own bench sets that value with nodesets on the inner nets worked out from the schematic (the open
master at MX = D, the slave at SX = !Q), where the characteriser writes it in a transient, and it
fails when Q does not sit at the stored value. Both take the same operating-point analysis, so the
agreement shows that each state carries its own label, not that the operating point is accurate.
