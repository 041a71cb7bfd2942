Rule table and template
=======================

Every polygon of the library is drawn from two files. The rule table (``rules/sg13g2.toml``) holds
each SG13G2 rule value that the generator uses, under the kit's rule name and with the key of the
kit's ``sg13g2_tech_default.json``. The template (``template/bs10.toml``) is our own cell row, and
every number in it is bounded by rules of the table. Both are read by ``brickslice.tech``
(``rules``, ``template``), which hands the values to the generator and the slicer.

Rule table
----------

``python -m brickslice.tech`` compares the table with the kit's KLayout DRC deck under
``$PDK_ROOT`` and prints each rule whose value or text differs, or that the deck does not state. It
exits 1 on any mismatch and 2 when the table or the deck cannot be read. ``tests/test_rules.py``
runs the same comparison on the committed table and on small decks of its own, with a value one grid
step off, a rule the deck lacks and a garbled deck. A rule that the deck gives no number for (Gat.f)
is kept as a prohibition and compared by its text.

Template
--------

The template is ours and is not the kit's 3.78 um CoreSite. A site (``bs_site``) is 0.48 x 4.20 um,
one Metal2 pitch by ten Metal1 pitches. Metal1 tracks run horizontally at 0.42 um pitch, with
signal tracks 1 to 9, and Metal2 tracks run vertically through the site centres. The rails are
0.26 um Metal1 on y = 0 (VSS) and y = 4.20 um (VDD). NMOS fingers grow up from y = 0.48 um and PMOS
fingers grow down from y = 3.72 um, and gate contacts sit on track 5 between them.

Logic cells carry no ties. ``bs_tap`` holds an ntap1 under VDD and a ptap1 under VSS. Its tie
contacts sit on site boundaries only, because the taps of the rows above and below share those
rails at any site offset, and contacts off that lattice would merge into contact bars.

``tests/test_template.py`` derives a bound for each template number from the rule table, so a
template that breaks a rule fails before anything is drawn. The design review lists the bounds
that cost an early design its rule margin (rows R2, R7 and M7).

The template also sets the bit slices' defaults in its section ``[slice]`` (``doc/slices.rst``).
``make cells`` writes them, with the site, the rail width and the track pitches and offsets, to
``build/template.tcl`` for the block flow (``doc/block.rst``).
