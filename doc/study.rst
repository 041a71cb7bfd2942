Flip-flop metastability study
=============================

The flip-flop's master loop holds its critical node ``mx`` with a forward inverter onto ``mf`` and a
clocked feedback inverter back, with no switch in series. Its resolution time constant (tau) sets
the MTBF of a synchroniser, and it is what the sizing study trades against delay and power. Tau
and T0 are fitted from clock-to-Q against the D offset at every CI corner, as section 2.8 of "Design
and Analysis of Metastable-Hardened, High-Performance, Low-Power Flip-Flops" does, and the
divergence bench below gives a first figure that sets the fit's numerics. The fit is checked
against a small-signal estimate of the whole flip-flop at every corner, and the sizing sweep picks
the master loop's widths. Setup and hold come from the Liberty's own bisection, a second simulation
checks T0, and the MTBF of one flip-flop, of a two-stage synchroniser and of the routed block is
reported from these figures.

Tau and T0 from clock-to-Q
--------------------------

``make study`` runs ``python -m brickslice.study tau`` on ``build/extracted/bs_dff_x1.spice`` at the
twelve CI corners and writes a record a corner to ``build/study/CORNER.json`` and the table
``build/study_tau.md``, which ``make views`` copies to ``doc/study_tau.md``. Both D edges are
measured, each in one ngspice session that moves the D edge with ``alter`` and runs the transient
again, and the sessions of all corners share a thread pool with one worker a core.

