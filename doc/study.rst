Flip-flop tau, first look
=========================

The flip-flop's master loop holds its critical node ``mx`` with a forward inverter onto ``mf`` and a
clocked feedback inverter back, with no switch in series. Its resolution time constant (tau) is what
the sizing study will trade against delay and power. The study itself (the tau fit from clock-to-Q,
the small-signal estimate, the sizing sweep and MTBF) is not built yet, and ``signoff/pending``
lists its parts. What exists is a first look, the divergence bench of ``brickslice.study``.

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
     - not recorded

The run times were taken on a machine shared with other simulations.

The kit row is not reproduced by any committed command. It was recorded in b8f4549 from a netlist
converted for ngspice outside the repository (the kit's schematic netlist with its devices as ``X``
lines, no ``m`` or ``ng``, under ``build/kit/``), and no committed script makes that netlist. An
earlier one-node figure of 5.3 ns for the kit loop with its slave is not reproduced by this bench,
which gives the kit row above with the slave's transmission gate conducting.

Our slave's input gate is still at the latch's width (``cells/bs_dff_x1/sizing.toml``), which the
sizing study will revisit.
