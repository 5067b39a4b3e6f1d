OTA
===

The OTA is a fully differential telescopic stage with regulated cascodes on a
1.26 to 1.54 V supply. An NMOS input pair (M1, M2) sits on an NMOS tail (M0).
Its NMOS cascodes (M3, M4) are held by one fully differential folded booster
(An) with 0.8 pF on each of its outputs, and its PMOS cascodes (M5, M6) by two
single-ended folded boosters (Ap). Each PMOS load is split into a fixed part
(M7F, M8F) and a CMFB part (M7C, M8C) of 15 % of the load. Every bias comes
from the 10 uA reference drawn into the ``iref`` pin. Every device is a kit
device: nfet_01v8_lvt and pfet_01v8_lvt with L of 0.35 um or more,
cap_mim_m3_1 and res_xhigh_po.

The sizes are generated from code. ``veralo/sizing/design.py``
sizes each device from its role against gm/ID tables that ngspice builds from
the kit (``make tables``, under ``build/gmid``), and writes
``design/ota_sizes.toml``. ``veralo/sizing/netlist.py`` writes the OTA
subcircuit from that file, with the drawn source and drain junctions of each
finger from the layout library. ``make check-sizes`` fails when the committed
file differs from what the code generates, and CI runs it as its own step
before ``make test``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential output, 1 pF per side in every bench
   * - vcm
     - input
     - common-mode reference of the inputs and the outputs, 0.78 V
   * - iref
     - input
     - 10 uA drawn from the pin into the tail's reference branch. No block
       of the project makes this current, so its accuracy is that of your
       bias generator. Every figure is at exactly 10 uA. GBW falls with a
       smaller current and the supply current rises with a larger one, and
       the tolerance over which the rows hold has not been run.
   * - vdd, vss
     - supply
     - 1.4 V +- 10 %

Topology
--------

The table gives each group and the rule that sizes it. The sizes themselves,
with every device, finger plan and current, are in ``doc/ota_results.rst``
(Devices), which ``python -m veralo.sizing doc`` writes.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sizing rule
   * - Input pair
     - M1, M2
     - gm/ID of 17.6 at ss and 125 °C and 200 uA a side, L 0.35 um. M1 is
       in fingers whose count is a multiple of 20, so the reference replica
       M1R is whole fingers. M2 has M1's total width in 62 fingers of
       5.01 um against M1's 60 of 5.18 um, so the two halves are not alike.
   * - Tail
     - M0, M0R, M1R
     - 400 uA at gm/ID 19 (L 0.5 um). The reference branch takes the 10 uA
       from ``iref`` through M1R, a 1/20 copy of M1 with its gate on vcm, into
       M0R, a 1/40 copy of M0 in the same finger width. M0R therefore sits at
       the tail's own VDS. The other NMOS sinks copy M0R.
   * - NMOS cascodes
     - M3, M4
     - gm/ID 16.1 at tt, L 0.35 um, gates held by 0.8 pF each (C3P, C3N)
   * - PMOS cascodes
     - M5, M6
     - gm/ID 12.8 at tt, L 0.5 um
   * - Loads
     - M7F, M7C, M8F, M8C
     - gm/ID 13 at tt and L 0.75 um, split 85/15. The CMFB part takes the
       error amplifier's output, and the fixed part takes the same voltage
       through a 250 kohm res_xhigh_po low-pass (RLP), so at DC the whole load
       is in the common-mode loop and above a few hundred kilohertz only the
       CMFB part is.
   * - An booster
     - MAT, MAP, MAN, MKP, MKN, MKCP, MKCN, MASP, MASN, MAB, MAD
     - PMOS pair on 10 uA, folded into cascoded NMOS sinks of 7 uA, with
       2 uA long-L PMOS output sources. Its PMOS bias diode (MAD) has its own
       2 uA sink (MAB), which booster_bias_open cuts. The diode and the
       sources run at half the current density of the other PMOS sources, so
       the output sources keep 50 mV over VDSAT under the M3 gates at ff and
       125 °C.
   * - An common mode
     - MCT, MCA1, MCA2, MCB, MKD, MKCB, MKCD
     - a 6 uA PMOS difference pair that compares the average of the M3
       sources with vref3 and feeds the sinks' diode from the vref3 side
   * - M3 source reference
     - MXF, MXS
     - vref3 is vcm less the VGS of a sparse input-type follower at 1 uA, so
       it sits about 0.14 V above the tail at tt and follows it
   * - Ap boosters
     - MBT, MBA, MBB, MBSA, MBSB, MBCA, MBCB, MBMA, MBMB (each side)
     - NMOS pair on 12 uA, folded into PMOS cascodes over an NMOS mirror, with
       9 uA fold sources so each output branch carries 3 uA. The tail and the
       fold sources are widened or narrowed from the tables for their own VDS
       against the mirror's reference.
   * - Ap reference
     - MRA, MRAS, MRB, MRBS, MPCD, MPCS
     - vrefp is vdd less the VSG of a PMOS diode (10/2 um at 2 uA) plus the VSG
       of a sparse follower (20/0.5 um), which sets VSD of the loads. A PMOS
       diode biases the Ap cascodes.
   * - CMFB
     - RSP, RSN, CSP, CSN, MET, MEA, MEB, MEDA, MEDB
     - 3.5 Mohm of res_xhigh_po and 40 fF of MIM on each side, an NMOS pair on
       40 uA with PMOS diode loads sized for the load's VSG at their own VSD
   * - Clamps
     - MCLM, MCLL
     - an off NMOS on the sense midpoint and an off PMOS on the fixed load
       gate, so neither node is left without a junction to a rail

