Routed block and its timing
===========================

The routed block is ``sync2x8``, the specification's register with a two-stage synchroniser. Slice 0
is an 8-bit register with load enable, a ``bs_mux2_x1`` and a ``bs_dff_x1`` a bit, on ``clk0``.
Slice 1 is a second ``bs_dff_x1`` a bit on the gated clock ``gclk1``, and takes bit i of slice 0
from the row below it. A control column beside the slices holds the rest.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock of both slices
   * - ``load``
     - input
     - slice 0 takes ``d`` at the next rising edge while high and holds otherwise
   * - ``hold``
     - input
     - stops the clock of slice 1 while high
   * - ``d[7:0]``
     - input
     - data, at the bottom edge under its bit column
   * - ``q[7:0]``
     - output
     - slice 1, at the top edge above its bit column

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Instance
     - Cell
     - Function
   * - ``clk_inv``, ``clk_drv``, ``clk_buf``
     - ``bs_inv_x1``, ``bs_inv_x2``, ``bs_buf_x4``
     - clock buffer: ``clk`` to ``clk_n``, ``clk_p`` and ``clk0``
   * - ``load_buf``
     - ``bs_buf_x4``
     - ``load`` to the select pins of all eight bits, which with the wire across the slice come to
       about 70 fF, within the buffer's 0.24 pF (two buffers split them while every cell was
       characterised to 60 fF, design review row B2)
   * - ``run_aoi``, ``tie_hi``, ``tie_lo``
     - ``bs_aoi21_x1``, ``bs_tiehi``, ``bs_tielo``
     - ``run = !hold``, with the AOI's second AND input and its OR input tied. After a fast supply ramp
       the ties need time to settle (``doc/cells.rst``, Tie cells).
   * - ``gate_latch``, ``gate_nand``, ``gate_drv``
     - ``bs_latch_x1``, ``bs_nand2_x1``, ``bs_inv_x1``
     - clock gate: the latch holds ``run`` while ``clk`` is high, and ``gclk1 = clk_p & run_held``

The clock gate takes ``clk_p``, where the buffer to slice 0 starts, so that both slices get their
clock after two stages. With the gate on ``clk0``, slice 1 clocked late enough for the path between
the slices to miss its hold (design review, row B1).

Netlists
--------

``block/sync2x8.v`` is the top, written by hand. ``python -m brickslice.slices`` writes the slices'
module (``build/slices/sync2x8_slices.v``) from the ``[nets]`` tables of ``block/slices/slice0.toml``
and ``slice1.toml`` and the ``module`` and ``wires`` of ``block/slices/sync2x8.toml``, and the
placement of every slice cell, tap and fill (``build/slices/bs_slices_x8.place``).

Flow
----

``block/flow.tcl`` is an OpenROAD script. It reads the views of the same build, never the committed
ones, which is why ``make block`` depends on the built LEF, GDS and typical 1.20 V Liberty. The
Makefile passes its inputs in the environment:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - ``DESIGN``, ``NETLISTS``
     - ``sync2x8``, ``block/sync2x8.v`` and ``build/slices/sync2x8_slices.v``
   * - ``PLACEMENT``, ``SLICE_PATH``
     - ``build/slices/bs_slices_x8.place``, and ``slices``, the slices' instance in the top
   * - ``ROWS``, ``SITES``
     - 2 rows of 274 sites: the slices' 234 (8 bits at their pitch of 29 sites and a closing tap) and a
       control column of 40, with the pitch and tap policy (``BIT_PITCH_SITES``, ``TAP_EVERY_BITS``)
       read from the slices' descriptions
   * - ``TECH_LEF``
     - the kit's ``sg13g2_tech.lef``
   * - ``SITE_LEF``
     - ``build/lef/bs_site.lef``
   * - ``CELL_LEFS``
     - ``build/lef/CELL.lef`` for every folder under ``cells/``
   * - ``LIBERTY``
     - ``build/lib/brickslice_tt_1p20V_27C.lib``
   * - ``TEMPLATE_TCL``
     - ``build/template.tcl``
   * - ``OUT``
     - ``build/block``

