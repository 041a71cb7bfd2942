Cells
=====

The library is a small set of static, non-ratioed CMOS cells on our own template, so every cell
keeps working at 0.60 V in the slow corner. The README lists each cell with its function, its
width in sites and the nearest kit cell. Each cell folder (``cells/NAME/``) holds the layout recipe,
the CDL schematic, a functional Verilog model and the Liberty function with the cell's kind
(``function.toml``).

Buffer
------

The x4 buffer is an input inverter (MNI, MPI) that drives a four-finger output stage (MNO, MPO) on
the inner net n1. On a falling X, MPI alone charges the eight output gates, so it is two 0.82 um
fingers wide, on either side of one n1 drain to keep the junction on n1 small. One finger that wide
does not fit the PMOS diffusion (1.37 um at most), which is why the cell takes 8 sites rather than
7. MNI keeps one 0.74 um finger under the second MPI finger and shares its VSS diffusion with the
output stage, so each row stays one diffusion run.

Latch
-----

The latch is the robust latch of the lecture "Fundamentals of VLSI Design: Basic Sequential
Elements" (slide "Robust Latches"). It has an input inverter, a transmission gate onto the storage
node SN, a forward inverter, a clocked feedback inverter that drives SN while G = 0, an output
inverter and a local enable inverter. No device fights another, so it writes at 0.60 V in the slow
corner. The feedback drives SN through contacts of its own, apart from the transmission gate's,
which is what the latch's feedback fault removes (``doc/checks.rst``, section Latch hold check).

Flip-flop
---------

The flip-flop is a master latch, transparent while CLK = 0, and a slave latch, transparent while
CLK = 1, each with a forward inverter and a clocked feedback inverter, behind a two-inverter local
clock buffer (CN = !CLK, CP = CLK). Its layout packs both latches into one diffusion run. The input
gate and the master's clocked feedback share the MX diffusion, and the master's forward inverter
and the slave's input gate share MF, so the slave adds no diffusion of its own to the master nodes.
CN crosses each pair of split gates in poly, and CN and CP reach the four pairs on Metal2 jumpers on
tracks 3 and 7. MX and SX cross their loops on Metal2 on track 5, and MF and SF come back on Metal1
on track 4.

The clock jumpers stay off tracks 4 and 6 to keep them away from MX. The wiring capacitors on
``mx`` in the netlist that ``signoff extract`` writes add up to the following:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Clock jumpers
     - MX in all (fF)
     - MX to CN and CP (fF)
     - Run
   * - tracks 3 and 7
     - 1.66
     - 0.91
     - ``signoff extract`` at a9bf1e5
   * - tracks 4 and 6
     - 2.01
     - 1.23
     - ``signoff extract`` at 0ccc0cb, before c9a700f moved the jumpers

The extracted netlist names the inner nets after the schematic in lower case (``mx``, ``mf``,
``sx``, ``sf``, ``cn``, ``cp``, ``mny``, ``mpx``, ``sny``, ``spx``), so a testbench reaches the
master nodes without layout labels.