The bench places the cell between ideal supplies with 4 fF on Q. CLK and D are straight ramps whose
20% to 80% time is the second slew of the characterisation grid (0.06 ns at 1.20 V, 0.4 ns at
0.60 V). CLK starts low, so the master follows D, and an initial condition on the slave's nodes
``sx`` and ``sf`` starts Q at the value that the D edge leaves. The rising CLK edge that follows
is the capturing edge and the reference of every time below. It comes two relaxed delays and both
ramps after the start, so the earliest D edge of the bisection starts one relaxed delay in, once the
slave has settled from its initial condition. Without that wait, a D edge starting at exactly
0.15 ns stopped ngspice with a time step too small at ``tt_1p20V_m40C`` (``make views`` at b56fe71). The offset is the time of D's 50%
point less that of the capturing edge, so offsets below t_meta capture the new value and offsets
above it keep the old one. The relaxed clock-to-Q is the slower edge's delay with D half a settling
time ahead of the clock (the grid's 6 ns at 1.20 V, 200 ns at 0.60 V).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Tolerances
     - reltol 1e-6, trtol 0.01, abstol 1e-15 A, vntol 1 nV, Gear integration
   * - Maximum step
     - tau/20, with tau from the divergence bench, and tau/40 for the floor
   * - Window
     - 30 divergence taus after the capturing edge, and at least 25 fitted taus
   * - Outcome
     - Q at the end of the window within 10% of vdd of the new value (captured), of the old value
       (failed), or of neither (unresolved)
   * - Unresolved run
     - repeated once in a window twice as long, then an error that names the corner and the offset
   * - Start
     - Q must stay within 10% of vdd of the old value until the capturing edge

The truncation-error tolerance trtol is 0.01, where ngspice's default is 7, because the step during
the clock and data edges is set by the truncation error and not by the maximum step. With larger
values, clock-to-Q against offset at ``ss_0p60V_m40C`` jumped between neighbouring offsets in runs
made while the bench was written. Those runs are not reproduced by a committed command.

t_meta is found by bisection from a bracket of one relaxed delay either side of the capturing edge.
Both ends must straddle t_meta at both maximum steps, or the study stops. From the 18th halving on, the
ends of the bracket are also run at tau/40 every fourth halving. While they agree, t_meta at the
finer step lies in the same bracket. Once one disagrees, the bracket is halved three more times, t_meta
at the finer step is bisected to the same width, and the floor is the distance between the two. The
bisection stops there, and t_meta is the middle of its last bracket.

Clock-to-Q is then run at 13 distances before t_meta, four a decade over three decades from ten
floors up, at tau/20. A least-squares line of clock-to-Q against the log of the distance gives tau
as its slope. Section 2.8 writes the line as clock-to-Q = tau ln(T0 / (2 distance)), whose zero lies
at T0/2, so T0 is twice the distance at which the line reaches zero and is the whole window on both
sides of t_meta. Where the line is not straight, that section takes the largest slope, so the
slope of each decade is reported as well. Unresolved points are left out of the fit. A failed run
before t_meta, a clock-to-Q that does not fall as the distance grows, or settled points that span
fewer than two decades stop the study. The worse tau of a corner is the larger of the two edges'.

``tests/test_tau_fit.py`` recovers a known tau and T0 from synthetic clock-to-Q, also with jitter of
the floor's size and with unresolved points, and covers each failing case above, the floor found at
two steps, and both orders of the edges and of the decades where the larger is taken.
``tests/test_tau_bench.py`` covers the sources, the outcome and its retry, and the deck with a
scripted session.

Small-signal estimate
~~~~~~~~~~~~~~~~~~~~~

``brickslice/study/estimate.py`` linearises the extracted flip-flop at the master's metastable bias
and takes tau from the dominant eigenvalue of the network. CLK is held high, D low and the rails at
their levels, and Q carries the bench's 4 fF. A DC source breaks the loop at ``mx``, and a bisection
finds the voltage at which it carries no current, so the loop returns what it is given. Every other
node takes its operating point from that bias.

Every internal net of the extracted cell and Q is then a node of the network: ``mx`` and ``mf``, the
inner nodes of the clocked feedback stacks, the clock buffer's outputs, the slave's input and
storage nodes and their stacks. Each node is held at its bias by a DC source, and one source at a
time drives 1 V of AC while the AC currents of all sources are read. The currents give the
admittance matrix Y. Well below the network's poles Y = G + jwC, so its real part gives G and its
imaginary part over w gives C. The frequencies are 0.01 and 0.02 over the divergence tau, and G and C
must agree between them (to 1e-4 of the largest conductance and 1e-3 of the largest capacitance),
or the estimate stops with an error that the frequency is too close to a pole. Tau is 1/lambda for
the largest real eigenvalue lambda of -C^-1 G. PSP's operating-point capacitances are not used,
because they hold only the intrinsic part.

The same estimate is taken with the slave's input gate (the devices between ``sx`` and ``mf``) left
out and with ``sx`` joined to ``mf``. The two bracket the drawn gate, whose partial shielding of the
slave is what an estimate without it misses. The ratio of the larger fitted tau to the estimate is
``tau_ratio``, which the locked row ``tau_agreement`` holds between 0.71 and 1.4 at every corner, and
our own row ``tau_bracket`` requires the fitted tau to lie between the estimates with the gate open
and shorted.

The hand estimate is equation 2.10 of section 2.6 for the master pair, (C_Q + 4 C_M) / (g_m - 1/R).
Here g_m is the sum of the forward inverter's NMOS and PMOS g_m from the operating point, C_M the
capacitance between ``mx`` and ``mf``, C_Q the rest of their capacitance and 1/R their own
conductance, each the mean of the two nodes from the same G and C.

``tests/test_estimate.py`` recovers tau = C/(g_m - g) of a two-node pair with known values, with and
without a capacitance between its nodes, and the hand estimate of the same pair. A network without a
positive eigenvalue, a frequency at the pole of a hidden node, garbled admittances and a missing AC
current each fail. On the extracted flip-flop at ``tt_0p60V_27C`` the estimates with the gate open
and shorted must bracket the estimate with the drawn gate and the fitted tau that
``doc/study_tau.md`` gives for the same netlist.

Signoff bench
~~~~~~~~~~~~~

The bench ``dff_tau`` of ``signoff/brickslice.toml`` runs ``python3 -m brickslice.study dff-tau`` at
every CI corner on the netlist that signoff extracted (``$SIGNOFF_NETLIST``). A record of
``make study`` holds the SHA-256 of the flip-flop's subcircuit (ports and element lines, comments
left out, so signoff's title line does not count) and of the study's sources (``brickslice/study/``,
``brickslice/sim/``, the characterisation grid and ``brickslice/__init__.py``). When both match, the
bench prints the recorded figures, and otherwise it runs the fit itself with ``$SIGNOFF_HEADER``.
It prints ``tau_ns`` (the worse edge), ``tau_rise_ns``, ``tau_fall_ns``, ``t0_rise_ns``,
``t0_fall_ns``, the steepest decade of each edge, ``t_meta_rise_ns``, ``t_meta_fall_ns``,
``floor_rise_fs``, ``floor_fall_fs``, the settled points of each edge, the divergence tau, the
estimates (``tau_estimate_ns``, ``tau_open_ns``, ``tau_short_ns``, ``tau_hand_ns``), ``tau_ratio``,
and ``estimate_in_bracket`` and ``fit_in_bracket`` (1 or 0), and names the edge of the worse tau. A
failed simulation exits non-zero. ``tests/test_dff_tau.py`` shows that a changed netlist or changed sources are
simulated again and that a matching record is not.

Results and run time
~~~~~~~~~~~~~~~~~~~~

The figures of every corner are in ``doc/study_tau.md``, which names the run and its commit. At
1.20 V each edge keeps its slope within a few percent over the three decades. At 0.60 V the top
decade falls off, and most for a rising D at ``ss_0p60V_m40C``, whose window T0 is only a few fs
wide, so ten floors up the grid already leaves the metastable range and the line bends. There the
steepest decade is the better figure, as section 2.8 takes it, while the fit is reported as it
comes. The worse tau of a corner stays within 11% of the divergence tau at every corner.

The plan gives the fit and the small-signal estimate together 120 CPU-s a corner. ``make bench``
at d6d84b6 on an otherwise idle machine took 76.8 CPU-s at ``ss_0p60V_m40C``, of which the three
small-signal estimates took 3.0, and ``make study`` gives the CPU-seconds of every corner in its
table. On two cores (``taskset -c 0,1``) the ``study`` stage of ``.ci/run`` at 22899f5 took 436 s
wall, and the whole job 1694 s. Most of it is the bisection,
40 to 60 runs an edge from a bracket of one relaxed delay either side down to the floor, and every
run is at least 30 taus long at tau/20.

Setup and hold
--------------

The study stage also finds setup and hold of each D edge at every CI corner with the bisection that
writes the Liberty's constraint tables (``brickslice/characterise/sequential.py``). It runs at the
point with no neighbour, where the Liberty's first table entry comes from, but with D and CLK at the
tau bench's slew (0.06 ns at 1.20 V, 0.4 ns at 0.60 V), and the Liberty's constraint load is the
tau bench's 4 fF. So setup, hold and clock-to-Q in the report share their slews, load and netlist.
``python -m brickslice.study constraints --corner CORNER [--slew-index N]`` runs the same
measurement alone. At the grid's first slew (``--slew-index 0``) it gives the Liberty's first entries
of ``setup_rising`` and ``hold_rising`` for ``bs_dff_x1``, exactly as printed: 0.00920795 and
0.0386325 ns of setup and 0.0288161 and -0.0129593 ns of hold for a rising and a falling D at
``tt_1p20V_27C``, at d3742aa. This is not repeated in CI.

T0 check
--------

T0 is the whole width of the window on both sides of t_meta, so at a settling time t_s the offsets
that leave the flip-flop unresolved should span T0 e^(-t_s/tau). ``brickslice/study/t0check.py``
counts that span in a second simulation at ``tt_0p60V_27C``, the supply the flip-flop is sized for,
on the tau bench with the run stopped at t_s. Each boundary of the span is bisected 14 times from a
bracket of four predicted windows either side of t_meta, at the fit's maximum step. Two settling
times are used, the fitted clock-to-Q at a distance of 10^1.5 and of 10^3.5 floors from t_meta,
averaged over the two D edges, so that a T0 that came with a wrong slope does not pass at the
middle of the fit, where every line through the points agrees.

Three counts are made for each D edge and settling time:

.. list-table::
   :header-rows: 1

   * - Count
     - Settled at t_s
     - Sides
     - Compared with
     - Gates the study
   * - ``master``
     - ``mx`` within 10% of a rail
     - both
     - T0 e^(-t_s/tau)
     - yes
   * - ``q_half``
     - Q past half the supply, the fit's own clock-to-Q
     - capture side
     - (T0/2) e^(-t_s/tau)
     - yes
   * - ``q``
     - Q within 10% of a rail
     - both
     - T0 e^(-t_s/tau)
     - no, a known miss

Each ratio must lie between 0.707 and 1.414, which leaves out a factor of 2 either way, and the
study stage fails otherwise. The count at ``mx`` shows both sides, so a count of the capture side
alone reads about half and fails. The count at Q within 10% of a rail was the first plan. It does
not work on our flip-flop, because the slave holds its old value while the master is metastable: Q
stays within 10% of the old rail on the late side, and on the capture side it is between the rails
only while it switches. So that count gives a few percent of the window and is kept as a known miss,
printed by ``make study``. For the same reason the late side never reaches Q, and an MTBF with the
two-sided T0 counts twice the failures that Q shows. We keep the two-sided T0 of section 2.8 in the
MTBF, which errs on the safe side only while CLK stays high until t_s.

At 1.20 V the count at ``mx`` is biased low, because the slave and output take a few taus after
the master leaves the band and the metastable voltage is off mid-rail, so the master must be read
earlier than t_s. Measured while the check was written at 8a606ab (``tt_1p20V_27C``), it gave 0.45 to
0.75 of the window, and ``q_half`` 0.97 to 1.05. The check therefore stays at 0.60 V.

``tests/test_t0check.py`` covers the settling times, the bisection of a boundary and the width of a
side on synthetic outcomes, the band just past each limit, and the counts recorded in
``tests/cases/t0_check/tt_0p60V_27C.json``. There the count at ``mx`` passes, the capture side alone
fails and ``q_half`` passes at both edges and settling times, and the count at Q within 10% of a
rail is an expected failure.

MTBF
----

``brickslice/study/mtbf.py`` evaluates MTBF = e^(t_s/tau) / (T0 f_data f_clk) from the lecture
"Fundamentals of VLSI Design: Basic Sequential Elements" (slide "Mean-Time-Between-Failure (MTBF)")
and the two-stage form of section 2.7.1 of the thesis, in which each stage sees the failures of the
one before as its data rate. That gives e^(2 t_s/tau) / (T0^2 f_data f_clk^2). The thesis prints the
exponent of its equations 2.11 and 2.12 without the minus sign. Its own figures for one, two and three
stages at 1.5 GHz (0.00506, 6.06e11 and 7.26e25 years) step by e^(t_s/tau) / (T0 f_clk) each, as the
form above gives with the T0 of 16.6 ps and tau of 18.6 ps of its section 2.5. Data edges alternate, so
the failure rate takes the mean of the rising and falling D's windows. Every figure is kept as a
natural logarithm and reported as log10 of years, because e^(t_s/tau) overflows a double above
t_s/tau = 709. A settling time that is negative or not finite, a rate that is zero, negative or not
finite, and a tau or T0 that is not positive stop the evaluation.

The report takes the clock at 500 MHz at 1.20 V and 20 MHz at 0.60 V, and the data changes a quarter
of the clock cycles, as in the power figures of the sizing sweep. t_s is a clock period less the
larger setup time, counted from the capturing edge like clock-to-Q. For every corner it also gives
the highest clock at which the two-stage synchroniser reaches 1000 years, with the data at the same
share of the clock. MTBF rises with the period, so that period is bisected (80 halvings) between the
shortest at which the flip-flop works at all, setup plus clock-to-Q, and one that reaches the aim,
found by doubling.

``tests/test_mtbf.py`` checks both forms against a direct evaluation of the formula at one point
(tau 5 ns, T0 0.1 ns, t_s 45 ns, 5 MHz of data on a 20 MHz clock, 0.81 s for one stage), an exponent
of 1000 that a direct evaluation cannot take, inputs that overflow even as a logarithm, zero and
garbled rates, and the highest clock against the formula solved by hand.

The shipped table and the report
--------------------------------

``make study`` writes ``build/lib/brickslice_metastability.csv``: tau, T0 and t_meta of
``bs_dff_x1`` for each D edge at the twelve CI corners, in ns. Its tau is the master's with CLK held
high. Once CLK falls, the slave resolves with a larger tau. ``make views`` copies it to
``lib/`` beside the Liberty files, and a ``[[rebuilt]]`` entry of ``signoff/brickslice.toml`` holds
the committed file equal to the one CI builds. ``brickslice/study/table.py`` reads it strictly: a
wrong first line or header, a field that is not a number, a tau or T0 that is not positive, a second
row of the same edge and a corner without both edges each fail with the line named.
``tests/test_metastability_table.py`` covers each of these.

``make kit-study`` writes ``doc/metastability.md`` with ``python -m brickslice.study report``, from
the records of ``make study`` and of the kit's flip-flop. It gives tau, T0, t_meta, the estimate and
the fit side by side, setup, hold, clock-to-Q, the MTBF of one and two stages and the highest clock
for 1000 years, ours and the kit's at every CI corner, and the T0 check.

Sizing sweep
------------

``make sizing`` (``python -m brickslice.study sizing``) sweeps two axes on the flip-flop's schematic
at ``tt_0p60V_m40C``, where tau is largest among the nominal conditions, and reports the same points
at ``tt_0p60V_27C`` and ``tt_1p20V_m40C``. The drive axis scales the widths of the master loop's
forward inverter and clocked feedback inverter (MNF, MPF, MNB1, MNB2, MPB1, MPB2) by 0.8, 0.9, 1.0
and 1.1. The load axis scales the devices that load the master nodes (the input gate MNT and MPT,
the slave's input gate MNS and MPS, and the slave loop behind it) by 0.5, 0.625, 0.75, 0.875 and
1.0. Both scale the latch's widths (0.64 um NMOS, 0.84 um PMOS), so the grid does not move with the
choice. Widths snap to 5 nm, the two devices of each clocked stack move together, and the output
inverter keeps its width, because it sets the cell's x1 drive. Before any simulation the generator
draws the recipe at each point, and a point that it refuses is listed with its reason and not
simulated. Beyond a drive of 1.1 the clocked feedback's gate contacts on tracks 4 and 6 come within
Cnt.e of the wider diffusion, and below a load of 0.5 no contact fits beside MNT, so the grid stops
there. A wider master needs a recipe with fingers or other gate contact tracks.

Each point is the CDL at those widths, written for ngspice by the kit netlist writer, with the
extracted netlist's wiring capacitors on ``mx`` and ``mf`` added (their totals are in the report).
Tau comes from the fit above (the larger of the two D edges), the delay is the later of the two
relaxed clock-to-Q delays, and power is the supply's mean over eight cycles in which D changes twice
(25% activity) at a 50 ns clock at 0.60 V and a 2 ns clock at 1.20 V, after one settling cycle.
PDP is power times delay and MPDP is tau times PDP, as in sections 4.3.1 and 4.3.3 of the thesis.
Every point at every corner is one job of the thread pool, in its own folder under
``build/sizing/``, and writes a record. A point whose fit fails is recorded with its error, and the
choice then stops with the point's drive and load named.

The least MPDP and the least PDP are taken at ``tt_0p60V_m40C``. A tie goes to the smaller device
area (the sum of W x L of the swept devices) and then to the earlier point of the sweep. With
``--apply`` the least-MPDP point is written into ``cells/bs_dff_x1/sizing.toml``, the CDL and the
recipe, and ``tests/faults/dff_pair_width.patch`` is written again at the new MNF width (at least 3%
wider after snapping). With ``--recheck`` the chosen point and its neighbours one step up and down on
each axis, where the sweep has them, are measured again in folders of their own, and the chosen
point must still have the least MPDP. ``doc/sizing.md`` gives every point, the two chosen points
side by side with the overhead of the first in delay, power and area, and the run.
``tests/test_sweep.py`` covers the choice with unequal values in both orders and with ties, a failed
point, garbled records, the widths, the wiring, the written cell and the re-check. The sizing check
(``python -m brickslice.checks sizing``) refuses a sizing file whose stack devices differ in width.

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

The rows above are of the flip-flop at the latch's widths, before ``make sizing`` chose its master
loop and load (``doc/sizing.md``). The tau of the sized cell at every CI corner is in
``doc/study_tau.md``.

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

Row C1 of ``doc/design_review.rst`` gives the taus of the three loops from
``python -m brickslice.study loops`` at 25be29a, and the kit's row is in the table of the flip-flop
above.

Note that the series-gate loop gives a tau 17% longer for the -1 mV start than for the +1 mV start.
Its third node ``mb`` is not set by the bench and starts at the operating point that the forced
``mx`` and ``mf`` give it, and which of this and the large-signal growth in the 10 to 100 mV band
causes the difference has not been measured. The ranking of the loops is the one that row C1 of the
design review gives.

The kit's flip-flop on the tau benches
--------------------------------------

``make kit-study`` runs the whole tau study of ``bs_dff_x1`` on the kit's ``sg13g2_dfrbpq_1`` with
RESET_B held high, so the metastability report can set our tau and T0 beside the kit's at every CI
corner. It does not run in CI.

The kit cell comes from the kit's own layout. ``brickslice/study/kit_gds.py``, run with KLayout's
Python module as the block's GDS merge is, copies every cell that ``signoff/kit.toml`` lists out of
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`` into
``build/kit/gds/CELL.gds``, with the cells below it and under its own name. A name that the library
does not hold stops the script before any file is written. ``signoff/kit.toml`` is a second signoff
configuration that takes these files as layouts and the kit's CDL as their schematic. CI signs off
``signoff/brickslice.toml`` only and never reads it. The Makefile then runs

.. code-block:: sh

   signoff extract signoff/kit.toml sg13g2_dfrbpq_1 --to build/kit/extracted --out build/signoff/kit

which writes Magic's netlist with the CDL's port order and net names. The configuration lists the
ten kit cells of the comparison below, and ``make kit-study`` copies and extracts all of them, which
takes a few seconds.

``python -m brickslice.study kit`` reads ``build/kit/extracted/sg13g2_dfrbpq_1.spice`` and writes a
flat bench copy, ``build/kit/bench/kit_dfrbpq_reset_high.spice``. It is the same subcircuit with
RESET_B joined to VDD on every device and wiring capacitor, and with the ports CLK D Q VDD VSS, so
the benches place it as they place our flip-flop. A port list other than the kit cell's, an element
line the reader does not know, or a missing subcircuit or probed net stops the writer. The benches
learn the nets of either cell from a small description in ``brickslice/study/flop_nets.py``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Role
     - ``bs_dff_x1``
     - Kit copy
   * - Master's critical node, forced for the bias
     - ``mx``
     - ``net6``
   * - Master's forward node
     - ``mf``
     - ``net4``
   * - Slave's input node, behind the slave's input gate
     - ``sx``
     - ``net5``
   * - Its inverse
     - ``sf``
     - ``net2``
   * - Slave's input node while Q is low
     - VDD
     - VSS

Q of the kit cell buffers ``net5``, where ours inverts ``sx``, so the initial condition that starts Q
at the old value is the other way round. Everything else is the study of ``make study``: the relaxed
clock-to-Q of both edges, the divergence tau, the small-signal estimates and the fit of both D edges,
in a thread pool of one worker for each core that the process may use, with the runs under
``build/kit/study/CORNER/``. Once every corner has finished, each writes
``build/kit_study/CORNER.json`` with the same figures as ``build/study/`` and the hashes of the bench
copy and of the study's sources.

The kit's slave input gate is a transmission gate between ``net4`` and ``net5``, as ours is between
``mf`` and ``sx``, so the estimate takes all three of its forms on the kit cell too (the gate as
drawn, left out, and ``net5`` joined to ``net4``), and the bracket figures mean the same for both.

Setup and hold come from the Liberty's bisection (``brickslice/study/constraints.py``) on the bench
copy, which it takes as a flip-flop that stores D at the rising edge of CLK and drives Q.

The kit cell's figures are in ``doc/metastability.md``, beside ours, from the ``make kit-study`` run
that it names.

``tests/test_kit_gds.py`` copies cells out of a small library that the test writes with gdstk, with
and without the cells below them, and covers a missing cell, a cell below that is never defined, a
garbled or missing library and the configuration's layout path. ``tests/test_kit_study.py`` writes the
bench copy of a cut-down kit netlist from ``tests/cases/kit_study/`` and places it on the tau deck,
the divergence bench and the estimate, and covers a missing net, a missing subcircuit and a garbled
port list or element line. ``tests/test_dff_decks.py`` compares the decks of ``bs_dff_x1`` with the
text that ``tests/dff_decks.py --write`` kept before the benches learnt of a second flip-flop.

Comparison with the kit's cells
-------------------------------

``make compare`` sets every cell beside its nearest ``sg13g2_stdcell`` cell on area, delay, slew and
leakage, and writes ``doc/comparison.md``. It does not run in CI. The kit cells are copied out of
the kit's library and extracted through ``signoff/kit.toml`` as for the kit study above, and then
``python -m brickslice.study compare --out build/comparison.md`` runs both cells of every pair on
the characteriser's own decks, so the only difference between the two runs of a pair is the
netlist. The report is copied to ``doc/comparison.md``.

The pairs are kept in ``brickslice/study/kit_cells.toml``, with one entry for every cell under
``cells/`` and a description of each kit cell in the terms of ``function.toml`` (kind, function or
data, clock and output pins), written from the kit's CDL and LEF pin names. Where the names differ,
the entry maps our pin to the kit's, as for the latch, whose enable is G in ours and GATE in the
kit's. The kit's flip-flop has RESET_B, which its entry ties to VDD, and it runs as the bench copy of
the kit study. The reader refuses an entry for a cell that ``cells/`` does not hold, a cell without
an entry, a kit pin that the kit cell does not have, a kit netlist with a port that the description
neither uses nor ties, and a kit function that differs from ours under the pin map. Every arc of
ours must then find the kit arc with the same pins and side inputs, and the other way round.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is taken
   * - Delay and slew
     - ``arc_deck`` of every arc in every side state that sensitises it, the clock-to-Q deck
       (``launch_deck``) of the latch and the flip-flop, at the second slew of the corner's grid and
       at its second and third loads (4 and 12 fF), both output edges. The mux's S arc therefore runs
       with A0 = 1, A1 = 0 and with A0 = 0, A1 = 1.
   * - Leakage
     - The characteriser's operating points: every input state of a combinational cell, the open
       latch with D at both levels, and the flip-flop in its eight clock, data and stored states,
       each written by a transient, held by nodesets and checked. The figure is the mean.
   * - Area
     - SIZE in our LEF (``build/lef/``) and in the kit's ``sg13g2_stdcell.lef``.

Only the chosen grid points are simulated, because the grid keeps its full index lists and names
only the points to run, so the deck and its keys are those of the Liberty run. The corners are
``tt_1p20V_27C``, ``tt_0p60V_27C`` and ``ss_0p60V_m40C``. Every run is a job in a thread pool of one
worker for each core that the process may use, with one single-threaded ngspice each, under
``build/compare/CELL/CORNER/``. The command prints the CPU-seconds of the ngspice runs and of the
whole process, and the report's Run table repeats them with the commit.

Each ratio is ours over the kit's. The summary gives its range over the arcs, side states, edges,
loads and corners, and the tables below it break the range down. The tap has no kit counterpart,
because the kit cells carry their own ties, and the fill cells have no devices, so they are compared
on area alone. The tie cells have leakage and area but no arc.

The kit's own Liberty at ``typ_1p20V_25C`` is read for reference and set beside ours at
``tt_1p20V_27C``, two degrees apart. Its tables are on another grid, so they are interpolated
bilinearly at our slew and loads (never extrapolated), and the timing group without a ``when`` is
taken for each arc. Reading that 1.7 MB file is why the Liberty reader counts lines as it goes.

``tests/test_kit_pairs.py`` covers the committed pairing against ``cells/`` and ``signoff/kit.toml``
and each refusal above. ``tests/test_compare.py`` covers the ratios and ranges with unequal values
in both orders, a missing or zero kit figure, the interpolation against hand-worked entries of
``tests/cases/compare/reference.lib``, and the report's row for every cell.
``tests/test_compare_hand.py`` runs the kit inverter through the comparison at ``tt_1p20V_27C`` and
checks its delay at 4 fF, both edges, against a plain deck with ``.meas`` statements, and its
leakage against the mean of two operating points taken by hand, each within 1%. The two edges differ
by more than that there, so a swapped edge fails, and so does a factor of 2.