``make cells`` writes ``build/template.tcl`` (``brickslice.views.tcl``) from ``template/bs10.toml``,
with the site name and size, the rail width, the Metal1 and Metal2 track pitches and offsets, the
bit pitch in sites and the tap spacing in bits. The script holds no template number of its own.

The flow builds rows of ``bs_site`` and makes the template's tracks on Metal1 to Metal4. It places
every cell of the slice placement at its site and orientation, with status FIRM, and makes the
slices' taps and fill, which no netlist holds. It stops on a line it cannot read, an instance that
the netlist lacks or holds as another cell, or an orientation that differs from its row's. It then
adds a ``bs_tap`` on each tap pitch and at each row's end where the slices leave room, pins the bus
bits at their bit columns, places the control column and fills the gaps with ``bs_fill_x4``,
``bs_fill_x2`` and ``bs_fill_x1`` (largest first).

The flow builds its own power grid, with Metal1 followpins as wide as the rails and a pair of Metal2
straps over each tap column. The kit platform's ``pdn.tcl`` is not used, because its 0.44 um
followpins do not fit the template. It routes on Metal2 to Metal4 with seed 1 and stops with an
error if the detailed router leaves any violation.

After routing, the flow runs OpenROAD's ``check_antennas``. The antenna ratios come from the kit's
technology LEF and the gate and diffusion areas from our cell LEF (``doc/generator.rst``).
``check_antennas`` returns the count of nets only, so the flow reads the pin count from the check's
own report and stops if either count is missing. When any net is in violation, it runs
``repair_antennas -jumper_only``, routes again and checks again. The repair may use jumpers only,
because we have no diode cell and no kit cell may be placed in the block, so a violation that needs
a diode stops the flow. The flow prints each count, and after the last check one line that the
timing report reads, for example:

.. code-block:: text

   antenna check: 0 nets, 0 pins
   antenna violations: 0 nets, 0 pins

It stops with an error when the last check leaves a violation. Note that the OpenROAD on this
machine (26Q2) warns (GRT-0246) and changes nothing when no cell of the library is a CLASS CORE
ANTENNACELL, even with ``-jumper_only``, so for now any violation stops the flow.

``block/merge_gds.py`` reads the routed DEF in KLayout with the kit's layer map and takes every cell
from our own GDS, never from its LEF abstract.

The core is 131.52 x 8.40 um (1104.77 um2), of which the slice array ``bs_slices_x8`` takes 85.4%.
``signoff run`` checks the block with the kit's DRC and LVS and checks that it uses every row cell,
under its ``routed`` check.

Timing
------

``make timing`` takes the routed ODB and the built Liberty of its corners, and runs ``lib`` or
``block`` again only when their inputs have changed. For each corner of ``TIMING_CORNERS`` in the
Makefile it runs ``block/timing.tcl`` once in OpenROAD. The script extracts the block with OpenRCX
and the rules that the kit platform's ``config.mk`` names (``rcx_patterns.rules`` under
``$FLOW_HOME``, a link to ``IHP_rcx_patterns.rules``), writes ``build/block/BLOCK_CORNER.spef``,
reads it with our Liberty of the corner and the block's SDC, and reports the worst setup and hold
path of each path group, the unannotated nets and the constraint warnings. The OpenSTA in this
OpenROAD has modes, which could hold both corners in one run, but its ``set_mode`` does not switch
back to a mode once another has been made, so we run one corner at a time. Extraction takes well
under a second, so each run extracts again.