The widths that set the master loop's tau are named in ``cells/bs_dff_x1/sizing.toml``: the forward
inverter (MNF, MPF), the clocked feedback inverter (MNB1, MNB2, MPB1, MPB2), the devices whose
diffusion loads MX and MF (the input gate MNT, MPT and the slave's input gate MNS, MPS) and the
slave loop behind that gate. ``make sizing`` writes the file at the point of least MPDP
(``doc/sizing.md``), and the CDL and the recipe carry the same widths, which the sizing check makes
sure of (``doc/checks.rst``). The two devices of each clocked stack have one width, because their
uncontacted diffusion takes no width step, and the sizing check refuses a file that gives them two.

Multiplexer
-----------

The multiplexer drives an inner node MB from two clocked inverters, one of A0 that conducts while
S = 0 and one of A1 that conducts while S = 1, and an output inverter turns MB into X. A select
inverter makes SB. Every device is static and non-ratioed, and no stack is taller than two, so it
switches at 0.60 V in the slow corner, and X never hangs on a transmission gate. Its S arc is
non-unate, and the characteriser writes it as such (``doc/characterisation.rst``).

The diffusion order is SB, the select inverter, the A0 stack, MB shared by both stacks, the A1 stack
and the output inverter, with no break. The enable gates of the two stacks sit on either side of MB
as split columns. S joins them in GatPoly under the MB stripe and reaches the select inverter on
Metal1 on track 6. SB runs on Metal1 on track 3 and crosses MB on a Metal2 jumper on the same track,
and MB reaches the output inverter on Metal1 on track 7.

A first simulation of the extracted netlist at ``ss_0p60V_m40C`` with 5 fF on X showed X following
A0 and A1 in all eight input states. Its delays are not reproduced by any committed command, because
the deck was not committed (the figures came in with 4e239d6):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Path
     - X rising (ns)
     - X falling (ns)
   * - A0 to X, S = 0
     - 5.3
     -
   * - A1 to X, S = 1
     - 5.1
     -
   * - S to X, A0 = 1 and A1 = 0
     - 6.3
     - 6.9

The characterised delays are in the Liberty files under ``lib/``.

Tie cells
---------

Each tie cell is a cross-coupled pair of two devices, so no gate sits on a rail. In ``bs_tielo`` the
PMOS MP0 takes its gate from L_LO and pulls the inner node X to VDD, and X holds the NMOS MN0 on,
which pulls L_LO to VSS. ``bs_tiehi`` is the mirror, with MN0 holding X at VSS and X holding MP0 on.
Both devices of a tie are on with no voltage across them, so no channel leaks from rail to rail, and
a tie leaks far less than the inverter when hot. The committed Liberty at ``tt_1p20V_125C`` (from
``make views`` at 5f9887a) gives at most 50 pW for a tie against 2.4 nW for ``bs_inv_x1``. The two gates of the tie's only gate column carry
different nets, so the column is split, with X on track 4 and L_LO on track 6 in ``bs_tielo`` (the
other way round in ``bs_tiehi``).

A tie has no start-up path, so after a fast supply ramp its output can sit near mid-supply until its
own devices resolve it, which is slow when cold at 0.60 V. At ``ss_0p60V_m40C`` after a 10 ns supply
ramp, ``sync2x8`` gives wrong outputs in its first cycles, so the block must not be relied on until the
ties have settled.

Tap and fill
------------

``bs_tap`` holds the well and substrate ties that the logic cells leave out (``doc/tech.rst``). The
fill cells ``bs_fill_x1``, ``bs_fill_x2`` and ``bs_fill_x4`` hold only what every cell carries
across its sides: the rails, NWell and pSD.

Datasheets
----------

Every cell has a one-page datasheet, ``doc/datasheets/CELL.md``, with a picture of its layout,
``doc/datasheets/CELL.svg``, beside it. ``make datasheets`` writes both with
``python -m brickslice.views datasheets`` into ``build/datasheets/`` and copies them to
``doc/datasheets/``. The target is not part of ``make`` or CI, because the pages also quote
``doc/comparison.md`` and ``doc/metastability.md``, which come from ``make compare`` and
``make kit-study``. It does bring the cells' GDS and LEF and the three Liberty files it reads up to
date first, so the commit on a page's first line is the one its built figures come from. After a
change to a cell, run ``make datasheets`` and commit the pages with the cell.

A page holds the sections below. Every corner-based table has a row for ``tt_1p20V_27C``,
``tt_0p60V_27C`` and ``ss_0p60V_m40C``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Section
     - Contents and source
   * - first lines
     - the command and commit, the cell's function from ``cells/CELL/function.toml``
   * - Ports
     - pins, direction and use from the LEF, input capacitance from the Liberty at
       ``tt_1p20V_27C`` and ``tt_0p60V_27C``
   * - Size and layout
     - width in sites of ``bs_site``, size and area from the LEF, and the picture
   * - Delay, slew and energy
     - every arc, rise and fall of the output, from the Liberty
   * - Leakage
     - ``cell_leakage_power`` and the least and greatest state
   * - Setup, hold and clock-to-Q
     - latch and flip-flop only, from the Liberty
   * - Metastability
     - flip-flop only, tau, T0 and log10 MTBF of one and two stages
   * - Purpose and rail bench
     - tap and fill cells only, instead of the three logic sections
   * - Against the kit
     - the cell's summary row of ``doc/comparison.md``, with the run that made it
   * - Run
     - the file that each group of figures is read from and the target that writes it

Each Liberty figure is a table entry taken exactly at a grid point, never interpolated. Delay,
slew and energy are read at the third point of the slew and load grids, which is an input slew of
0.2 ns at 1.20 V and 1.5 ns at 0.60 V and a load of 12 fF. Setup and hold are read at the middle of
the three-point constraint grid, which gives the same slews for data and clock. A table that lacks
the point stops the page, so a later grid that scales the load with drive will show up here first.

The flip-flop's tau and T0 come from ``lib/brickslice_metastability.csv``. Its MTBF is computed with
the metastability report's own evaluation (``brickslice.study.report.evaluate``) at the report's
stated clock and data rates, from that tau and T0 and the report's setup and clock-to-Q of the tau
bench. The page stops when a computed MTBF differs from the report's printed one by more than
0.015, which covers the report's rounding to two decimals, so a table and a report from different
runs cannot end up on one page.

A tap or fill cell has no logic, so its page says what the cell is for and which signoff bench
stands in for logic checks. The bench is traced from the cell's ``[[cell]]`` row in
``signoff/brickslice.toml`` to its deck, the instance of the cell in it and the supply that feeds
only that instance, the current that the deck prints, and the ``[[spec]]`` row that limits it. For
``bs_fill_x1`` that is the instance ``xfill`` of ``benches/rails.sp`` and the spec ``fill_rails``,
at most 1 pA.

The picture is the cell's GDS clipped to its prBoundary, drawn by gdstk at 40 SVG units a
micrometre with a pad of 10 units, so the labels on the rails stay whole. The pin copies of Metal1
(datatype 2) are left out, because they repeat the Metal1 of the pins. gdstk names each polygon by
its memory address, and those ids are removed, so two runs write the same file. The pictures take
1.3 kB (``bs_fill_x1``) to 12 kB (``bs_dff_x1``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Layer
     - Drawn as
   * - NWell, pSD
     - pale blue and pale yellow washes
   * - Activ
     - green
   * - GatPoly
     - red
   * - Cont, Via1
     - black and purple squares
   * - Metal1, Metal2
     - translucent blue and orange
   * - prBoundary
     - black outline

The command stops with the cell and the file named when a Liberty file is missing, a cell is missing
from one, a comparison row is missing or garbled, or the metastability table lacks a corner. The
report check (``doc/checks.rst``) requires a page and a picture for every cell, and
``tests/test_datasheets.py`` checks the sections and corners of the pages, one delay against its
Liberty entry, and that each picture's shapes span exactly the cell's LEF size.