How the hazards of the whole-OTA study are met
----------------------------------------------

Bias drops that follow the resistor's temperature (W1) do not occur. vref3 and
vrefp are MOS replicas, the sense and low-pass resistors carry no DC current,
and no resistor sets a bias. The benches still use the temperature-corrected
res_xhigh_po (``make models``) for the sense resistors' value.

Every booster branch carries at least 1 uA by design, and the sizing refuses a
design where one does not (W2). The mismatch study below runs the booster
branches at ss, 125 °C, 1.26 V and at tt. A first version with 1 uA Ap output
branches failed it: in 5 of 40 samples at tt and 2 of 40 at ss and 125 °C the
Ap tail took all of its fold sources' current, an output branch cut off and the
DC gain fell to 46.5 to 54.1 dB. The output branches now carry 3 uA, the tail
and fold sources are sized for their own VDS, and the An common-mode pair runs
on 6 uA.

The reference current goes straight into the tail's reference branch, so no
shift current returns through it (W3), and the supply bench draws the 10 uA
from vdd. The reference device M0R is one finger of M0's own width.

The sense network has Rs Cs of 140 ns, and the step of vcm is run for 2.3 us
after the step with its final value from a DC point at the new vcm (W4). The
settling time to 0.5 mV is given below.

Nodes without a junction to a rail (W5 and the study's third finding) are the
sense midpoint and the fixed load gate, and each has a clamp. The resistor
model still lets ngspice's operating point land on false points with the
outputs far outside the rails (see Operating points below).

Figures
-------

Every figure in this section comes from the runs of ``make ota-runs`` of
2026-12-20 on the committed sizes, which ``doc/ota_results.rst`` tables in
full, and from ``python -m veralo.sizing predict`` on the same sizes.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 27
     - Where
     - Specification
     - Design target
   * - DC gain
     - 73.1 dB
     - ff, 125 °C, 1.26 V
     - 60 dB or more
     - 66 dB
   * - GBW into 1 pF per side
     - 427.8 MHz
     - ss, 125 °C, 1.26 V
     - 375 MHz or more
     -
   * - GBW with 25 fF more per output
     - 419.4 MHz
     - ss, 125 °C, 1.26 V
     -
     - 400 MHz
   * - Phase margin
     - 60.4 degrees
     - ss, -40 °C, 1.54 V
     - 55 degrees or more
     - 60 degrees
   * - Common-mode loop phase margin
     - 59.8 degrees
     - ff, 125 °C, 1.54 V
     - 45 degrees or more
     - 50 degrees
   * - Input noise at 5 MHz
     - 6.37 nV/rtHz
     - ss, 125 °C, 1.26 V
     - 8 nV/rtHz or less
     - 7 nV/rtHz
   * - Supply current, reference included
     - 0.528 mA
     - ff, 125 °C, 1.54 V
     - 0.6 mA or less
     - 0.57 mA
   * - Swing with the gain at 54 dB or more
     - 0.80 Vpp
     - ff, 125 °C, 1.26 V
     - 0.6 Vpp or more
     -
   * - Lower gain at +-0.3 V
     - 66.7 dB
     - ff, 125 °C, 1.26 V
     - 54 dB or more
     -

Every design target is met. The swing sweep stops at +-0.5 V, so 1.0 Vpp
means the whole sweep. Every device keeps at least 52 mV between VDS and
VDSAT at every combination (M7F and M8F at ss, -40 °C, 1.26 V, and the An
output sources MASP and MASN at ff, 125 °C, 1.26 V are the closest).

The common-mode loop crosses at 14.9 to 21.1 MHz. After a 50 mV step of vcm
the output common mode overshoots by at most 30.4 mV (ff, 125 °C, 1.4 V) and
settles to 0.5 mV of its DC value within 766 ns (ss, -40 °C, 1.26 V). Every
start-up from zero settled, within 20 us, at the OTA's own point.

With the current into the An booster's own PMOS bias diode cut (the net of
booster_bias_open), the gain falls to 25.8 dB or less at every combination and
the M3 gates fall, to between 0 V and 0.78 V.

Over 40 mismatch samples at ss, 125 °C, 1.26 V the least booster branch
carries 1.171 uA (MASP) and the DC gain lies between 74.3 and 77.3 dB. At tt,
27 °C, 1.4 V the least branch carries 1.073 uA (MCA2) and the gain lies
between 79.2 and 82.5 dB. The samples use the kit's mismatch parameters at the
fixed seeds 2412 to 2451.

The sizing's own prediction, from the tables alone, gives 73.9 dB of gain,
459 MHz of GBW, 6.58 nV/rtHz and 0.527 mA at the worst combinations. At tt,
27 °C and 1.4 V it gives 81.38 dB, 581 MHz and 4.83 nV/rtHz against 81.42 dB,
549 MHz and 4.40 nV/rtHz simulated (``tests/test_sizing.py``). GBW is
predicted about 6 % high because the boosters' own poles are left out.

Predictions
-----------

``python -m veralo.sizing predict`` computes each combination from the tables
alone: the tail and vref3 nodes from the pair and follower VGS, vrefp from the
two VSG, gm1, the output resistance from ro of M1, M3, M5 and M7 at their
estimated VDS with each booster's gain (input gm over its output source in
parallel with its folded cascode) and the sense resistor at its corner with
the card's temperature coefficient, the output capacitance from the intrinsic
drain capacitance and drawn junctions of M3 and M5 plus the sense capacitor
and 25 fF of wiring, GBW from that capacitance with the pole at the M3 sources,
and the noise of the pair, the loads and each booster's input noise through
the ro that it regulates. ``tests/test_sizing.py`` compares gain, GBW and
noise with ngspice on the written netlist at tt, 27 °C and 1.4 V.

The predicted swing is the range over which M3 and M5 stay saturated. The
simulated swing is wider, because the boosters hold the gain after M5 leaves
saturation.

Candidates tried
----------------

