Layout primitives
=================

Each primitive is a function in ``veralo.layout`` that draws one cell into a
``klayout.db.Layout`` (database unit 1 nm) and returns a ``Drawn`` object: the
cell and the shapes of its terminals in the cell's own frame. Every coordinate
lies on the 5 nm grid. The rule values come from the kit on this machine, read
by ``veralo.tech`` from the KLayout DRC deck, the KLayout layer properties and
the Magic tech file under ``$PDK_ROOT/sky130A/libs.tech``. Four enclosures that
neither deck states as a number (nsdm and psdm around diffusion, lvtn around
the gate, npc around a poly contact) are taken from the kit's rule manual and
kept in ``veralo.tech.MANUAL_RULES``.

You place a primitive in a parent cell with ``veralo.layout.place``, which
returns the terminals moved to the parent's frame. Labels belong in the top
cell only, and ``Painter.label`` draws the pin shape and the text on a metal's
pin and label layers.

Primitives
----------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Function
     - Parameters
     - Terminals
   * - ``via_stack``
     - bottom and top layer (li, met1 to met4), width and height in um
     - ``bottom``, ``top``: the full area on the end layers
   * - ``mos``
     - kind (``n`` for nfet_01v8_lvt, ``p`` for pfet_01v8_lvt), finger width
       and L in um, finger count, body tap on or off
     - ``d``, ``s``: met1 buses; ``g``: met1 pad; ``b``: met1 over the tap
   * - ``guard_ring``
     - box to enclose (left, bottom, right, top in um), spacing, tap width,
       contact pitch, and the contents' outline if it is to be checked
     - ``ring``: the met1 of the lower side

The via stack covers its whole area on every layer from bottom to top and fills
each cut level with the largest centred array that keeps the larger of the two
metals' enclosures on every side.

The MOS is a horizontal diffusion crossed by vertical poly fingers. Source and
drain columns alternate, starting with a source on the left. Each column is
contacted with licon at the minimum pitch, strapped on li and brought up to met1
through mcon. Sources run down to a met1 bus below the device and drains run up
to a met1 bus above it. The gates are joined by a poly bar above the diffusion,
contacted over every finger and strapped on li, which carries the gate out to a
met1 pad on the left. The body tap is a contacted strip below the source bus
(p-tap for the NMOS, n-tap inside the PMOS's n-well). Leave it out with
``tap=False`` when a guard ring serves as the body contact.

The guard ring is a closed loop of p-tap with psdm, covered by li and a narrower
met1 loop, with licon and mcon along each side at the given pitch and clear of
the corners.

Parameter limits
----------------

A parameter that breaks a rule raises ``LayoutError`` (or ``KitError`` for a kit
or layer that is not on this machine) before any cell is created, so a failed
call leaves the layout as it was. The message names the parameter and the rule.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Parameter
     - Limit
     - Rule
   * - MOS length
     - 0.35 um or more
     - poly.1b for pfet_01v8_lvt, the project's rule for both
   * - MOS finger width
     - 0.42 um or more
     - diff/tap.2
   * - MOS finger count
     - a whole number of 1 or more
     -
   * - Via stack area
     - each metal's width and area, and room for one cut on each level
     - li.1, m1.1 to m4.1, li.6, m1.6, m2.6, m3.6, m4.4a, ct.1, via.1a,
       via2.1a, via3.1 and their enclosures
   * - Ring spacing
     - 0.27 um or more
     - diff/tap.3
   * - Ring width
     - 0.41 um or more
     - licon.1 plus twice licon.7
   * - Ring contact pitch
     - 0.34 um or more
     - licon.1 plus licon.2
   * - Ring box
     - not smaller than its contents
     -
   * - Kit
     - sky130A under ``$PDK_ROOT``
     -

Test cells
----------

Every test cell has its own schematic in ``xschem/``, drawn apart from the
layout, and ``make views`` writes ``build/gds/CELL.gds`` and
``build/netlist/CELL.spice``. Each port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Cell
     - Contents
     - Area (um2)
     - Current ratio, worst corner
   * - ``stack_li_m4``
     - NMOS, 2 fingers of 1 x 0.35 um, drain brought to met4 through a
       1 x 1 um li to met4 stack
     - 11.72
     - not measured
   * - ``nmos_f4``
     - NMOS, 4 fingers of 1 x 0.35 um, p-tap
     - 10.97
     - 0.971 (ff)
   * - ``pmos_f3``
     - PMOS, 3 fingers of 1.5 x 0.35 um, n-tap in n-well
     - 11.45
     - 0.954 (ff)
   * - ``nmos_ring``
     - NMOS, 2 fingers of 1 x 0.5 um, no tap, inside a p-tap guard ring at
       the minimum spacing
     - 16.68
     - 0.984 (ff)
   * - ``nmos_stacks``
     - NMOS, 2 fingers of 1 x 0.35 um, drain on met2, gate on met3 and source
       on met4 through met1 stacks
     - 16.29
     - not measured
   * - ``nmos_l1_f8``
     - NMOS, 8 fingers of 5 x 1 um, p-tap
     - 78.22
     - 0.971 (ff)
   * - ``pmos_l05_f8``
     - PMOS, 8 fingers of 4 x 0.5 um, n-tap in n-well
     - 45.37
     - 0.973 (ff)

The areas and ratios come from ``signoff run signoff/primitives.toml``
(signoff 1.6c, 2026-12-19), with the extracted netlists carrying wiring
resistance and capacitance (``parasitics = "rc"``).

Sign-off
--------

``signoff/primitives.toml`` lists every test cell for DRC (the kit's KLayout
deck and Magic's full rules), LVS and extraction at the three corners of the
specification. Its bench ``benches/primitives/mos_dc.sp`` biases each extracted
MOS at VGS = VDS/2 beside a kit device of the drawn size and prints the ratio of
their drain currents. The project's own rows hold that ratio between 0.98 and
1.02, so that a lost finger, a wrong L or a broken strap moves it out. The
resistance of the contacts and straps costs 1.6 to 4.6 % of the current at ff
and -40 °C, where the current is highest, so four of the five rows are unmet
and stand in ``signoff/pending`` with their figures, and the run ends in
``SIGNOFF OPEN``. Only ``nmos_ring`` (0.984) meets its row. No remedy has been
tried yet. Note that a matched pair must keep its two halves' straps alike,
because this loss is systematic.

The fault ``ring_spacing_cut`` (``tests/faults/ring_spacing_cut.patch``) draws
the guard ring 0.2 um inside the spacing it was given. Its build is
``make views``, and DRC catches it on ``nmos_ring`` as difftap.3.
