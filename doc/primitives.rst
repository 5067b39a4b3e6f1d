Layout primitives
=================

Each primitive is a function in ``veralo.layout`` that draws one cell into a
``klayout.db.Layout`` (database unit 1 nm) and returns a ``Drawn`` object: the
cell, the shapes of its terminals in the cell's own frame and, for transistors,
a ``Finger`` record of each drawn finger (its gate, source and drain nets, W, L
and its share of the diffusion on each side). Every coordinate
lies on the 5 nm grid. The rule values come from the kit on this machine, read
by ``veralo.tech`` from the KLayout DRC deck, the KLayout layer properties and
the Magic tech file under ``$PDK_ROOT/sky130A/libs.tech``. The largest
cap_mim_m3_1 and the widths and shortest lengths of res_xhigh_po appear in
neither deck, so they are read from the defaults of the kit's Magic device
generator (``sky130A.tcl``). The values that only the kit's rule manual states
(nsdm and psdm around diffusion, lvtn around the gate, npc around a poly
contact, the urpm, psdm and npc margins around a poly resistor and the size and
spacing of its contact slots) are kept in ``veralo.tech.MANUAL_RULES``.

You place a primitive in a parent cell with ``veralo.layout.place``, which
returns the terminals moved to the parent's frame. Labels belong in the top
cell only, and ``Painter.label`` draws the pin shape and the text on a metal's
pin and label layers. ``Painter.text`` draws the text alone, which names an inner net
without making it a port, because Magic reads a text without a pin shape as a
net name. The mirror test cells name their middle nodes ``xr`` and ``xo`` that
way for the structure check.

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
       and L in um, finger count, body tap on or off, licon columns on each
       source (``licon_columns``) and on each drain (``drain_columns``, the
       same by default)
     - ``d``, ``s``: met1 buses; ``g``: met1 pad; ``b``: met1 over the tap
   * - ``guard_ring``
     - box to enclose (left, bottom, right, top in um), spacing, tap width,
       contact pitch, and the contents' outline if it is to be checked
     - ``ring``: the met1 of the lower side
   * - ``common_centroid_pair``
     - finger width and L in um, pattern of units A and B (rows separated
       by ``/``, for example ``ABBA`` or ``ABBA/BAAB``), fingers per unit
       (even), row-end dummies on or off, kind (one row only for ``p``),
       licon columns per net
     - ``ga``, ``gb``, ``rail``: met1 gate tracks; ``da``, ``db``: met2
       buses; ``s``: met1 bus (met2 in a PMOS pair, whose ``rail`` is the
       met1 bus over the n-tap). With two rows or more, a met3 riser for
       each net comes first
   * - ``split_load``
     - finger width and L in um, one row of units A, B (fixed parts) and
       a, b (CMFB parts), fingers per unit (even), kind (``p`` by default),
       dummies, licon columns per net; ``split_pattern(fixed_units,
       cmfb_units)`` gives a symmetric pattern
     - ``gf``, ``gc``, ``rail``: met1 gate tracks; ``da``, ``db``: met2
       buses; ``rail``: met1 bus and tap
   * - ``cascode_mirror``
     - kind, finger width, mirror and cascode L in um, reference units, output
       ratio, mirror and cascode fingers per unit, dummies, diode connection,
       licon columns per net
     - ``in``, ``out``, ``xr``, ``xo``: met2 buses; ``g``, ``vb``: met1
       tracks; ``rail``: met1 track, bus and tap
   * - ``current_mirror``
     - kind, finger width and L in um, reference units, output ratio, fingers
       per unit (even), dummies, diode connection, licon columns per net
     - ``in``, ``out``: met2 buses; ``g``: met1 track; ``rail``: met1 track,
       bus and tap
   * - ``mos_row``
     - kind, finger width, the L and gate net of each finger, the net of each
       source or drain column, the order of the tracks and buses, rail, tap,
       licon columns per net
     - one met1 track for each gate net and one bus for each column net
   * - ``mim_array``
     - unit width and length in um, rows, columns, dummy ring on or off
     - ``top``: met4 pad; ``bottom``: met3 pad strip
   * - ``xhigh_segments``
     - width (one of the kit's res_xhigh_po widths), segment length in um,
       segment count, end dummies on or off
     - ``a``, ``b``: met1 heads at the ends of the chain; ``dummy``: the
       two met1 straps that short the dummies

The via stack covers its whole area on every layer from bottom to top and fills
each cut level with the largest centred array that keeps the larger of the two
metals' enclosures on every side.

The MOS is a horizontal diffusion crossed by vertical poly fingers. Source and
drain columns alternate, starting with a source on the left. Each source or
drain holds one to three columns of licon at the minimum pitch along the finger,
the columns 0.18 um apart, and the diffusion between gates widens to fit them
(licon.11 to each gate). The columns are joined on li, which carries an mcon
array up to a met1 strap as wide as the contact. Sources run down to a met1 bus below the device and drains run up
to a met1 bus above it. The gates are joined by a poly bar above the diffusion,
contacted over every finger and strapped on li, which carries the gate out to a
met1 pad on the left. The body tap is a contacted strip below the source bus
(p-tap for the NMOS, n-tap inside the PMOS's n-well). Leave it out with
``tap=False`` when a guard ring serves as the body contact.

The guard ring is a closed loop of p-tap with psdm, covered by li and a narrower
met1 loop, with licon and mcon along each side at the given pitch and clear of
the corners.

Matched rows
------------

The pairs, the split load and the mirrors are all drawn by ``mos_row``,
which lays one horizontal diffusion under vertical poly fingers. Each finger runs
up to the li and met1 track of its own gate net, where it is contacted, so
fingers of different nets can alternate in any order. The tracks lie above the
diffusion in the order given, nearest first. Every source and drain column is
contacted at the minimum pitch, strapped on li and brought down on a met1 strip
to the bus of its net. The buses lie below the diffusion, nearest first, on met2
with one via on each strip, except the outermost, which is met1 and needs no
via. A rail track runs the whole row, and rail columns at the row ends reach up
to it, so dummies at the ends tie to the same rail as the sources below.

Each column holds one licon column unless ``licon_columns`` gives its net more,
for example ``{"s": 3}`` for three on every source of a pair. The columns stand
0.18 um apart as in the MOS, the diffusion between gates widens to fit them, and
the met1 strip widens to cover their mcon. Keep one column on a drain whose node
is capacitance-limited, such as the OTA's outputs. The same finger plan gives
each finger's ``Finger`` record. A region between two gates is shared half and
half by them, a region at a row end belongs to its one gate, and each region
counts with its gate edges, as Magic extracts it.

The pair is an NMOS LVT device of units A and B, where each unit is source,
drain, source across its fingers, so neighbouring units share a source. A dummy
finger at each row end has its gate on the rail track and both its source and
drain on the common source, so it is a shorted device that LVS drops. The rail
track is left for the caller to tie to the body, which in the test cells is the
guard ring. Odd rows swap the order of the A and B tracks and buses, so that over
two rows each half has the same wiring. Rows are stacked, and each net's shapes
in every row are joined by a met3 riser on the right.

In a single ABBA row the A units sit at the row ends. The source column that an
end unit shares with its dummy carries only that unit's current, so half A sees
less source drop than half B and carries about 0.07 to 0.1 % more current with
one column on each source (the ``pair_abba_balance`` figures below, 0.00099 at
ff against the row's 0.001). Three source columns cut the source drop, and the
same row as ``pair_abba_s3`` reads 0.00020 at ff. The two-row ABBA over BAAB
pattern puts both halves at the row ends equally and brings the difference under
1e-6. Use the two-row pattern, or three source columns, where the pair's offset
matters.

A PMOS pair (``kind="p"``) is one row inside its own n-well, with the n-tap
under a met1 rail bus below the others. Its dummies sit between the rail and the
common source, with their gates on the rail track, so they are off and tie to
the n-tap through the row itself. More than one row is refused, because rows
0.4 um apart that each draw their own n-well break the 1.27 um well spacing
(nwell.2a). The An booster's input pair is this kind.

The split load is one row whose halves are the two drains (``da``, ``db``, the
OTA's ``yp`` and ``yn``). Each half has a fixed part on gate net ``gf`` (A and
B units) and a CMFB part on ``gc`` (a and b units), with every source, the
dummies and the body tap on the rail. The CMFB part may hold at most a fifth of
each half's units (architecture, current and speed budget), and a pattern with
unequal halves or without a CMFB part is refused. ``split_pattern(8, 2)`` gives
``ABBAABBAabbaABBAABBA``. The fixed units lie outside and the CMFB units in the
middle, and the pattern is its own mirror image, so each part of each half
shares the row's centre. Both counts must therefore be even.

The cascode mirror stacks the mirror and cascode devices in series in one
diffusion. A unit is rail, mirror finger, middle node, cascode finger, drain,
cascode finger, middle node, mirror finger, rail, so each unit of the reference
and of the output holds two fingers of each device by default. With
``mirror_fingers`` or ``cascode_fingers`` a unit holds more: half of each on
either side of the drain, alternating between the rail and the middle node for
the mirror and between the middle node and the drain for the cascode. Each side
must end on the next node, so both counts are twice an odd number (2, 6,
10, ...). ``pmirror_m6c2`` has six mirror and two cascode fingers in a unit. The reference units sit in
the middle of the output units, symmetric where the counts allow (for 2 and 4,
``OORROO``). The middle nodes of the reference and of the output are contacted
and joined on their own buses (``xr``, ``xo``). The mirror and the cascode share
the finger width, so they are sized by L and unit count. With ``diode=True`` a
met2 riser on the left ties the mirror gates to the reference drain, which makes
a wide-swing mirror with the cascode gates on their own bias (``vb``). The body
tap runs under the rail bus, inside the n-well for the PMOS.

``current_mirror`` is the same without the cascode, for the tail and the bias
mirrors. A unit is rail, finger, drain, finger, rail, with an even finger count,
and the diode ties the gates to the reference drain.

Passives
--------

The MIM array is a grid of cap_mim_m3_1 units on one met3 bottom plate, 1.2 um
apart. Each unit's top plate is contacted by two columns of via3 along a met4
spine down its middle, rather than by a full met4 plate. Magic extracts capm on a
plane above every metal, so it counts any met4 over a unit as met4 to met3
overlap, although the capm plate shields it. A full plate would add its whole
area of that overlap. The active spines
of each column are joined by met4 buses below and above the active units, and
the top bus leaves through the middle gap to a met4 pad. With dummies, a ring of
units of the same size surrounds the array, and each dummy's spine is tied down
to the met3 plate through a via3 stack beyond the outer rows, so both plates of
a dummy sit on the bottom net. The kit gives no sheet resistance for capm, so the
extraction leaves out the top plate's spreading resistance.

The res_xhigh_po segments are parallel poly strips 0.48 um apart (poly.9), each
with poly.res over its body and contact heads at both ends, joined in series on
met1 alternately at the top and the bottom. Magic reads a res_xhigh_po as urpm
over poly.res, and it reads the head from 0.08 um inside the marker, so the
contact slot starts where poly.res ends and the extracted length equals the
drawn one. A dummy segment at each end has its two heads shorted by a met1 strap
along its whole length, and LVS drops it.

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
   * - MOS licon columns on each source and on each drain
     - a whole number from 1 to 3
     - licon.2, and 0.18 um apart so that Magic keeps each column its own
       contact region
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
   * - Pair pattern
     - rows of A and B of equal length, as many A as B
     -
   * - Pair fingers per unit
     - even, 2 or more, so every unit ends on a source
     -
   * - Pair kind
     - ``n`` or ``p``, and one row for ``p``
     - nwell.2a between rows that each draw a well
   * - Split load pattern
     - one row of A, B, a and b, as many A as B and a as b, at least one of
       each, and a CMFB fraction a / (A + a) of 0.2 or less
     - the OTA's CMFB budget
   * - ``split_pattern`` units
     - even whole numbers of 2 or more, fraction as above
     -
   * - Mirror and cascode fingers per unit
     - twice an odd number (2, 6, 10, ...)
     -
   * - Plain mirror fingers per unit
     - even, 2 or more
     -
   * - Licon columns per net on a row
     - a whole number from 1 to 3, on a net that the row holds
     - as for the MOS
   * - Pair, mirror and row finger width and L
     - as for the MOS
     - diff/tap.2, poly.1b
   * - Mirror units and ratio
     - whole numbers of 1 or more
     -
   * - MIM unit width and length
     - 1 to 30 um
     - capm.1, and the generator's wmax and lmax of cap_mim_m3_1
   * - MIM rows and columns
     - whole numbers of 1 or more
     -
   * - res_xhigh_po width
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     - rpm.1b to rpm.1f, the generator's width of each kit device
   * - res_xhigh_po segment length
     - 0.51 um or more for every width
     - the generator's lmin (0.5 um) and uhrpoly.1a between the heads,
       which Magic flags at 0.50 um
   * - res_xhigh_po segment count
     - a whole number of 1 or more
     -
   * - Kit
     - sky130A under ``$PDK_ROOT``
     -

Test cells
----------

Every test cell has its own schematic in ``xschem/``, drawn apart from the
layout, and ``make views`` writes ``build/gds/CELL.gds`` and
``build/netlist/CELL.spice``. Each port is labelled on metal in the top cell, and
the labels must equal the schematic's pins (``tests/test_build.py``).

The MOS test cells take their devices from ``veralo.cells.MOS_DEVICES``. Every
test cell with transistors returns its drawn fingers in its schematic's net
names, and its schematic carries the drawn source and drain area and perimeter
(``ad``, ``as``, ``pd``, ``ps`` per finger, with ``mult`` counting the fingers),
so a simulation of the schematic sees the drawn junctions. ``python -m
veralo.junctions`` netlists each schematic, matches its instances to the drawn
fingers by kind, gate net, source and drain nets, W and L, and writes the
figures together with an instance ``lvs_format`` that puts them in the LVS
netlist. It fails when the schematic and the layout hold different devices (a
finger count that differs, or a device on either side only), so the two device
lists, dummies included, are compared on every run. ``--check`` reports a
schematic that has drifted from the layout. ``tests/test_contacts.py`` compares
the MOS figures (``veralo.layout.mos_junctions``, summed from the same finger
records) with the drawn diffusion and, for ``nmos_f4`` with one column, with a
count by hand (0.85 and 0.56 um2, 7.70 and 5.12 um).
``tests/test_rows.py`` compares the row figures with the drawn diffusion and
with two rows counted by hand.

Netgen's setup for the kit drops these four properties before it compares
devices, so they cause no LVS property error and LVS does not check them
either. ``make check-junctions`` is the project's own comparison. It reads the
netlists that ``signoff run signoff/primitives.toml`` extracts
(``build/signoff/primitives/netlists``), sums the source and drain area and
perimeter of every MOS on each net, and fails on any net of a transistor test
cell whose totals differ from the schematic netlist's by more than 0.1 % (of at
least 1 um2 or 1 um), or that has junctions in only one of the two. ``make
test`` runs it after signoff.

Dummies whose source and drain are one net (the NMOS pair's and the mirrors')
are summed apart. Magic 8.3 gives such a device the area and perimeter of one
side only and zero for the other, so the extracted netlists hold half the
drawn diffusion of those dummies (0.85 of 1.70 um2 in ``pair_abba``). The
comparison requires the same nets on both sides and fails if the extracted
total exceeds the drawn one, and it prints both. The schematics keep the drawn
figure, which is the diffusion that is really there. The extracted netlist
therefore lacks about 1 fF of junction capacitance on such a dummy's net. After
``signoff run signoff/primitives.toml`` of 2026-12-20 (the run that gives the
figures below), ``make check-junctions`` found the other totals of all 15
transistor test cells equal on every net.

.. list-table::
   :header-rows: 1
   :widths: 18 46 12 24

   * - Cell
     - Contents
     - Area (um2)
     - Bench figure, worst corner
   * - ``stack_li_m4``
     - a 1 x 1 um li to met4 stack after a res_xhigh_po segment of
       0.69 x 0.6 um, beside the same segment into an li pad alone, in a
       p-tap guard ring
     - 53.49
     - stack 4.530 ohm (all corners)
   * - ``nmos_f4``
     - NMOS, 4 fingers of 1 x 0.35 um, 3 licon columns on each source and 1
       on each drain, p-tap
     - 17.32
     - current ratio 0.984 (ff)
   * - ``pmos_f3``
     - PMOS, 3 fingers of 1.5 x 0.35 um, 3 columns on each source and 2 on
       each drain, n-tap in n-well
     - 18.89
     - current ratio 0.981 (ff)
   * - ``nmos_ring``
     - NMOS, 2 fingers of 1 x 0.5 um, 3 source and 1 drain columns, no tap,
       inside a p-tap guard ring at the minimum spacing
     - 22.31
     - current ratio 0.989 (ff)
   * - ``nmos_stacks``
     - NMOS, 2 fingers of 1 x 0.35 um, 3 source and 1 drain columns, drain on
       met2, gate on met3 and source on met4 through met1 stacks
     - 20.53
     - current ratio 0.984 (ff)
   * - ``nmos_l1_f8``
     - NMOS, 8 fingers of 5 x 1 um, 3 source and 1 drain columns, p-tap
     - 102.36
     - current ratio 0.984 (ff)
   * - ``pmos_l05_f8``
     - PMOS, 8 fingers of 4 x 0.5 um, 3 source and 1 drain columns, n-tap in
       n-well
     - 66.31
     - current ratio 0.986 (ff)
   * - ``pair_abba``
     - NMOS pair, one ABBA row of units of 2 fingers of 2 x 0.35 um, a dummy
       at each end, inside a p-tap guard ring that ties the dummy gates
     - 55.30
     - imbalance 0.00099 (ff)
   * - ``pair_2d``
     - the same units in two rows, ABBA over BAAB, 2 x 4 units with dummies
     - 150.59
     - imbalance 9.8e-7 (ff)
   * - ``nmirror``
     - NMOS cascode mirror 1:2, 2 reference and 4 output units, fingers of
       2 um, mirror L 1 um, cascode L 0.5 um, dummies, p-tap
     - 168.29
     - ratio 2.0028 (ff)
   * - ``pmirror``
     - the same in PMOS, n-tap in n-well
     - 170.13
     - ratio 2.0029 (ff)
   * - ``pair_abba_s3``
     - ``pair_abba`` with three licon columns on every source
     - 86.95
     - imbalance 0.00020 (ff)
   * - ``ppair_abba``
     - PMOS pair, one ABBA row of units of 2 fingers of 2 x 0.35 um, three
       source columns, a dummy at each end between vdd and the source, n-tap
       in n-well on vdd
     - 58.26
     - imbalance 0.00043 (ff)
   * - ``pmirror_m6c2``
     - PMOS cascode mirror 1:2, 1 reference and 2 output units of six mirror
       fingers (L 1 um) and two cascode fingers (L 0.5 um) of 2 um,
       dummies, n-tap in n-well
     - 188.23
     - ratio 2.0016 (ff)
   * - ``nmirror_plain``
     - NMOS mirror 1:4 without cascode, 1 reference and 4 output units of 2
       fingers of 2 x 1 um, dummies, p-tap
     - 75.66
     - ratio 4.0043 (ff)
   * - ``pload_split``
     - split PMOS load, ``ABBAABBAabbaABBAABBA`` of units of 2 fingers of
       2 x 0.5 um (16 fixed and 4 CMFB fingers on each of ``yp`` and
       ``yn``), three columns on the vdd sources and one on the drains,
       dummies, n-tap in n-well
     - 253.24
     - imbalance 0.00017 (ss), CMFB share 0.1998 (ss)
   * - ``res_xhigh_chain``
     - 6 res_xhigh_po segments of 0.69 x 0.6 um in series (11.29 kohm at tt,
       R1 of the first integrator) with a dummy at each end, inside a p-tap
       guard ring
     - 81.32
     - ratio 1.0165 (ff)
   * - ``mim_4x4``
     - 4 x 4 cap_mim_m3_1 units of 10 x 10 um (3.35 pF at tt) in a ring of
       20 dummy units
     - 4595.9
     - ratio 1.0173 (ff)

The areas and figures come from ``signoff run signoff/primitives.toml``
(signoff 1.6c, 2026-12-20), with the extracted netlists carrying wiring
resistance and capacitance (``parasitics = "rc"``). The figures of the cells
that were there before are unchanged from the run of 2026-12-19, except
``res_xhigh_chain``, which grew from four to six segments when the integrator
chain set R1 at six unit segments (rerun on 2026-12-20).

Sign-off
--------

``signoff/primitives.toml`` lists every test cell for DRC (the kit's KLayout
deck and Magic's full rules), LVS and extraction at the three corners of the
specification. Its benches in ``benches/primitives/`` hold the project's own
rows. Each row's bounds were written before its first run.

.. list-table::
   :header-rows: 1
   :widths: 16 54 14 16

   * - Bench
     - What it measures
     - Row
     - Figures (tt, ss, ff)
   * - ``mos_dc``
     - drain current of each extracted MOS at VGS = VDS/2 against a kit
       device of the drawn size
     - 0.98 to 1.02
     - see the table above
   * - ``stack_dc``
     - 0.1 mA through each branch of ``stack_li_m4``, the stack's resistance
       as the difference of the two
     - 4.30 to 4.76 ohm
     - 4.5297, 4.5295, 4.5297
   * - ``pair_dc``
     - half A over half B minus one, both gates at 0.78 V, drains at VDD, a
       tail of 1 uA per um of width; the PMOS pair with its gates at 0.4 V,
       its drains on ground and the tail from VDD
     - -0.001 to 0.001
     - 0.00085, 0.00069, 0.00099 (one row); 0.00017, 0.00014, 0.00020 (one
       row, three source columns); 8.5e-7, 7.2e-7, 9.8e-7 (two rows);
       0.00038, 0.00034, 0.00043 (PMOS)
   * - ``mirror_dc``
     - output over reference current, 20 uA in (10 uA for the plain mirror),
       the cascode gates 0.2 V beyond the diode, the output held at the
       input's voltage
     - 1.98 to 2.02 (3.96 to 4.04 for 1:4)
     - 2.0023, 2.0018, 2.0028 (NMOS); 2.0025, 2.0021, 2.0029 (PMOS);
       2.0014, 2.0011, 2.0016 (PMOS, six mirror fingers); 4.0036, 4.0030,
       4.0043 (plain NMOS 1:4)
   * - ``split_load``
     - ``yp`` over ``yn`` current minus one, both parts on one gate bias
       0.55 V below VDD, the drains 0.5 V below it; and on each drain the
       CMFB gate's share of the transconductance, from an ac run of two
       copies at the same operating point, one driven at each gate
     - -0.001 to 0.001; share 0.198 to 0.202
     - 0.00015, 0.00017, 0.00015; share 0.1998 on both drains at every
       corner
   * - ``res_dc``
     - resistance of the chain against four kit res_xhigh_po_0p69 of the drawn
       segment in series, 0.1 V across each
     - 0.99 to 1.02
     - 1.0149, 1.0132, 1.0175
   * - ``mim_ac``
     - capacitance from top to bottom at 1 MHz against 16 kit cap_mim_m3_1 of
       the drawn unit, and the top plate's capacitance to ground as a share
     - 1.00 to 1.05, share 0.01 or less
     - 1.0151, 1.0133, 1.0173; share 0.0022, 0.0019, 0.0025

Every row is met, and the run of 2026-12-20 ends in ``SIGNOFF PASS``. The MOS rows needed the
extra source columns described in the next section.

The CMFB share first compared the CMFB part alone (the fixed gates on VDD) with
both parts on. That read 0.2015, 0.2024 and 0.2015 and missed the row at ss,
because the supply rail of the row then carries a fifth of the current and
drops less, which raises the CMFB part's gate drive alone. The bench now drives
each gate with an ac source at one shared operating point, which is the share
of the load that the CMFB loop moves. On the schematic netlist it reads exactly
0.2 (``signoff sim signoff/primitives.toml split_load --schematic``), and the
extracted 0.1998 is the wiring's.

The stack row is the hand figure of the stack within 5 %. Magic's tech file gives
9.3 ohm per mcon, 4.5 per via, and 3.41 per via2 and via3, and the 1 x 1 um stack
holds 4 mcon, 9 via, 4 via2 and 4 via3, so the stack is
9.3/4 + 4.5/9 + 3.41/4 + 3.41/4 = 4.53 ohm (``veralo.layout.stack_ohm``). The
extracted 4.5297 ohm agrees within 0.01 %, so Magic's extraction of a stack is
the sum of its cuts and the metal spreading is negligible. The row fails if a
level is lost or the resistance doubles. A plain metal body cannot separate the
stack's two ends, because Magic 8.3 (revision 629) ends its resistance
extraction in a segmentation fault on a res_generic_l1, m1, m3 or m4 body (the
four tried on this machine, each beside the same stack). ``stack_li_m4`` uses two
equal res_xhigh_po segments instead, whose own wiring cancels in the
difference.

LVS does not compare resistor bodies, so ``res_dc`` is what holds the chain's
value. The excess over the kit devices is a constant 112.6 ohm at every corner:
about 21.6 ohm from each port into its head and 23.2 ohm for each join, from
Magic's wiring resistance. Part of it may be contact resistance that the kit's
model already counts in its end resistance, which has not been checked. With
``parasitics = "c"`` the ratio is 0.99999. The MIM array reads 1.0151 of the
kit units at tt in ``signoff run signoff/primitives.toml`` of 2026-12-20, which
is 49.7 fF over sixteen units of 206.0 fF (``tests/test_mim.py``). That excess is taken to be the met4 spines
and buses over the bottom plate, but no run has separated it. The extraction
is the same at every corner. Because ngspice 45 drops the model's
temperature coefficients on the body of res_xhigh_po, ``res_dc`` says nothing
about temperature.

Two short tests compare a kit device with a hand calculation from its model card:
one 10 x 10 um cap_mim_m3_1 simulates at 206.0 fF against 207.6 fF from
2.00 fF/um2 and 0.19 fF/um of edge (``tests/test_mim.py``), and one
res_xhigh_po_0p69 of 0.6 um simulates at 1890.1 ohm against the same by hand
(``tests/test_resistor.py``). Both allow 2 %.

Source and drain contacts
-------------------------

With one licon column on each source and drain, the plain MOS cells lost 1.6 to
4.6 % of their current at ff and -40 °C, where the current is highest. Extra
source columns change nothing but the contact resistance, and in the study
below they bring ``nmos_f4`` at ff from 0.9712 to 0.9842 and ``pmos_f3`` from
0.9536 to 0.9800, so most of the loss is contact resistance.
Magic's tech file gives 185 ohm per licon on n diffusion and 585 ohm on p
diffusion. At the minimum pitch a column on a 1 um NMOS finger holds 3 cuts
(62 ohm), and one on a 1.5 um PMOS finger holds 4 (146 ohm). The drop per finger
does not depend on the finger width, because the cut count and the current both
grow with W.

The study below rebuilds the four cells with one to three columns and runs
``mos_dc`` and ``mos_cd`` on each extracted variant. ``mos_cd`` gives the drain
capacitance per finger at 100 MHz, with the drain at VDD/2 and the gate at VDD/2,
so every device is in saturation as the OTA's output cascodes are. It includes
junction, gate to drain and wiring capacitance. A 10 fF capacitor in the same
deck reads 10.00 fF at every corner, which checks the method.

.. include:: contact_study.rst

Read the table as follows:

* The source columns set the current. Drain columns move it by 0.0004 or less
  at ff, because the drain resistance only lowers VDS in saturation, except on
  ``pmos_f3`` (L = 0.35 um), where the second and third drain columns are worth
  0.0012 and 0.0004.
* Three source columns and one drain column meet every row at every corner, at
  3 to 13 % more drain capacitance per finger than one column, which this study
  does not break down further. ``pmos_f3`` then reads 0.98001 at ff, which meets
  the row by 1e-5. A second drain column gives it 0.9812 for 35 % more drain
  capacitance, and the test cell uses it.
* Each extra drain column adds 0.18 to 0.28 fF per um of finger width on the
  NMOS and 0.12 to 0.24 fF on the PMOS, about a third more for the 1 and 1.5 um
  fingers. Keep one drain column on the OTA's output devices, whose node is
  capacitance-limited, and put the extra columns on the sources.
* Columns at the 0.17 um minimum spacing (the ``merged`` rows) do worse than
  columns 0.18 um apart on three of the four cells. Magic's GDS reading merges
  cuts that close into one contact region, and the extracted netlists show the
  diffusion resistance taken from the gate to the region's centre: 16.8 ohm per
  finger with one column and 57.6 ohm with three merged on ``nmos_f4``, 120 ohm
  per square over 0.14 and 0.48 um. That grows about as fast as the contact
  resistance falls. ``nmos_l1_f8`` is the exception (0.9862 merged against
  0.9833). The primitive always draws the 0.18 um gap.
* Extra columns cost area along the row: from 10.97 to 17.32 um2 for
  ``nmos_f4``.

Rerun the study with ``make contact-study``. It writes
``doc/contact_study.rst``, and fails if a variant misses DRC, LVS or
extraction, if a figure is missing, or if the check capacitor does not read
10 fF. Its own run's verdict gates nothing, because the rows there only make
signoff print the figures.

Structure check
---------------

Extraction and LVS cannot see an open guard ring, a pair that lost its dummies
or a pair whose halves no longer share a centroid. ``veralo.checks.structure``
reads a built GDS with ``klayout.db``, flattens the cell and traces nets from
polygons only, through poly, licon, li, mcon, met1 to met5 and their vias, with
source and drain (diffusion outside poly) and tap joined to li through licon.
Labels and pins never join two nets. A capacitor or a resistor is a break in the
trace: via3 over capm joins only capm to met4, and poly under poly.res is left
out, so a sense resistor or an integrating capacitor never merges two nets.

A gate is a piece of poly over diffusion, and it is PMOS where it lies in
n-well. A tap in n-well is an n-tap, and any other tap is a p-tap. A gate is a
dummy when its net holds the tap of its own well (p-tap for NMOS, n-tap for
PMOS), through any conductor. A diffusion island is a row. The row runs across
its fingers, and a finger's direction is the way its poly runs on past the
diffusion, so a row whose fingers are longer than the row is read correctly. A
row with two or more active gates is a matched row. Resistor bodies (poly under
poly.res) are grouped into rows the same way, with bodies less than 1 um apart
along the row in one row, and a body is a dummy when both of its heads sit on
the tap of its own well. A MIM unit is one capm shape, and it is a dummy when
its top plate is on the net of the met3 under it.

``veralo.cells.STRUCTURE`` says what each test cell must hold:

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Expectation
     - Cells
     - Fails when
   * - ring
     - ``nmos_ring``, ``pair_abba``, ``pair_2d``, ``pair_abba_s3``
     - no tap shape is a closed loop ("guard ring is not a closed loop of
       tap"), or no closed loop of the tap of a gate's own well encloses every
       gate of that well ("closed p-tap loop holds")
   * - rows
     - every cell with a pair or a group
     - there is no matched row, a matched row's gates do not all run one way,
       a matched row has an active gate at either end ("matched row lacks a
       dummy at"), or an end dummy's gate length differs from its neighbour's
   * - pair
     - none of the test cells, which name their halves in a ``Group``
     - the matched rows do not hold exactly two gate nets, the two halves
       (every active gate on each net, inside a matched row or not) differ in
       gate count or gate area, or their gate-area centroids differ by more
       than one 5 nm grid step on either axis ("pair gate centroids differ by")
   * - mim
     - ``mim_4x4``
     - no unit sits between two nets, the units differ in size, or an active
       unit lacks a unit at any of its eight neighbouring grid places ("the
       dummy ring is open")
   * - resistors
     - ``res_xhigh_chain``
     - there is no active resistor body, a body has no head, a row holds
       bodies of more than one size, or a row has an active body at either end
       ("resistor row lacks a dummy at")
   * - ``Group``
     - a group named pair in every pair cell; mirror and cascode groups in
       ``nmirror``, ``pmirror`` and ``pmirror_m6c2``, a mirror group in
       ``nmirror_plain``; load, fixed part and CMFB part in ``pload_split``
     - see Groups below (a group also expects rows)

``make check-structure`` checks every built cell and prints one line for each. A
missing, unreadable or garbled GDS, a file without the cell, an entry in
``STRUCTURE`` that names no cell of ``veralo.cells.CELLS``, and a crash are
failures. ``make test`` runs it after pytest.

``tests/test_structure.py`` draws each case as a small layout, with its verdict
written before its first run. A dummy drawn on a diffusion of its own fails the
row on purpose, because the end unit then sits at a diffusion edge and sees
another stress than the inner units. Cases that fail today stay in as listed
misses in ``tests/misses.toml``, each with its reason. pytest prints them under
"listed misses" and counts them as missed, and CI does not fail on them. A
listed case that starts to pass fails until it is taken off the list. The list
holds one structure case today: a dummy placed 0.3 um further out than the
finger pitch still passes, because the check does not compare the dummy's gap
with the row's.

Groups
~~~~~~

A pair keyed on its two gate nets fits only a simple pair. In a split load the
halves are the two drains (``yp``, ``yn``), each driven from two gate nets
(``vbp`` for the fixed part, ``vcmfb`` for the CMFB part), and in a mirror the
reference and the output share one gate net. For these you name each half by
(gate net, drain net) pairs in a ``veralo.checks.structure.Group`` and put it
in the cell's ``STRUCTURE`` set next to the expectation names. An entry for a
split load with its two parts, and one for a 1:2 mirror whose gates are tied
to the reference input ``in``, read:

.. code-block:: python

   from veralo.checks.structure import Group

   STRUCTURE = {
       "pload_split": {
           Group("load", ((("vbp", "yp"), ("vcmfb", "yp")), (("vbp", "yn"), ("vcmfb", "yn")))),
           Group("fixed part", ((("vbp", "yp"),), (("vbp", "yn"),))),
           Group("CMFB part", ((("vcmfb", "yp"),), (("vcmfb", "yn"),))),
       },
       "nmirror": {Group("mirror", ((("in", "xr"),), (("in", "xo"),)), (1, 2))},
   }

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Field
     - Meaning
   * - ``name``
     - the group's name in messages ("load", "mirror")
   * - ``halves``
     - two halves, each a tuple of one or more (gate net, drain net) pairs
   * - ``ratio``
     - the unit ratio of half 0 to half 1 as two positive integers, (1, 1)
       unless given

Net names come from texts on the label and pin layers of li1 and met1 to met5,
and they are read only for groups. Each text takes the net of the conductor of
its own layer under it. A gate's
source and drain nets are the diffusion just outside it on both sides along its
row. A gate belongs to a half when its gate net is one of the half's gate nets
and either of its source and drain nets is the drain net named with it. Dummies
never belong to a half.

A group fails when:

* its fields are malformed ("malformed group"), for example one half, an empty
  half, a pair that is not two names, a ratio that is not two positive
  integers, or one pair named in both halves
* a label sits on no conductor of its own layer ("sits on no"), where every
  label of the cell is checked once any group is expected
* a name of the group has no label ("has no label in the cell"), or its labels
  sit on two or more nets ("label yp sits on 2 nets")
* a gate on one of its gate nets has no single direction, so its drain is not
  known ("runs no single way")
* a gate belongs to both halves ("belongs to both halves") or a half holds no
  gate ("holds no gate")
* the gate counts are out of ratio ("mirror halves hold 4 and 4 gates where the
  ratio is 1:2"), or the gate areas are, by more than 25 nm2 per ratio unit
* the area-weighted gate centroids of the halves differ by more than 5 nm on
  either axis ("load gate centroids differ by", or "pair gate centroids differ
  by" for a group named "pair", as the pair expectation gives)

A passing group adds a part such as "load centroids 0 nm, 0 nm apart" to the
cell's line. Every active gate of the cell on a half's nets joins that half, so
a device elsewhere in a larger block that shares both nets is counted with it.
The check compares gate count and area, not the width and length of each unit.

Faults
------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the
project, builds with ``make views`` and expects to be caught.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Change
     - Caught by
   * - ``ring_spacing_cut``
     - the guard ring is drawn 0.2 um inside the spacing it was given
     - DRC (difftap.3 on ``nmos_ring``)
   * - ``ring_open``
     - the right side of every guard ring is left out
     - ``make check-structure``, "guard ring is not a closed loop of tap"
   * - ``dummies_lost``
     - the pair test cells are drawn without their row-end dummies
     - ``make check-structure``, "matched row lacks a dummy at"
   * - ``centroid_broken``
     - the pair test cells place their units A A B B
     - ``make check-structure``, "pair gate centroids differ by"