The script also writes three full reports to ``build/block/``:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Report
     - Holds
   * - ``BLOCK_CORNER_setup.rpt``
     - the worst setup path of every endpoint at the SDC period
   * - ``BLOCK_CORNER_registers.rpt``
     - the worst setup path of every register data pin from a register clock pin, at the SDC period
   * - ``BLOCK_CORNER_reached.rpt``
     - the worst setup path of each path group at the period reached

The SDC (``block/sync2x8.sdc``) picks its clock period from the variable ``corner``:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Corner
     - Period (ns)
     - Clock and input edge (ns)
   * - ``tt_1p20V_27C``
     - 2.0
     - 0.06
   * - ``ss_0p60V_m40C``
     - 80.0
     - 2.4

The clock is on port ``clk`` and is propagated, so the delays of the control column's clock buffer
and clock gate are timed as they are. The other inputs and all outputs have 20% of the period as
external delay, each input is driven by a ``bs_inv_x1`` and each output carries 4 fF. The edge of 3%
of the period keeps the clocked table lookups inside our Liberty grid, because an ideal clock
otherwise has no slew.

The clock gate of slice 1 gives OpenSTA a clock gating check at ``gate_nand``, whose paths fall in
the path group ``gated clock``. The latch ``gate_latch`` is transparent while ``clk`` is low, so
OpenSTA clocks it by the inverted clock, which it names ``clk'``. The paths into and out of the latch
are therefore half-cycle paths, and the report of a path that ends at the latch is followed by its
time borrowing.

Period reached
--------------

The SDC period less the worst setup slack is not the least period that the block meets. A
half-cycle path with a slack s at the period P needs P - 2s, and the port delays and the clock edge
scale with the period. After its reports, ``block/timing.tcl`` therefore bisects on the period. For
each trial period it sets the Tcl variable ``trial_period``, which the SDC takes in place of its own
period, reads the SDC again and takes the worst setup slack of all path groups, the gating checks
included.

The search starts with the SDC period as the upper end, which must meet, and a tenth of it as the
lower end, which must fail. If the SDC period fails, the upper end is doubled, at most three times.
An upper end that never meets or a lower end that meets stops the script with an error. Sixteen
halvings follow, and the period reached is the upper end of the last bracket, which meets. The width
of that bracket is the resolution, 1/65536 of the first bracket. The script prints the first bracket
and the result as two lines, for example these from the log recaptured for the tests
(``tests/cases/block_timing/sync2x8_timing_output.txt``):

.. code-block:: text

   period bracket clk high 2.000000000 slack 0.614014801 low 0.200000000 slack -0.388702775 widened 0
   period reached clk 0.688589478 slack 0.000016764 below 0.688562012 slack -0.000005052 steps 16

Slack is taken from the path ends in full, because their ``slack`` property is rounded to 1e-6 ns.
Note that bisection assumes the worst slack rises with the period. The period reached covers setup
checks only, and our Liberty has no minimum pulse width.

Synchroniser MTBF
-----------------

Each bit of ``sync2x8`` is a two-stage synchroniser. The slice 0 flip-flop is the one that can go
metastable, and its Q has until the setup time of the slice 1 flip-flop of the same bit to settle.
At the SDC period, ``block/timing.tcl`` prints one line for each path from a slice 0 flip-flop's CLK
to the D of the slice 1 flip-flop of its bit, for example:

.. code-block:: text

   synchroniser bit 0 cell bs_dff_x1 launch slices/s0_b0_dff capture slices/s1_b0_dff clock clk q fall clock_arrival 0.267217 q_arrival 0.478108 clock_to_q 0.210891 slack 1.815603

The slack and the Q edge are those of the worst setup path. The clock-to-Q is the delay of the
launching flip-flop's CLK to Q arc for that Q edge, and the arrivals at its CLK and Q pins are
printed with it, so the reader can check that the arc delay is the step on the path to within
5e-6 ns. The line above is bit 0 at ``tt_1p20V_27C`` from the excerpt kept for the tests
(``tests/cases/block_timing/sync2x8_synchroniser_output.txt``). The instances are found by name under ``SLICE_PATH`` (``slices``), and ``SYNC_BITS`` in the
Makefile gives the number of bits the report expects.

