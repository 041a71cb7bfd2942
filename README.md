# brickslice-synth

brickslice-synth draws a small full-custom cell library for the IHP SG13G2 process and builds pitch-matched bit slices from it, for registers and synchronisers in a low-voltage datapath. Every polygon is drawn with gdstk from one table of the kit's rule values (`rules/sg13g2.toml`) and one cell template (`template/bs10.toml`). Each cell has a layout recipe and a hand-written CDL schematic, written apart, so LVS compares two independent descriptions. Only `sg13_lv_nmos` and `sg13_lv_pmos` are drawn, with straight gates.

## Fresh machine

| command | what it does |
|---|---|
| `make` | the main job: draws every cell, extracts it with `signoff extract`, characterises it at the twelve CI corners, writes its Liberty and Verilog views, and places and routes the block, all under `build/` |
| `make test` | unit tests, the whole build, then `signoff run signoff/brickslice.toml` |

`.ci/run` does the same on a fresh clone: it installs what is missing (apt, then a virtual environment in `.venv` with the Python packages), runs `make test` and prints `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with gdstk and NumPy | the generator and its tests (`pip install -e ".[test]"`) |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule deck for the rule test, device models |
| `signoff` | the project's sign-off: kit DRC, abutment, LVS, extraction, LEF, Liberty and views |
| KLayout, Magic, netgen, ngspice | called by `signoff` |

Sign-off is `signoff run signoff/brickslice.toml`. Its last line is the verdict, and only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists, under our own keys, every cell, view, corner, study figure and fault that is not built yet. The limits in `signoff/brickslice.limits.toml` are locked and must not be edited.

## Make targets

Each stage writes files under `build/`, and make reruns a stage only when one of its inputs is newer than its files or one of its files is missing. The stage targets are names for those files, so after a finished `make` a second `make`, `make lib` or `make block` does nothing, and `make -q lib verilog block timing` exits 0. A changed recipe draws and extracts the cells again and characterises them, and then rewrites the Verilog, routes the block and times it again. A changed `block/timing.tcl` reruns the timing only.

| target | runs | writes | depends on |
|---|---|---|---|
| `cells` | `python -m brickslice.draw`, then the `slices` stage | `build/gds/CELL.gds` and `build/lef/CELL.lef` of every recipe under `cells/`, `build/lef/bs_site.lef`, `build/template.tcl` | the recipes, `rules/sg13g2.toml`, `template/bs10.toml`, the generator (`draw`, `generator/`, `recipe`, `rules`, `template`, `views/lef`, `views/tcl`) |
| `slices` | `python -m brickslice.slices` | the arrays of `block/slices/` (see Slices) and `build/slices.stamp` | the descriptions under `block/slices/`, the recipes, CDL and Verilog models under `cells/`, the rule table, the template, the generator's drawing modules, `slices`, `views/arrays`, `views/manifest`, `spice` |
| `extract` | `signoff extract` on every cell | `build/extracted/CELL.spice`, the netlists we characterise | the cells' GDS and CDL |
| `lib` | `python -m brickslice.characterise` | `build/lib/brickslice_CORNER.lib` for the twelve CI corners | the extracted netlists, the cells' LEF (for the area), `cells/*/function.toml`, `signoff/brickslice.limits.toml`, the characteriser (`characterise`, `arcs`, `sequential`, `constraints`, `passive`, `leakage`, `kinds`, `logic`, `spice`, `testbench`, `recipe`, `rules`, `views/liberty`) |
| `verilog` | `python -m brickslice.views.verilog` | `build/verilog/CELL.v`, functional models with specify delays | `build/lib/brickslice_tt_1p20V_27C.lib`, the cells' Verilog models, `views/verilog` |
| `block` | OpenROAD on `block/flow.tcl`, then `block/merge_gds.py` | `build/block/sync2x8.odb`, `.def` and `.gds` | the `Makefile` (rows and sites), the flow and merge scripts, `block/sync2x8.v`, the slices' netlist and placement, the cells' LEF and GDS, `bs_site.lef`, `build/template.tcl`, the typical 1.20 V Liberty |
| `timing` | OpenROAD on `block/timing.tcl` at `tt_1p20V_27C` and `ss_0p60V_m40C`, then `python -m brickslice.block_timing` | `build/block_timing.md` | the `Makefile` (`TIMING_CORNERS`), the routed ODB, the Liberty of both corners, `block/timing.tcl`, `block/sync2x8.sdc`, `block_timing`, `timing_log` |
| `views` | copies the built LEF, Liberty and Verilog to the committed `lef/`, `lib/` and `verilog/`, the arrays' signoff entries to `signoff/slices.toml` and the timing report to `doc/block_timing.md` | | every file it copies, so it first brings the timing report and everything before it up to date |
| `bench` | characterises one corner (`BENCH_CORNER`, default `ss_0p60V_m40C`) and prints the measured CPU-seconds a corner, a cell and a kind of run, transients a CPU-second, and the total against the budget of 200 CPU-s a corner | | the extracted netlists |
| `hold-check` | the latch's hold-state bench on the kit LVS deck's extraction | | the cells' GDS |
| `unit` | `pytest tests` | | |
| `signoff` | `signoff run` on what was built | | |

Every Python stage also depends on the package's `__init__.py` files. `make` (`all`) is `cells`, `extract`, `lib`, `verilog`, `block` and `timing`. `views`, `bench`, `hold-check`, `unit` and `signoff` run every time they are asked for. Each stage that runs prints its wall time as `stage NAME: SECONDS s wall`.

One `characterise` run writes all twelve Liberty files, and one run of the generator or of `signoff extract` handles every cell, so each of these stages is a grouped target that reruns in full when any of its files is missing or out of date. A changed cell therefore characterises the whole library again. Note that `make -n` (GNU Make 4.4.1) does not look past a grouped stage that it would run, so after a changed recipe it lists the drawing only, while `make -q` and a real run take the whole chain. The arrays' file names are in their descriptions, not in the Makefile, so `build/slices.stamp` stands for them. The `slices` stage removes it first and writes it last, together with the slices' netlist and placement that the block reads.

The kit, the installed tools and `signoff/brickslice.toml` are not prerequisites of any stage. The configuration only says where the views are, and an edited fault or spec row should not start a new characterisation. After an update of the kit or a tool, start again with `make clean`.

The unit tests draw and extract the inverter, the latch and the flip-flop into `build/` when the build has no netlist of them yet (`tests/conftest.py`). That leaves the `cells` and `extract` stages with some files missing, so `make` still runs both in full. After `make`, `make test` checks that `make -q lib verilog block timing` exits 0 and that `make -q -W cells/bs_inv_x1/layout.toml lib` exits 1, and stops if either does not.

## Template

The template is ours and is not the kit's 3.78 um CoreSite. A site (`bs_site`) is 0.48 x 4.20 um, one Metal2 pitch by ten Metal1 pitches. Metal1 tracks run horizontally at 0.42 um pitch with signal tracks 1 to 9, and Metal2 tracks run vertically through the site centres. The rails are 0.26 um Metal1 on y = 0 (VSS) and y = 4.20 um (VDD). NMOS fingers grow up from y = 0.48 um and PMOS fingers grow down from y = 3.72 um, and gate contacts sit on track 5 between them.

Logic cells carry no ties. `bs_tap` holds an ntap1 under VDD and a ptap1 under VSS. Its tie contacts sit on site boundaries only, because the taps of the rows above and below share those rails at any site offset, and contacts off that lattice would merge into contact bars. `tests/test_template.py` derives a bound for each template number from the rule table, so a template that breaks a rule fails before anything is drawn.

## Slices

A slice is a row of equal bits, 36 sites (17.28 um) wide each, with a `bs_tap` at every second bit boundary and one more at the row's end. Every bit of a slice is the same and sits in the same column, so each bit keeps a tap's width free at its left, and fill takes that room at the boundaries without a tap. Fill also runs from the bit's last cell to the next bit. Slices stack with alternate rows flipped, so two stacked rows share a rail and bit i of every row lies in the same column.

A slice description (`block/slices/NAME.toml`) gives the array's name, an instance prefix, the number of bits, the bit's cells from left to right and whether the row is flipped. The bit pitch and the tap policy come from `template/bs10.toml` unless the description sets `bit_pitch_sites` or `tap_every_bits`. A stack names its slice files, bottom row first:

```toml
name = "bs_slice0_x8"
prefix = "s0"
bits = 8
cells = ["bs_mux2_x1", "bs_dff_x1"]
flipped = false
```

`python -m brickslice.slices` (part of `make cells`) reads every description in `block/slices/` and writes the abutted array as a GDS of references to our cells (`build/gds/NAME.gds`), a LEF of CLASS BLOCK with a pin for every pin of every cell (`build/lef/NAME.lef`), a CDL that instantiates the cells' subcircuits (`build/slices/NAME.cdl`), a structural Verilog model, the placement (`build/slices/NAME.place`, instance, cell, row, site and orientation) and the array's `[[cell]]` entry for `signoff run` (`build/slices/signoff.toml`, committed as `signoff/slices.toml`). The CDL and the Verilog come from the description and the cells' own schematics and models, never from the layout. Ports are named after the instance and the pin (`s0_b3_dff_D`), because the array draws no wire between its cells.

A run can also name some descriptions (`python -m brickslice.slices block/slices/slice0.toml`). It then rebuilds only those arrays and leaves the files of every other array as they were. The out folder keeps a record of the array and module that each description built last (`build/slices/manifest.json`). Every view of each array named in a run is deleted before anything is built, by the record and by the description as it stands, so a run that stops leaves no view of those arrays even when a description can no longer be read. The views are made in memory and written under temporary names, which are renamed only once every file has been written. `signoff.toml` lists the arrays of every description in `block/slices/` (in another `--out` folder, of every description built into it). It is written only while each of them is current, which means its files are all there and its description and rows are unchanged since it was built. Otherwise the run deletes it and names the descriptions to build again.

The generator stops with the file and key named on a bit wider than its pitch, an unknown cell, a tap or fill cell among the bit's cells, a net on a pin that its cell lacks, a stack of one row (a single row is a slice description), stacked rows that would not share a rail or keep their columns, a row longer than `slice.max_row_sites` of the template, and ties too far apart. A row may hold 4096 sites (1966.08 um), the closing tap included, which leaves room over a 64-bit register row of 2306 sites. A description that is not UTF-8 text or is a folder is refused with the file named, and `--out` must name a folder. The tie check takes the farthest that any drawn device diffusion lies from a tie of its own row, against LU.a (PMOS to the ntap1) and LU.b (NMOS to the ptap1) of the rule table. The logic check runs each array through six vectors of our own (`VECTORS` in `brickslice/views/arrays.py`), in which every output takes both levels and neighbouring bits and rows hold opposite values.

| array | rows | bit | size (um) |
|---|---|---|---|
| `bs_slice0_x8` | slice 0 | `bs_mux2_x1` (9 sites), `bs_dff_x1` (18), tap (2): 29 of 36 sites | 139.20 x 4.20 |
| `bs_slice1_x8` | slice 1, flipped | `bs_dff_x1` (18), tap (2): 20 of 36 sites | 139.20 x 4.20 |
| `bs_slices_x8` | slice 0 under slice 1, sharing VDD | as above | 139.20 x 8.40 |
| `bs_central_x2` | two bits, normal under flipped | `bs_inv_x1`, `bs_aoi21_x1`, `bs_latch_x1`, `bs_dff_x1`, tap: 41 sites, a tap at every bit | 40.32 x 8.40 |

Each array is a `[[cell]]` of signoff with `row = false`, so drc, lvs, pex, lef, original and logic judge it as a block.

## Recipes

A recipe (`cells/NAME/layout.toml`) describes the layout in the designer's terms and never reads the schematic. For example, the inverter:

```toml
[[device]]
name = "MN0"
model = "sg13_lv_nmos"
w = 0.74
l = 0.13
gate = "A"
source = "VSS"
drain = "Y"

[rows]
nmos = "VSS MN0 Y"
pmos = "VDD MP0 Y"

[[pin]]
name = "A"
direction = "input"
track = 5
metal2 = 0
```

The two rows are read column by column. A device name is a gate, a net name is a contacted diffusion, `~net` is a diffusion with no contact, `net:2` limits the column to two contacts packed towards its rail (supplies) or towards the gate contacts (other nets), `|` breaks the diffusion and `.` leaves a row empty in that column. The generator packs the columns at the rule table's minimum pitch, places each gate contact as close to its gate as Metal1 and GatPoly spacing allow (a contact either touches its own net's Metal1 or keeps M1.b from it, because the kit deck reads a narrower gap as a notch), runs supply stripes to their rail, and joins the pieces of each other net on its Metal1 track (`[tracks]`, or the pin's track). A pin gets a bar on its track that holds a Via1 pad where the named Metal2 track crosses it. Two nets whose Metal1 comes closer than M1.b stop the build with the place named, as does an unknown net, track or device, a net drawn in more than one piece, or a Metal1 island under M1.d.

The reader (`brickslice.recipe`) stops with the file and the device named when a section has the wrong TOML shape (`[device]` for `[[device]]`, say), a field is unknown or of the wrong type, W or L is text, a boolean, zero or negative, off the 5 nm grid, or under the rule table's Act.a (W) or Gat.a (L), or `fingers` is not a whole number of one or more. A W that passes the reader can still be too narrow for a contacted finger (Cnt.a + 2 Cnt.c, 0.30 um), which the generator reports with the device named.

Larger cells need more than one track a net. A column whose two gates carry different nets (a transmission gate, say) gets a split gate, with the NMOS contact one track below the contact track and the PMOS contact one track above, so both devices must stay within Cnt.e of those tracks. `[[wire]]` entries route a net explicitly along one track:

| layer | draws |
|---|---|
| `Metal1` | a bar from the first to the last listed column |
| `Metal2` | a jumper with a Via1 on the net's metal in each listed column |
| `GatPoly` | a poly bar between the diffusions that joins the gates of the listed columns; `contacts` keeps gate contacts in those columns only |

The latch uses all three. Its enable G runs in poly under the storage-node stripes, and GB and SN cross the cell on Metal2 jumpers, which the LEF lists under their pins or under OBS. A contact count of zero (`SN:0`) keeps a column's metal but leaves out its contacts, which is how the latch's feedback fault is planted. A Metal1 bar passes through the centre of every column it spans, so a gate contact that has to move off its column centre still keeps M1.b around that part of the bar.

A device with more than one finger sets `fingers` and is named in the rows once a finger. Neighbouring fingers share the diffusion between them, so the x2 inverter's NMOS row is `Y MN0 VSS MN0 Y`, with the supply in the middle and Y at both ends. Its two gates join in GatPoly on track 5 with one contact (`contacts = [1]`), because two gate contacts of one net at this pitch leave a notch in GatPoly and Metal1 between them. The generator checks spacing only between different nets, so it draws such a notch without complaint and the kit DRC reports it (Gat.b, M1.b). The x4 buffer joins its four output gates the same way, under the X stripes, with the contact next to the input inverter.

Two fingers that share a contacted diffusion may differ in width. The Activ then steps inside that diffusion, Act.c (0.23 um) from the wider gate and at least Gat.d from the narrower one, and the diffusion's contacts fit the narrower finger. For example, the flip-flop's pair-width fault widens MNF to 0.66 um, and its Activ rises by 20 nm from 0.23 um left of its gate to 0.23 um right of it. An uncontacted diffusion is too short for the step, so the generator refuses one there.

## Generator

`brickslice.draw` is the command, and `brickslice/generator/` holds the steps, one module a responsibility. Every step reads the recipe, template and rule table through one `Context`, in nanometres, and the column placement is a value (`Placement`) handed from step to step.

| module | does |
|---|---|
| `geometry` | rectangles, layouts with their instances, islands and merged areas |
| `context` | rule and template values in nanometres, track positions, the diffusion bands |
| `placement` | column x positions at the rule table's minimum pitch |
| `devices` | Activ, diffusion contacts and their stripes, gate poly and gate contacts |
| `routing` | supply stripes to the rails, nets joined on their tracks, `[[wire]]` entries, M1.d growth |
| `pins` | the pin bar with its Via1 pad, and the label |
| `checks` | spacing, shorts, broken nets and small islands |
| `gds` | the GDS writer, with instances as references |
| `cells` | wells and rails, the fill and tap cells, and the order of the steps for logic cells |

A layout can hold instances of other layouts, written to GDS as references (flipped copies upside down in their own box), so an array is references at a pitch. GDS files carry a fixed timestamp, so two builds of one cell are byte-identical, and `make cells` deletes the old views of every cell it is asked to draw before it draws the first, so a run that stops part-way leaves nothing stale in `build/`. Views are written under a temporary name and renamed.

`tests/cases/layout/digest.txt` lists every drawn shape and label of every cell, sorted, and `tests/test_layout_digest.py` compares the generator's output with it. A change that moves geometry on purpose regenerates it with `python tests/layout_digest.py --write`.

## Cells

| cell | function | size (sites) | nearest kit cell |
|---|---|---|---|
| `bs_inv_x1` | Y = !A | 3 | `sg13g2_inv_1` |
| `bs_inv_x2` | Y = !A | 4 | `sg13g2_inv_2` |
| `bs_buf_x4` | X = A | 8 | `sg13g2_buf_4` |
| `bs_nand2_x1` | Y = !(A & B) | 4 | `sg13g2_nand2_1` |
| `bs_aoi21_x1` | Y = !((A1 & A2) \| B1) | 5 | `sg13g2_a21oi_1` |
| `bs_mux2_x1` | X = S ? A1 : A0 | 9 | `sg13g2_mux2_1` (10 sites) |
| `bs_latch_x1` | Q follows D while G = 1 | 13 | `sg13g2_dlhq_1` |
| `bs_dff_x1` | Q takes D at the rising edge of CLK | 18 | `sg13g2_dfrbpq_1` (has a reset) |
| `bs_tap` | ntap1 under VDD, ptap1 under VSS | 2 | none |
| `bs_fill_x1` | fill | 1 | `sg13g2_fill_1` |
| `bs_tielo` | L_LO = 0 | 3 | `sg13g2_tielo` |
| `bs_tiehi` | L_HI = 1 | 3 | `sg13g2_tiehi` |
| `bs_fill_x2`, `bs_fill_x4` | fill | 2, 4 | `sg13g2_fill_2`, `sg13g2_fill_4` |

The x4 buffer is an input inverter (MNI, MPI) that drives a four-finger output stage (MNO, MPO) on the inner net n1. On a falling X, MPI alone charges the eight output gates, so it is two 0.82 um fingers wide, on either side of one n1 drain to keep the junction on n1 small. One finger that wide does not fit the PMOS diffusion (1.37 um at most), which is why the cell takes 8 sites rather than 7. MNI keeps one 0.74 um finger under the second MPI finger and shares its VSS diffusion with the output stage, so each row stays one diffusion run.

The latch is the robust latch of the lecture "Fundamentals of VLSI Design: Basic Sequential Elements" (slide "Robust Latches"): an input inverter, a transmission gate onto the storage node SN, a forward inverter, a clocked feedback inverter that drives SN while G = 0, an output inverter and a local enable inverter. No device fights another, so it writes at 0.60 V in the slow corner. The feedback drives SN through contacts of its own, apart from the transmission gate's.

The flip-flop is a master latch, transparent while CLK = 0, and a slave latch, transparent while CLK = 1, each with a forward inverter and a clocked feedback inverter, behind a two-inverter local clock buffer (CN = !CLK, CP = CLK). Its layout packs both latches into one diffusion run. The input gate and the master's clocked feedback share the MX diffusion, and the master's forward inverter and the slave's input gate share MF, so the slave adds no diffusion of its own to the master nodes. CN crosses each pair of split gates in poly, and CN and CP reach the four pairs on Metal2 jumpers on tracks 3 and 7. MX and SX cross their loops on Metal2 on track 5, and MF and SF come back on Metal1 on track 4. The clock jumpers stay off tracks 4 and 6 to keep them away from MX, which carries 1.66 fF of wiring capacitance in the extracted netlist, 0.91 fF of it to CN and CP (2.01 and 1.23 fF with the jumpers on tracks 4 and 6). The netlist that `signoff extract` writes names the inner nets after the schematic in lower case (`mx`, `mf`, `sx`, `sf`, `cn`, `cp`, `mny`, `mpx`, `sny`, `spx`), so a testbench reaches the master nodes without layout labels.

The multiplexer drives an inner node MB from two clocked inverters, one of A0 that conducts while S = 0 and one of A1 that conducts while S = 1, and an output inverter turns MB into X. A select inverter makes SB. Every device is static and non-ratioed, and no stack is taller than two, so it switches at 0.60 V in the slow corner, and X never hangs on a transmission gate. The diffusion order is SB, the select inverter, the A0 stack, MB shared by both stacks, the A1 stack and the output inverter, with no break. The enable gates of the two stacks sit on either side of MB as split columns. S joins them in GatPoly under the MB stripe and reaches the select inverter on Metal1 on track 6. SB runs on Metal1 on track 3 and crosses MB on a Metal2 jumper on the same track, and MB reaches the output inverter on Metal1 on track 7. In a simulation of the extracted netlist at `ss_0p60V_m40C` with 5 fF on X, X followed A0 and A1 in all eight input states, and A0 to X (S = 0) and A1 to X (S = 1) took 5.3 ns and 5.1 ns on a rising X. With A0 = 1 and A1 = 0, S to X took 6.9 ns on a falling X and 6.3 ns on a rising X. Its S arc is non-unate, and the characteriser writes it as such (section Characterisation).

Each tie cell is a cross-coupled pair of two devices, so no gate sits on a rail. In `bs_tielo` the PMOS MP0 takes its gate from L_LO and pulls the inner node X to VDD, and X holds the NMOS MN0 on, which pulls L_LO to VSS. `bs_tiehi` is the mirror, with MN0 holding X at VSS and X holding MP0 on. Both devices of a tie are on with no voltage across them, so no channel leaks from rail to rail, and a tie leaks far less than the inverter when hot (50 pW against 2.4 nW at `tt_1p20V_125C`). The two gates of the tie's only gate column carry different nets, so the column is split, with X on track 4 and L_LO on track 6 in `bs_tielo` (the other way round in `bs_tiehi`).

The widths that set the master loop's tau are named in `cells/bs_dff_x1/sizing.toml`: the forward inverter (MNF, MPF), the clocked feedback inverter (MNB1, MNB2, MPB1, MPB2) and the devices whose diffusion loads MX and MF (the input gate MNT, MPT and the slave's input gate MNS, MPS). They are the latch's widths for now, a starting point until the sizing study picks a point. Both the CDL and the recipe carry them, and `python -m brickslice.sizing` (run by `tests/test_sizing.py`) stops when either file differs from the sizing file by a nanometre or more. It also stops when the sizing file lacks one of these ten devices, names one under another group or names any other device, or gives a width that is not a finite positive number, with the file and the group and device named.

## Characterisation

Every cell is characterised on the netlist that `signoff extract` writes, with the kit's `cornerMOSlv.lib` section of the corner, because other extractions differ by more than the 5% that signoff's arc check allows. The corners are the twelve of the locked limits file: typical and slow process, 1.20 V and 0.60 V, and -40, 27 and 125 C.

Inputs are straight ramps whose 20% to 80% time is the table's slew, delays are taken at 50% and slews between 20% and 80%, and loads are ideal capacitors. All grid points of one arc in one side state run in one ngspice process, each point as an input rise followed by a fall, so both edges come from one transient. The maximum time step follows the input ramp (a tenth of it), and `trtol=0.15` keeps fast output edges resolved when the input is slow. A delay is the slowest over the side-input states that the arc allows.

| supply | slews (ns) | loads (pF) | settle window (ns) |
|---|---|---|---|
| 1.20 V | 0.02, 0.06, 0.2, 0.6, 1.5 | 0.001, 0.004, 0.012, 0.03, 0.06 | 6 |
| 0.60 V | 0.1, 0.4, 1.5, 5, 15 | 0.001, 0.004, 0.012, 0.03, 0.06 | 200 |

An arc whose sense depends on the side inputs is written as `non_unate`, for example S to X of a mux2 (X = S ? A1 : A0). Each side state that sensitises it runs with the sense it has there, so S rising raises X when A1 = 1 and A0 = 0 and lowers it when A1 = 0 and A0 = 1. The tables are kept by output edge and merged point by point, so the mux's `cell_rise` holds, at each grid point, the slower of the rise that S rising gives in the first state and the rise that S falling gives in the second. Slew and energy take the largest value of the states, each on its own, as for unate arcs. The Verilog view gives such a path no polarity (`(S => X) = (rise, fall);`).

The latch has three more kinds of run. D to Q is taken while G = 1, like a combinational arc. G to Q opens the latch on new data twice a grid point, once for each output edge. Setup and hold of D against the falling edge of G are found by bisection on the offset between the two 50% points, over a 3 x 3 grid of data and enable slews. The relaxed data-to-output delay of a point is taken with G held open. A setup point passes when Q crosses 50% no later than 10% past that delay after the data's 50% point, and, once it comes within 10% of the new rail, stays there until the end of the window. The stay window opens one time step after Q enters the band, because an extreme read from the crossing itself comes out a hair outside it. A hold point passes when Q stays within 10% of the old rail. The first grid point is bracketed by four relaxed delays either side and takes twelve steps. Every later point takes its bracket from its nearest computed neighbours, confirms that one end fails and the other passes, and takes six steps. The first point of a row starts from the point above it, and the rest of the first row from the point to the left, with room for half the change in edge ramps between the two. Inside the table a point is predicted three ways (as its left neighbour, as the point above, and as its left neighbour plus the change along the row above), and the bracket spans the three predictions with a quarter of a relaxed delay to spare at each end. Both setup and hold pass at the larger offsets, so a bracket whose ends both pass lies above the boundary and one whose ends both fail lies below it. The bracket then moves that way, keeping the end already run and adding one further out, so a widening costs one transient. The bench counts the widenings.

A setup and the hold whose relaxed delay is the same Q edge run in one ngspice process in pipe mode (`brickslice.constraints.Session`), and each point's relaxed delay is measured once for both. For the latch these are setup and hold of one data edge. Every run replaces the clock and data sources with `alter` instead of `alterparam` and `reset`, because a reset reads the deck and the models again.

`cells/NAME/function.toml` states the kind of each cell, and `brickslice.kinds` reads it into a small record. The sequential runs take the capture edge from that record.

| kind | fields | captures on |
|---|---|---|
| `combinational` | `[output]` with a Liberty function for each output (`"0"` or `"1"` for a tie) | |
| `latch` | `data`, `enable`, `latch_output` | the falling enable, because it is transparent while the enable is 1 |
| `flip_flop` | `data`, `clock`, `edge` (`rise` or `fall`), `flop_output` | the clock's `edge` |
| `physical` | none | |

A missing, unknown or garbled field (an edge of `up`, say, or a flip-flop without a clock) stops the build with the file named.

The flip-flop (`bs_dff_x1`) has four kinds of run besides leakage. CLK to Q captures three times a grid point. The first capture stores D = 0, and the next two capture a 1 and a 0, so each measured Q edge starts from the other value. Setup and hold of D against the capture edge use the latch's bisection and pass criterion, with two differences. First, every run starts Q at the value it must leave. An earlier capture stores the data's old value for setup and its new value for hold, and in a hold run the data then moves to its old value well ahead of the capture edge. Setup and hold therefore both pass when Q moves to the captured value in time and stays there. Second, the relaxed delay is the clock-to-Q delay with the data edge four relaxed delays clear of the capture edge, and the deadline counts from the clock's 50% point. The release comes two relaxed delays after the first capture, and a run in which Q strays more than 10% from its starting rail between the frame's origin and the capture edge stops the build. With one relaxed delay Q had not settled in some runs at 0.60 V. Setup of a rising D and hold of a falling D both time a rising Q, so they share a session and take the relaxed delay from the setup run. Measured both ways, the two delays agree within 0.2% at `ss_0p60V_m40C` and `tt_1p20V_27C`. The last run toggles D with CLK held at each level, and CLK with D equal to Q at each value, and Q must stay within 10% of its rail throughout. It gives the internal energy of D (`when` CLK and !CLK) and of CLK while Q holds, and the capacitance of D. That capacitance is taken with CLK = 0, where the open master puts its storage node behind D.

`signoff run` compares only the sum of a pin's rise and fall energy and checks setup and hold by working at the value and failing 30% short of it, so a swap of the two edges would pass it. `tests/test_crosscheck.py` compares the committed Liberty with simulations of our own, at one point each, and fails when the two edges are swapped:

| figure | point | Liberty (rise, fall) | own simulation (rise, fall) | allowance |
|---|---|---|---|---|
| `bs_inv_x1` internal energy (pJ) | `tt_1p20V_27C`, slew and load index 2 | 0.0039547, -0.000493209 | 0.0039813, -0.0004949 | 0.0001 |
| `bs_inv_x1` internal energy (pJ) | `tt_0p60V_125C`, slew and load index 2 | 0.000947967, -0.000110506 | 0.0009584, -0.0001097 | 0.00003 |
| `bs_latch_x1` setup of D against G falling (ns) | `ss_1p20V_27C`, both slews 0.02 ns | 0.106392, 0.121985 | 0.10668, 0.12233 | 0.0043 |
| `bs_dff_x1` leakage with CLK low and D high (pW) | `tt_1p20V_27C`, Q low and Q high | 457.747, 349.582 | 457.747, 349.582 | 10 |

The own energy bench takes leakage from an operating point in each state and the load's share from a current probe in series with the load. The own setup bisection reads the waveform of Q and applies the criterion above in Python. The check also demands that the two measured edges differ by more than twice the allowance, so a swap cannot pass unseen. The hot 0.60 V corner is there because leakage over the 200 ns window outweighs the falling edge's energy there.

`signoff run` leaves out the flip-flop's leakage in the states that its own operating point loses (its report says so), so our leakage is compared at two states that differ only in the stored value. The own bench sets that value with nodesets on the inner nets worked out from the schematic (the open master at MX = D, the slave at SX = !Q), where the characteriser writes it in a transient, and it fails when Q does not sit at the stored value. Both take the same operating-point analysis, so the agreement shows that each state carries its own label, not that the operating point is accurate.

Pin capacitance is the input's charge over the swing at the middle slew and the smallest load. Internal energy is what the supply gives during a half window, less the leakage before and after the output edge and, on a rising output, less the load's CV². Leakage is the power of every source at an operating point in each input state, with gmin at 1e-15 S, because the default 1e-12 S passes as much current at 0.60 V as the cell leaks. Each output of a combinational cell must sit within 10% of the rail that its function gives at every one of those operating points. A tie has no inputs, so it gets one operating point, its output's constant function and no timing arcs, and its Verilog view no specify block. A flip-flop's leakage is taken in all eight states of CLK, D and the stored value. An operating point can land in either stored value, so a transient first writes each state into its own copy of the cell, and one operating point of all eight copies then starts each net from the value that its write left (`.nodeset` on every inner net). A state whose Q is not within 10% of its rail after the write or at the operating point stops the build. A DC sweep through the capture edge cannot write a state, because at a static mid-rail clock both latches conduct, and at `tt_1p20V_m40C` the slave's old value won against the master's new one. Each run is a self-contained folder under `build/char/CELL/CORNER/ARC/` (deck, `.spiceinit`, command line and output), and a pool runs one single-threaded ngspice a core. Every folder under `cells/` is characterised, so a cell without an extracted netlist stops `make lib`. The bench counts the CPU time of each ngspice process as the operating system reports it when the process ends. An ngspice error, a failed measurement, an unparsed result line or an output that did not settle stops the build with the cell, corner and arc named.

`make lib` prints a line as each corner finishes, with the corner, the number of cells, the transients and ngspice CPU-seconds of that corner, and the wall time since the runs started. The jobs go to the pool corner by corner, each corner's setup and hold bisections first because they run longest, so the lines come while the run goes on. `python -m brickslice.characterise --cell NAME --corner CORNER` characterises some cells alone and writes each into a Liberty file of its own, `build/lib/cells/NAME_CORNER.lib` with the library named `NAME_CORNER`, so the whole library's files are never replaced by one that holds a few cells.

## Latch hold check

`benches/latch_hold.sp` stores a value in two latches (one of each level), closes them, holds D at the opposite level for 0.1 s and prints `q_drift_pct`, the larger drift of Q as a share of vdd. `signoff run` judges it at every CI corner against the locked row `latch_hold` (at most 10%). Because `signoff extract` writes no netlist for a layout that does not match its schematic, `make hold-check` (`brickslice.hold`) runs the same bench on the netlist that the kit's KLayout LVS deck extracts, which it writes whatever the match, at `ss_0p60V_m40C` and `tt_1p20V_125C`. That netlist has no ties, so its transistor bodies are joined to the rails, as the taps of a row would join them. The bench integrates with Gear, because trapezoidal steps across the closing edge can throw a loop without wiring capacitance into its other state.

## Flip-flop tau, first look

`python -m brickslice.metastability --corner tt_0p60V_27C` measures tau of the flip-flop's master loop on the netlist that `signoff extract` writes (`build/extracted/bs_dff_x1.spice`). CLK is held high and D low, so the clocked feedback closes the loop of the critical node `mx` and the forward node `mf`, and the slave hangs on `mf` through its open transmission gate. The metastable bias is found first. A DC source forces `mx`, and a bisection over 10% to 90% of vdd finds the voltage at which that source carries no current, so the feedback inverter returns what it is given. `mf` takes its bias from the same operating point. The transient then starts `mx` 0.5 mV above its bias and `mf` 0.5 mV below (and the other way round), and tau is the time in which the imbalance (`mx` less its bias, minus `mf` less its bias) grows from 10 to 100 mV, divided by ln 10.

The transient runs with reltol 1e-6 and a maximum step of a 4000th of its window (100 ns unless `--window` says otherwise, which must be a positive number of ns). A run whose imbalance shrinks, changes sign or stays under 100 mV in the window stops with an error, as does a tau shorter than 20 maximum steps. Because ngspice cannot connect a source to a net inside a subcircuit, the bench simulates a copy of the netlist with the two nodes added as ports, written next to its runs under `build/metastability/CELL/CORNER/`. Another cell can be measured with `--netlist`, `--cell`, `--critical` and `--forward`, and any input other than CLK and D must be held high with `--high` (RESET_B of the kit's `sg13g2_dfrbpq_1`, say).

The first figures, from this command at `tt_0p60V_27C` (window 100 ns) and at `ss_0p60V_m40C` (`--window 8000`):

| netlist | corner | bias of critical, forward node (V) | tau, +1 mV start (ns) | tau, -1 mV start (ns) |
|---|---|---|---|---|
| `bs_dff_x1`, extracted | `tt_0p60V_27C` | 0.310721, 0.312962 | 5.793 | 6.065 |
| `bs_dff_x1`, extracted | `ss_0p60V_m40C` | 0.308051, 0.309287 | 746.2 | 770.9 |
| kit `sg13g2_dfrbpq_1`, schematic (net6, net4, RESET_B high) | `tt_0p60V_27C` | 0.310927, 0.307636 | 7.100 | 7.425 |

The kit's schematic netlist was converted for ngspice into `build/kit/` (instances as `X` lines, no `m` or `ng`) and is not committed. The 5.3 ns that the architecture (section Cells) quotes for the kit loop with its slave is not reproduced by this bench, which gives 7.10 ns and 7.43 ns with the slave's transmission gate conducting. Our slave's input gate is still at the latch's width (0.64 and 0.84 um), which the sizing study will revisit.

## Routed block

The routed block is `sync2x8`, the specification's register with a two-stage synchroniser. Slice 0 is an 8-bit register with load enable, a `bs_mux2_x1` and a `bs_dff_x1` a bit, on `clk0`. Slice 1 is a second `bs_dff_x1` a bit on the gated clock `gclk1`, and takes bit i of slice 0 from the row below it. A control column beside the slices holds the rest:

| port | direction | function |
|---|---|---|
| `clk` | input | clock of both slices |
| `load` | input | slice 0 takes `d` at the next rising edge while high and holds otherwise |
| `hold` | input | stops the clock of slice 1 while high |
| `d[7:0]` | input | data, at the bottom edge under its bit column |
| `q[7:0]` | output | slice 1, at the top edge above its bit column |

| instance | cell | function |
|---|---|---|
| `clk_inv`, `clk_drv`, `clk_buf` | `bs_inv_x1`, `bs_inv_x2`, `bs_buf_x4` | clock buffer: `clk` to `clk_n`, `clk_p` and `clk0` |
| `load_lo`, `load_hi` | `bs_buf_x4` | `load` to the select pins of bits 0 to 3 and 4 to 7, because all eight and the wire across the slice come to about 70 fF, past the 0.06 pF to which a cell is characterised |
| `run_aoi`, `tie_hi`, `tie_lo` | `bs_aoi21_x1`, `bs_tiehi`, `bs_tielo` | `run = !hold`; the AOI's second AND input and its OR input are tied |
| `gate_latch`, `gate_nand`, `gate_drv` | `bs_latch_x1`, `bs_nand2_x1`, `bs_inv_x1` | clock gate: the latch holds `run` while `clk` is high, and `gclk1 = clk_p & run_held` |

The clock gate takes `clk_p`, where the buffer to slice 0 starts, so that both slices get their clock after two stages. With the gate on `clk0`, slice 1 clocked 0.155 ns after slice 0 at `tt_1p20V_27C`, and the path between the slices missed its hold by 2.3 ps (design review row B1).

`block/sync2x8.v` is the top, written by hand. `python -m brickslice.slices` writes the slices' module (`build/slices/sync2x8_slices.v`) from the `[nets]` tables of `block/slices/slice0.toml` and `slice1.toml` and the `module` and `wires` of `block/sync2x8.toml`, and the placement of every slice cell, tap and fill (`build/slices/bs_slices_x8.place`).

`block/flow.tcl` is an OpenROAD script. It reads the views of the same build, never the committed ones, which is why `make block` depends on the built LEF, GDS and typical 1.20 V Liberty. The Makefile passes its inputs in the environment:

| variable | value |
|---|---|
| `DESIGN`, `NETLISTS` | `sync2x8`, `block/sync2x8.v` and `build/slices/sync2x8_slices.v` |
| `PLACEMENT`, `SLICE_PATH` | `build/slices/bs_slices_x8.place`, and `slices`, the slices' instance in the top |
| `ROWS`, `SITES` | 2 rows of 330 sites: the slices' 290 and a control column of 40 |
| `TECH_LEF` | the kit's `sg13g2_tech.lef` |
| `SITE_LEF` | `build/lef/bs_site.lef` |
| `CELL_LEFS` | `build/lef/CELL.lef` for every folder under `cells/` |
| `LIBERTY` | `build/lib/brickslice_tt_1p20V_27C.lib` |
| `TEMPLATE_TCL` | `build/template.tcl` |
| `OUT` | `build/block` |

`make cells` writes `build/template.tcl` (`brickslice.views.tcl`) from `template/bs10.toml`, with the site name and size, the rail width, the Metal1 and Metal2 track pitches and offsets, the bit pitch in sites and the tap spacing in bits. The script holds no template number of its own.

The flow builds rows of `bs_site` and makes the template's tracks on Metal1 to Metal4. It places every cell of the slice placement at its site and orientation, with status FIRM, and makes the slices' taps and fill, which no netlist holds. It stops on a line it cannot read, an instance that the netlist lacks or holds as another cell, or an orientation that differs from its row's. It adds a `bs_tap` on each tap pitch and at each row's end where the slices leave room, pins the bus bits at their bit columns, places the control column, fills the gaps with `bs_fill_x4`, `bs_fill_x2` and `bs_fill_x1` (largest first), and builds its own power grid with Metal1 followpins as wide as the rails and a pair of Metal2 straps over each tap column. The kit platform's `pdn.tcl` is not used, because its 0.44 um followpins do not fit the template. It routes on Metal2 to Metal4 with seed 1 and stops with an error if the detailed router leaves any violation. `block/merge_gds.py` reads the routed DEF in KLayout with the kit's layer map and takes every cell from our own GDS, never from its LEF abstract.

The core is 158.40 x 8.40 um (1330.56 um2), of which the slices take 139.20 x 8.40 um (1169.28 um2, 87.9%). `signoff run` checks the block with the kit's DRC and LVS and checks that it uses every row cell, under its `routed` check.

## Block timing

`make timing` takes the routed ODB and the built Liberty of its corners, and runs `lib` or `block` again only when their inputs have changed. For each corner of `TIMING_CORNERS` it runs `block/timing.tcl` once in OpenROAD. The script extracts the block with OpenRCX and the rules that the kit platform's `config.mk` names (`rcx_patterns.rules`, a link to `IHP_rcx_patterns.rules`), writes `build/block/BLOCK_CORNER.spef`, reads it with our Liberty of the corner and the block's SDC, and reports the worst setup and hold path of each path group, the unannotated nets and the constraint warnings. The OpenSTA in this OpenROAD has modes, which could hold both corners in one run, but its `set_mode` does not switch back to a mode once another has been made, so we run one corner at a time. Extraction takes well under a second, so each run extracts again.

The script also writes three full reports to `build/block/`:

| report | holds |
|---|---|
| `BLOCK_CORNER_setup.rpt` | the worst setup path of every endpoint at the SDC period |
| `BLOCK_CORNER_registers.rpt` | the worst setup path of every register data pin from a register clock pin, at the SDC period |
| `BLOCK_CORNER_reached.rpt` | the worst setup path of each path group at the period reached |

The SDC (`block/sync2x8.sdc`) picks its clock period from the variable `corner`:

| corner | period (ns) | clock and input edge (ns) |
|---|---|---|
| `tt_1p20V_27C` | 2.0 | 0.06 |
| `ss_0p60V_m40C` | 80.0 | 2.4 |

The clock is on port `clk` and is propagated, so the delays of the control column's clock buffer and clock gate are timed as they are. The other inputs and all outputs have 20% of the period as external delay, each input is driven by a `bs_inv_x1` and each output carries 4 fF. The edge of 3% of the period keeps the clocked table lookups inside our Liberty grid, because an ideal clock otherwise has no slew.

The clock gate of slice 1 gives OpenSTA a clock gating check at `gate_nand`, whose paths fall in the path group `gated clock`. The latch `gate_latch` is transparent while `clk` is low, so OpenSTA clocks it by the inverted clock, which it names `clk'`. The paths into and out of the latch are therefore half-cycle paths, and the report of a path that ends at the latch is followed by its time borrowing.

### Period reached

The SDC period less the worst setup slack is not the least period that the block meets. A half-cycle path with a slack s at the period P needs P - 2s, and the port delays and the clock edge scale with the period. After its reports, `block/timing.tcl` therefore bisects on the period. For each trial period it sets the Tcl variable `trial_period`, which the SDC takes in place of its own period, reads the SDC again and takes the worst setup slack of all path groups, the gating checks included. The search starts with the SDC period as the upper end, which must meet, and a tenth of it as the lower end, which must fail. If the SDC period fails, the upper end is doubled, at most three times. An upper end that never meets or a lower end that meets stops the script with an error. Sixteen halvings follow, and the period reached is the upper end of the last bracket, which meets. The width of that bracket is the resolution, 1/65536 of the first bracket, and `doc/block_timing.md` gives it for each corner. The script prints the first bracket and the result as two lines, for example:

```
period bracket clk high 2.000000000 slack 0.614014801 low 0.200000000 slack -0.388702775 widened 0
period reached clk 0.688589478 slack 0.000016764 below 0.688562012 slack -0.000005052 steps 16
```

Slack is taken from the path ends in full, because their `slack` property is rounded to 1e-6 ns. Note that bisection assumes the worst slack rises with the period. The period reached covers setup checks only, and our Liberty has no minimum pulse width.

### Report

`python -m brickslice.block_timing` reads the log (`build/timing.log`) and writes `build/block_timing.md`, the committed `doc/block_timing.md` after `make views`: per corner and clock, the SDC period, the worst setup slack with its path group and path, the period reached and its resolution, and the worst hold slack with its group and path, followed by the warnings and the run (command, `date -u`, commit). A path counts for the clock that captures it, and `clk'` counts as `clk` on its other edge. It deletes an earlier report before it reads the log, so a failed run never leaves an old report in place, and writes the new one under a temporary name that it renames at the end. The script stops without writing when the log is missing, is a folder or is not UTF-8 text, when the report's folder does not exist, and when:

- a corner is missing or not closed, or a line of the log does not parse,
- a slack does not equal the required less the arrival time,
- a path group is neither a clock nor `gated clock`, or a path names a clock that is not listed,
- a latch path lacks its time borrowing, or the borrowing's terms do not add up to its limit,
- a clock has no setup or hold path, or any driver is reported without parasitics,
- the search lines are missing, the bracket does not straddle, its upper end does not give the reported worst setup slack at the SDC period, or the last bracket is not as wide as its halvings leave it,
- the electrical checks (`report_check_types`, max slew and max capacitance against our Liberty) are missing or garbled, or any pin breaks one of them.

The doc gives the pin with the least slack of each electrical check. Our Liberty sets every output's max capacitance at the largest load of its tables (0.06 pF) and no fanout limit.

`tests/test_block_timing_hand.py` checks one register path of `sync2x8` at `tt_1p20V_27C` by hand against our Liberty tables, from slice 0's bit 0 flip-flop through its `bs_mux2_x1` back to its own D, and the period reached at the same corner against the terms of its worst path. It keeps the two `rowmix` checks of a capture and a launch path, which cover the port driver and the falling-edge launch.

## Repository

| folder | holds |
|---|---|
| `brickslice/` | the Python package (`rules`, `rule_check`, `template`, `recipe`, `draw` with `generator/`, `logic`, `spice`, `kinds`, `testbench`, `characterise`, `arcs`, `sequential`, `constraints`, `passive`, `leakage`, `hold`, `crosscheck`, `sizing`, `metastability`, `slices`, `timing_log`, `block_timing`, `views` with the Liberty reader, the slice arrays' writers and the out folder's record of them) |
| `benches/` | SPICE benches that `signoff run` runs |
| `block/` | slice descriptions (`slices/`), OpenROAD flow and timing scripts, GDS merge script, block netlists and their SDC |
| `rules/`, `template/` | the rule table and the template |
| `cells/NAME/` | layout recipe, CDL schematic, functional Verilog and Liberty function of each cell |
| `lef/`, `lib/`, `verilog/` | committed views, compared with the rebuilt ones by `signoff run` |
| `signoff/` | sign-off configuration, locked limits, the slice arrays' generated entries and the pending list |
| `doc/` | the design review table and the generated block timing report |
| `tests/` | unit tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs |
