Flip-flop tau, first look
=========================

The flip-flop's master loop holds its critical node ``mx`` with a forward inverter onto ``mf`` and a
clocked feedback inverter back, with no switch in series. Its resolution time constant (tau) is what
the sizing study will trade against delay and power. The study itself (the tau fit from clock-to-Q,
the small-signal estimate, the sizing sweep and MTBF) is not built yet, and ``signoff/pending``
lists its parts. What exists is a first look, the divergence bench of ``brickslice.study`` and
its runs on bare loops and on the kit's flip-flop.

Divergence bench
----------------

``python -m brickslice.study divergence --corner CORNER`` measures tau of the master loop on the
netlist that ``signoff extract`` writes (``build/extracted/bs_dff_x1.spice``). CLK is held high and
D low, so the clocked feedback closes the loop of ``mx`` and ``mf``, and the slave hangs on ``mf``
through its open transmission gate.

The metastable bias is found first. A DC source forces ``mx``, and a bisection over 10% to 90% of
vdd finds the voltage at which that source carries no current, so the feedback inverter returns
what it is given. ``mf`` takes its bias from the same operating point. The transient then starts
``mx`` 0.5 mV above its bias and ``mf`` 0.5 mV below (and the other way round), and tau is the time
in which the imbalance (``mx`` less its bias, minus ``mf`` less its bias) grows from 10 to 100 mV,
divided by ln 10.

The transient runs with reltol 1e-6 and a maximum step of a 4000th of its window (100 ns unless
``--window`` says otherwise, which must be a positive number of ns). A run whose imbalance shrinks,
changes sign or stays under 100 mV in the window stops with an error, as does a tau shorter than 20
maximum steps. Because ngspice cannot connect a source to a net inside a subcircuit, the bench
simulates a copy of the netlist with the two nodes added as ports, written next to its runs under
``build/metastability/CELL/CORNER/``. Another cell can be measured with ``--netlist``, ``--cell``,
``--critical`` and ``--forward``, and any input other than CLK and D must be held high with
``--high`` (RESET_B of the kit's ``sg13g2_dfrbpq_1``, say).

Results
-------

The bench prints the bias of both nodes and, for each sign of the starting imbalance, tau and the
wall time of the run. Our own rows come from this command at a9bf1e5, at ``tt_0p60V_27C`` with the
default window and at ``ss_0p60V_m40C`` with ``--window 8000``, on a netlist drawn and extracted at
the same commit. They equal the figures first recorded in b8f4549.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 12 12 12

   * - Netlist
     - Corner
     - Bias of ``mx``, ``mf`` (V)
     - Tau, +1 mV start (ns)
     - Tau, -1 mV start (ns)
     - Run (s wall, +1 and -1 mV)
   * - ``bs_dff_x1``, extracted
     - ``tt_0p60V_27C``
     - 0.310721, 0.312962
     - 5.793
     - 6.065
     - 1.2, 1.1
   * - ``bs_dff_x1``, extracted
     - ``ss_0p60V_m40C``
     - 0.308051, 0.309287
     - 746.2
     - 770.9
     - 1.3, 1.1
   * - kit ``sg13g2_dfrbpq_1``, schematic (net6, net4, RESET_B high)
     - ``tt_0p60V_27C``
     - 0.310927, 0.307636
     - 7.100
     - 7.425
     - 1.5, 1.2

The run times were taken on a machine shared with other simulations.

The kit row comes from ``python -m brickslice.study loops`` at 25be29a (see Bare loops below), which
writes the kit's netlist to ``build/study/loops/kit/`` and measures it with RESET_B held high. Its
run times come from the divergence command at the same commit on that netlist (``--netlist
build/study/loops/kit/sg13g2_dfrbpq_1.spice --cell sg13g2_dfrbpq_1 --critical net6 --forward net4
--high RESET_B``). Both give the bias and tau first recorded in b8f4549 from a netlist converted
outside the repository. An earlier one-node
figure of 5.3 ns for the kit loop with its slave is not reproduced by this bench, which gives the kit
row above with the slave's transmission gate conducting.

Our slave's input gate is still at the latch's width (``cells/bs_dff_x1/sizing.toml``), which the
sizing study will revisit.

Bare loops
----------

``python -m brickslice.study loops [--corner CORNER]`` runs the same bench on three bare loops and on
the kit's ``sg13g2_dfrbpq_1``, at ``tt_0p60V_27C`` unless ``--corner`` names another corner. The loops
are written by ``brickslice/study/loops.py`` to ``build/study/loops/netlists/`` and have only VDD and
VSS as ports, so the bench places them with no input held. Their runs go to
``build/study/loops/CORNER/CELL/``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 10

   * - Cell
     - Loop of ``mx`` and ``mf``
     - Devices
   * - ``loop_pair``
     - two inverters
     - 4
   * - ``loop_clocked``
     - a forward inverter and a clocked feedback inverter, its clocked devices' gates tied on
     - 6
   * - ``loop_gate``
     - two inverters, the second driving ``mx`` through a transmission gate tied on (its other side
       is ``mb``)
     - 6

Every NMOS is 0.64 um wide and every PMOS 0.84 um, both 0.13 um long, with nothing else on the loop
nodes. The drain and source areas and perimeters are those of the matching devices in Magic's
extraction of ``bs_dff_x1`` at b613709: the master's forward inverter for every inverter, its clocked
feedback for the clocked inverter and its slave gate for the series gate. They are written out in
``JUNCTIONS`` of the loop writer, so a change of the flip-flop's layout does not move them.

The kit's netlist is written by ``python -m brickslice.study kit-netlist CELL ... [--out FOLDER]``
from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`` (``build/kit/`` by
default, ``build/study/loops/kit/`` when the loops command calls it). Every MOSFET becomes an ``X``
instance of ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with its ``w``, ``l``, ``ng`` and ``m``, after a
check that the kit's model subcircuits take these parameters. Any other device or parameter, a cell
that is not in the CDL and a missing CDL stop the writer with an error that names them. Kit netlists
are build output and are never committed.

The rows below come from ``python -m brickslice.study loops`` at 25be29a, whose kit row is in the
table of the flip-flop above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14

   * - Loop
     - Bias of the critical and forward node (V)
     - Tau, +1 mV start (ns)
     - Tau, -1 mV start (ns)
   * - ``loop_pair``
     - 0.310832, 0.310832
     - 3.260
     - 3.260
   * - ``loop_clocked``
     - 0.310713, 0.312967
     - 3.873
     - 3.833
   * - ``loop_gate``
     - 0.310832, 0.310832
     - 4.979
     - 5.801

Note that the series-gate loop gives a tau 17% longer for the -1 mV start than for the +1 mV start.
Its third node ``mb`` is not set by the bench and starts at the operating point that the forced
``mx`` and ``mf`` give it, and which of this and the large-signal growth in the 10 to 100 mV band
causes the difference has not been measured. The ranking of the loops is the one that row C1 of the
design review gives.