T0 in the metastability table counts the settling time t_s from the capturing clock edge, like
clock-to-Q. The slack has already had the launching clock-to-Q taken off, so we take t_s as the
slack plus that clock-to-Q. For a path of zero slack, t_s is the clock-to-Q alone, and the MTBF is
e^(t_cq/tau) / (T0 f_data f_clk). Tau and T0 come from ``build/lib/brickslice_metastability.csv`` for
the launching cell at the corner, the window is the mean of the D rise and D fall windows, f_clk is
one over the SDC period and f_data is a quarter of f_clk. The block fails when any of its bits fails,
so its MTBF adds the failure rates of all eight paths. The figures are given as log10 of years in the
report's Metastability section. These figures apply the master's tau, measured with CLK held high, over
the whole t_s, so they hold only while CLK stays high until t_s. With a 50% clock the slave resolves the
rest of the period with a larger tau, and at 1.20 V the MTBF then falls far short of these figures (one
and two stages at ``tt_1p20V_27C`` and ``ss_1p20V_m40C`` at 500 MHz, and ``sync2x8`` at
``tt_1p20V_27C``).

Report
------

``python -m brickslice.block timing build/timing.log build/block_timing.md --corners CORNER ...
--table build/lib/brickslice_metastability.csv --bits 8 --block-log build/block.log`` reads the log
of the OpenROAD runs, the metastability table and the antenna count from the flow's log, and writes
the report, which ``make views`` copies to
``doc/block_timing.md``. For each corner and clock it gives the SDC period, the worst setup slack
with its path group and path, the period reached and its resolution, and the worst hold slack with
its group and path, followed by the electrical checks, the synchroniser MTBF, the antenna count, the
warnings and the run (command, ``date -u``, commit). The timing figures of the block are given
there and nowhere else.

A path counts for the clock that captures it, and ``clk'`` counts as ``clk`` on its other edge. The
command deletes an earlier report before it reads the log, so a failed run never leaves an old
report in place, and writes the new one under a temporary name that it renames at the end. It
stops without writing when the log is missing, is a folder or is not UTF-8 text, when the report's
folder does not exist, and when:

- a corner is missing or not closed, or a line of the log does not parse,
- a slack does not equal the required less the arrival time,
- a path group is neither a clock nor ``gated clock``, or a path names a clock that is not listed,
- a latch path lacks its time borrowing, or the borrowing's terms do not add up to its limit,
- a clock has no setup or hold path, or any driver is reported without parasitics,
- the search lines are missing, the bracket does not straddle, its upper end does not give the
  reported worst setup slack at the SDC period, or the last bracket is not as wide as its halvings
  leave it,
- the electrical checks (``report_check_types``, max slew and max capacitance against our Liberty)
  are missing or garbled, or any pin breaks one of them,
- a corner has no synchroniser section, a bit is missing, repeated or beyond ``--bits``, a
  synchroniser line does not parse or its clock-to-Q is not the step from its CLK to its Q arrival,
- a synchroniser path has a negative slack, or the table is missing, garbled or has no row of the
  launching cell at the corner,
- the flow's log is missing or holds no antenna count, more than one, a garbled one or any violation.

The report gives the pin with the least slack of each electrical check. Our Liberty sets every
output's max capacitance at the largest load of its tables and no fanout limit.

``tests/test_block_timing_hand.py`` checks one register path of ``sync2x8`` at ``tt_1p20V_27C`` by
hand against our Liberty tables, from slice 0's bit 0 flip-flop through its ``bs_mux2_x1`` back to
its own D, and the period reached at the same corner against the terms of its worst path. It keeps
the two checks of a capture and a launch path on the earlier block ``rowmix``, which cover the port
driver and the falling-edge launch.
