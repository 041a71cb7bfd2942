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

Tap and fill
------------

``bs_tap`` holds the well and substrate ties that the logic cells leave out (``doc/tech.rst``). The
fill cells ``bs_fill_x1``, ``bs_fill_x2`` and ``bs_fill_x4`` hold only what every cell carries
across its sides: the rails, NWell and pSD.