The design reached its sizes in the steps below. The first three came from
hand-written prototype decks of the same topology, the rest from
``python -m veralo.sizing run`` and ``mismatch`` on earlier versions of the
sizing code, all on 2026-12-20. The prototype decks are not kept, and their
figures are given only to explain the choices.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Result
     - Change
   * - Fixed load part from a replica branch whose M7 copy is a wide-swing
       diode through an M5 copy
     - at ff and 125 °C the M5 copy left saturation, the fixed part carried
       0.92 of its branch and the output common mode rose by 90 mV
     - the fixed part takes the CMFB output through a low-pass
   * - Loads of L 0.5 um, Ap boosters on 4 uA
     - 9.18 nV/rtHz at ss, 125 °C and 1.26 V, about 70 % of it from the Ap
       boosters
     - loads of L 0.75 um and 600 um, Ap boosters on 8 uA with a wider pair:
       5.9 nV/rtHz
   * - CMFB on 20 uA driving 0.2 of each load
     - common-mode phase margin 37.4 to 42.1 degrees at tt and 125 °C
     - CMFB on 40 uA driving 0.15: 58.5 degrees or more
   * - Ap output branches of 1 uA
     - 7 of 80 mismatch samples cut an output branch off, with DC gain down
       to 46.5 dB
     - 2.5 uA output branches and a 6 uA An common-mode pair: no branch cut
       off, least 0.94 uA
   * - Ap output branches of 2.5 uA on an 8 uA tail
     - 7.13 nV/rtHz at ss, 125 °C and 1.26 V, over the design's own 7, because
       the fold sources and mirror now carried more current against the pair
     - a 12 uA tail with 3 uA output branches: 6.39 nV/rtHz there
   * - An output sources at MP0's current density
     - 29 mV over VDSAT at ff, 125 °C and 1.26 V
     - the An bias diode and sources at half that density: 52 mV
   * - Ap reference diode of 1/0.5 um, then 5/2 um
     - the narrow diode read 30 mV off the tables, and 5/2 um raised VSD of
       the loads to 0.29 V at ff and 125 °C, where the swing fell to 0.599 Vpp
       at 1.26 V
     - 10/2 um, two whole table fingers: 0.798 Vpp there
   * - M3 of 20 fingers, 0.5 pF on each M3 gate
     - 58.6 degrees at ss, -40 °C, 1.54 V and 413.4 MHz at ss, 125 °C,
       1.26 V
     - M3 of 10 fingers with 0.8 pF: 60.2 degrees and 426.6 MHz at the same
       two combinations (ac bench on copies of the sizes with M3 and C3
       edited, against 59.7 and 422.5 for 12 fingers with 0.5 pF)

Operating points
----------------

The sense midpoint reaches the outputs only through res_xhigh_po, whose body is
a voltage-dependent behavioural resistor in ngspice 45. From a cold start,
ngspice's gmin stepping sometimes ends on a point with the midpoint or the
outputs tens of volts outside the rails, where a segment's body is driven far
past its range. Such a point is no solution of the circuit. Removing either
midpoint clamp or changing the stepping only moves the failures to other
combinations, and plain resistors in place of the sense resistors never show
it.

The project's runs therefore start each combination with the start-up bench.
Supply, reference and vcm ramp from zero, a proportional differential servo
holds the outputs together, and the bench must settle at the OTA's own point
(output common mode within 0.15 V of vcm, supply current between 0.2 and
0.8 mA). Every net's settled voltage then becomes the nodeset of the other
benches. Each bench still prints its operating point first and is run again
with the next stepping strategy (``STRATEGIES`` in
``veralo/sizing/benches.py``) when that point is false. A transient recomputes
its own starting point, so the common-mode step also checks that its trace
starts where the operating point was. In the runs tabled above every bench
but the swing sweep found its point with the first strategy. The swing sweep
needed further strategies for some targets at 21 of the 27 combinations, and
found a true point for every target. In an earlier run of the same kind one
target at ff, -40 °C and 1.26 V found none, so the sweep counts such a target
as a point without the gain. The signoff benches of the next OTA issue need the
same care.
