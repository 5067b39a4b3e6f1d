Design review
=============

The first design built with Veralo is the front end of a fourth-order
continuous-time sigma-delta modulator clocked at 125 MHz with an OSR of 25. It
consists of a gain-boosted telescopic OTA on a 1.4 V supply, the first
active-RC integrator with its NRZ DAC cell, and a capless LDO that makes the
1.4 V supply from 1.8 V. Before any of it was designed, the architecture was
worked through case by case at the worst corners, and every fault that could be
shown with a number is listed below with the fix that the Veralo architecture
now carries.

The layout primitives (via stack, multi-finger LVT MOS, closed p-tap guard ring,
NMOS and PMOS common-centroid pairs, split load, cascode and plain mirrors, MIM
unit array and res_xhigh_po segments),
the structure check, the loop model, its integrator chain and the OTA's sizing
are built. The OTA's schematic, layout and sign-off, the integrator and the LDO
do not exist yet, so some of the tests named here are not built. Each such row
says so and, where one exists, names its entry in ``signoff/pending``.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The loop model is read with wp, dt1 and dt2 at zero and time counted
       in clock periods, using the coefficients of the Reconfigurable sigma
       delta ADC paper, section 2 and Table 1. The polynomial then describes
       five integrators. The sampled NRZ loop response starts at 36.4, 75.1
       and 136.7, and a single-bit run of 16384 samples diverges at every
       amplitude from 0.01 to 0.5 (SNR of -27 dB). No OTA or integrator
       figure can be derived from it.
     - high
     - The time unit, wp, dt1 and dt2 become parameters of a search for a
       bounded single-bit loop with an out-of-band NTF gain near 1.5. The
       report gives the interpretation found, the search and the runs that
       failed. If no interpretation is stable, the model synthesises its own
       fourth-order CIFB loop with NRZ DACs and excess-delay compensation.
     - The loop model (``doc/loop_model.rst``). The case is repeated by
       ``test_paper_reading_in_clock_periods_diverges`` in
       ``tests/test_loop.py``. The search of ``make doc`` found no stable
       reading with an out-of-band gain near 1.5 (least 2.09), so the model
       uses its own synthesised CIFB loop. ``test_realised_ntf_is_the_target``
       holds its out-of-band gain at 1.5,
       ``test_ct_pulse_response_matches_dt_equivalent`` and
       ``test_ct_pulse_response_against_lsim`` compare the CT response with
       the DT equivalent and with a second simulation, and
       ``test_design_file_matches_its_generator`` runs the chosen chain at its
       peak.
   * - R2
     - GBW at ss, 125 °C and 1.26 V. The OTA's own output capacitance is
       about 0.3 pF, not the 0.15 pF first budgeted, because M5 is 200 to
       800 um wide, and M3, the CMFB bypass (about 0.1 pF, which a
       differential signal sees in full) and the wiring add to it. A gm1 of
       2.87 mS into 1.3 pF reaches 350 to 365 MHz, and about 330 MHz when a
       simple tail mirror loses 7 % of its current at a tail node of 0.25 V.
     - high
     - The sizing code budgets the output node from the real device sizes.
       gm1 is sized for 3.2 mS at ss and 125 °C (about 200 uA per side on a
       wide pair), and the current is found in the CMFB and bias branches.
       The tail reference copies the tail's VDS, or the tail uses L of 1 um
       or more.
     - The sizing budgets the output node from the drawn sizes and the
       tables, and ``test_predicted_gbw_within_ten_percent`` compares its GBW
       with the ac bench on the sizing netlist at tt. The ac bench of
       ``make ota-runs`` gives GBW at all 27 combinations with and without
       25 fF of wiring on each output (``doc/ota_results.rst``). spec:gbw of
       the OTA sign-off is not built yet (``veralo:ota:gbw``).
   * - R3
     - DC gain at tt. M1 and M7 sit at a VDS of about 0.15 V, so at L of
       0.35 um ro1 is 5.6 kohm and ro7 is below 2 kohm. A half-circuit with
       ideal 30 dB boosters, a 1 Mohm CMFB half-load and 1 pF reached 60.0 to
       62.7 dB instead of the 69 dB first estimated. The 1 Mohm sense
       resistor also drops to 0.68 of nominal at ff and 125 °C.
     - high
     - The sizing code computes the output resistance from ro at each
       device's real VDS. Each booster must reach 40 dB or more, M5 and M7
       use L of 0.5 to 1 um, and the CMFB sensing never loads an output below
       2 Mohm at its lowest corner.
     - The sizing computes the output resistance from ro at each device's
       estimated VDS with each booster's gain and the sense resistor at its
       corner, and ``test_predicted_gain_within_ten_percent`` compares it with
       the ac bench at tt. ``test_sense_resistor_holds_two_megaohm_at_its_lowest_corner``
       holds the sense resistor. The ac and swing benches of ``make ota-runs``
       give the gain at 27 combinations. spec:dc_gain and spec:swing_gain of
       the OTA sign-off are not built yet (``veralo:ota:dc_gain``,
       ``veralo:ota:swing_gain``).
   * - R4
     - RC spread. res_xhigh_po moves by about -2.5e-3 per kelvin on top of
       its corners, so RC reaches 1.55 times nominal at ss and -40 °C with res
       and cap high, and 0.59 at ff and 125 °C with both low. The range first
       assumed was 0.75 to 1.28. The four integrators move together.
     - high
     - Every integrator gets a binary capacitor trim from 0.64 to 1.69 times
       nominal C, the four integrators share one trim code, and the loop
       model studies SNR over the whole range.
     - The RC study of ``make doc`` (``doc/loop_model.rst``): untrimmed the
       peak SNR holds within 1 dB from 0.867 to 1.062 of nominal RC, and a
       4-bit trim over 0.64 to 1.69 keeps it within 1 dB from 0.59 to 1.55.
       The trim helpers are tested in ``tests/test_loop.py``
       (``test_trim_*``). spec:gain_error of the integrator sign-off with its
       trim search (``veralo:integrator:gain_error``) is not built yet. Note
       that ngspice 45 does not apply this temperature coefficient at all (see
       S3 and the section below), so the integrator sign-off alone cannot cover
       the temperature part.
   * - R5
     - R2 of 200 kohm or more gives C2 of 40 fF or less against an OTA input
       capacitance of 0.14 to 0.26 pF. The second stage's feedback factor is
       then 0.13 to 0.22 and its loop bandwidth 50 to 88 MHz, and the OTA
       into 200 kohm still gives only about 52 dB.
     - medium
     - C2 must be at least five times the OTA input capacitance. The loop
       model treats the in-circuit gain as integrator leakage and reports its
       SNR cost. A remedy beyond a single-stage OTA is an architecture change
       and gets its own review.
     - The leakage study of ``make doc`` (``doc/loop_model.rst``): with the
       same OTA gain in all four integrators the peak SNR falls by 1 dB at
       31.7 dB. ``test_leaky_integrator_pole_by_hand`` checks the leak model.
       The in-circuit gain printed by the integrator bench
       (``veralo:integrator``) is not built yet. The R2 that the architecture
       derives from this bound is wrong (S1).
   * - R6
     - input_pair_quarter at ss and 125 °C. The 5 MHz noise of one device
       rises only from 3.48 to 4.37 nV/rtHz because it is thermal and gm/ID
       falls from 16.9 to 12.7. The total goes from about 5.8 to 7.4 nV/rtHz,
       still under 8, and the faults check would fail on that entry.
     - high
     - The entry stays. input_pair_quarter_gbw applies the same patch and
       fails on GBW (gm1 falls by about 25 %, GBW near 300 MHz). If the noise
       entry is not caught, it is listed in ``signoff/pending`` as a miss
       with the figure reached. The design is never moved toward the noise
       limit.
     - Not built yet. Both fault entries of the OTA sign-off
       (``veralo:ota:fault:input_pair_quarter``,
       ``veralo:ota:fault:input_pair_quarter_gbw``) and a schematic run of the
       patch at ss, 125 °C and 1.26 V.
   * - R7
     - tail_halved and input_pair_quarter were planned as patches to the
       generated sizes file. Without a build step nothing built changes and
       the fault is missed. With a build that reruns sizing, the patch is
       overwritten, or the comparison with the committed file stops the
       build, which counts as a crash and not as a catch.
     - medium
     - Both faults are planted in the sizing code. Their build is
       ``make views``, which regenerates sizes, netlists and layouts without
       the comparison, and the comparison runs as a separate CI step.
     - The CI step ``make check-sizes`` compares the committed
       ``design/ota_sizes.toml`` with what ``veralo/sizing/design.py``
       generates, before ``make test``, and ``make views`` regenerates the
       sizes without it. ``test_check_fails_on_a_changed_file`` and
       ``test_check_fails_on_a_missing_file`` hold the comparison. The tail
       ratio (``TAIL_RATIO``) and the pair's width rule (``pair_width``) are
       where the two patches go. The fault entries themselves are not built
       yet (``veralo:ota:fault:tail_halved``,
       ``veralo:ota:fault:input_pair_quarter``).
   * - R8
     - LDO at ss, -40 °C and 1.62 V in. The nvt pass device (W 200 um,
       L 0.5 um, source at 1.4 V) needs a VGS of 0.115 to 0.131 V at 0.6 mA
       in two runs with different finger splits, so its gate sits near
       1.53 V and the error amplifier's output device keeps only about
       90 mV. At L of 0.8 um it needs 0.26 to 0.41 V, which cannot be
       reached. At ff and 125 °C it needs -0.08 to -0.19 V, so the gate must
       cover 1.21 to 1.53 V.
     - medium
     - L stays at 0.5 um and a test holds it there. W is 400 um or more, and
       the error amplifier's output device stays saturated with 60 mV or less
       across it at ss and -40 °C.
     - Not built yet. spec:output_voltage and spec:dropout of the LDO
       sign-off (``veralo:ldo:output_voltage``, ``veralo:ldo:dropout``) and
       the test on the pass device's L (``veralo:ldo``).
   * - R9
     - LDO load step from 20 uA to 0.6 mA in 1 ns. The follower's VGS rises
       by 127 mV at ss and -40 °C, 163 mV at tt and 214 mV at ff and 125 °C.
       The gate cannot move within the edge, so the output droops by nearly
       as much, against a 50 mV row.
     - medium
     - The LDO study compares a push-pull drive of the pass gate, an output
       MIM capacitor (about 24 pF for a 2 ns response) and a larger standing
       load in current and area, and picks one.
     - Not built yet. spec:load_step of the LDO sign-off
       (``veralo:ldo:load_step``).
   * - R10
     - CI time. Loading ``sky130.lib.spice`` costs 6.2 s of CPU per deck,
       which over about 470 runs would take 24 minutes on two cores before
       any analysis.
     - none
     - No fix is needed, because the premise does not hold. signoff's own
       runs include the model files directly and took 0.23 s each on a small
       deck. The project's own ngspice runs
       use the same pattern or run many analyses in one process.
     - Not built yet. CI time is measured on the first extracted OTA
       (``veralo:ci_time:ota``), and CI must finish within 60 minutes.

Two more cases were worked and turned out not to be faults. The OTA's in-band
noise is about 8.5 uVrms differential and almost all thermal, so flicker noise
does not matter. The PMOS cascode node is outside the signal path and costs
about 11 degrees of excess phase at unity gain.

Cases from the second review of the plan
----------------------------------------

These three cases were found by reading the plan. S1 was checked by hand and
with the short run ``benches/review/leaky_integrator.sp``, and S2 and S3 with
the short run ``benches/review/rc_spread.sp``, both on ngspice 45 on
2026-12-19. The outcome column says whether the case held.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 18 12 29 8

   * - Case
     - Failing case
     - Severity
     - Rule that the fix puts into the plan
     - Status
     - Run or hand calculation
     - Outcome
   * - S1
     - The architecture asks for C2 of at least five times an OTA input
       capacitance of 0.3 to 0.5 pF, which with k2 = 1 and Ts = 8 ns means
       R2 = Ts/C2 of 5.3 to 3.2 kohm. It then puts R2 near 10 kohm, which
       gives C2 = 0.8 pF, only 1.6 to 2.7 times the input capacitance. At
       gm1 = 3.2 mS the in-circuit gain gm1 R2 of the corrected R2 is 17 to
       10, not about 30.
     - high
     - ``R2 <= Ts/(5 k2 Cin)``. The loop model's leakage study runs with the
       gain that results, and the choice between an output buffer and a rescaled
       chain is made before sizing starts.
     - Settled by the integrator chain of the loop model. The loop's first
       coefficient is k1 = 0.057, not 1, so A of 100 gives 0.26 degrees at
       2.5 MHz. R2 takes A of 100 at its lowest corner (48.9 kohm) and the
       second stage is scaled down until C2 is five input capacitances
       (``test_chain.py``, ``make doc`` of 2026-12-20). The noise that this
       R2 costs is listed as ``veralo:review:r2_noise``.
     - Hand calculation, repeated by ``benches/review/leaky_integrator.sp``
       (a unit current into Ts farads beside A ohms), which printed 38.5,
       25.1, 14.0 and 5.0 degrees and -2.13, -0.86, -0.26 and -0.03 dB for A
       of 10, 17, 32 and 91. The leakage pole ``fs/(2 pi A)``
       lies at 1.2 to 2.0 MHz for A of 17 to 10, inside the 2.5 MHz band.
       With ``H = 1/(s Ts + 1/A)`` against the ideal ``1/(s Ts)``, the phase
       error at 2.5 MHz is ``atan(1/(A 2 pi f Ts))``, which gives 25.1 to
       38.5 degrees, and the gain error is -0.86 to -2.13 dB. The
       integrator's stretch rows allow ±5 degrees
       (``veralo:integrator:phase_error``) and ±0.5 dB, and ±5 degrees needs
       A of 91 or more. The architecture's own 10 kohm (A = 32) already gives
       14.0 degrees, and the 0.14 to 0.26 pF input capacitance of R5 (A of 37
       to 20) gives 12.3 to 22.0 degrees.
     - held
   * - S2
     - The DAC full-scale current is I = VFS/R, but nothing ties I to the
       actual R. The trim sets RC with C alone, so if the DAC mirrors a fixed
       reference, the input full scale I R follows R. The case takes R as
       about 0.66 of nominal at ff and 125 °C, where the full scale falls with
       it, and as about 1.40 times nominal at ss and -40 °C, where every DAC
       step at the integrator output grows by 40 %.
     - high
     - The DAC current comes from a fixed voltage across a res_xhigh_po
       resistor matched to R. The dac bench takes its ideal charge from VFS
       and the actual R at each corner.
     - The reference is set in the loop model: V_REF of 0.5 V across
       R_DAC of 24 unit segments beside R1, mirrored 1:4, so I R1 is 1.0 V at
       every corner (``make doc`` of 2026-12-20). The dac bench is not built
       yet and stays listed as ``veralo:review:dac_tracks_r``.
     - benches/review/rc_spread.sp, run with ngspice 45 on 2026-12-19, with
       one sky130_fd_pr__res_xhigh_po_0p69 of L 20 um against tt at 27 °C
       (63.09 kohm). R/Rnominal is 1.150 at ss and -40 °C with res high and
       0.850 at ff and 125 °C with res low, so a fixed DAC current moves the
       full scale by +15 % and -15 % in simulation. With the model card's
       temperature coefficient, applied by hand because ngspice drops it, the
       ratios are 1.365 and 0.679, so +37 % and -32 %.
     - partly held
   * - S3
     - A trim code found at tt and -40 °C, where R is about 1.2 times nominal,
       brings RC to 1.0. If the code is held while the chip warms to 125 °C,
       R falls to about 0.8 times nominal and RC to 0.67, outside the 0.8 to
       1.2 range over which the loop stays stable (Reconfigurable sigma delta
       ADC paper, section 3.4). The transfer bench searches a new code at
       every temperature, so it hides this.
     - high
     - The trim code is derived from the RC product and updated before the
       temperature has moved by more than a stated drift. The transfer bench
       sets its code by that rule and also runs with a code held over that
       drift.
     - The drift is stated: 11.2 K with a 5-bit code (``make doc`` of
       2026-12-20, second calculation in ``test_chain.py``). The transfer
       bench is not built yet and stays listed as
       ``veralo:review:trim_drift``.
     - benches/review/rc_spread.sp, run with ngspice 45 on 2026-12-19,
       gives at tt R/Rnominal of 1.000 at -40 °C and 0.9995 at 125 °C. A code
       held from -40 to 125 °C sees R change by a factor of 0.9996 at tt, ss
       and ff, so the simulator shows no drift at all. With the model card's
       coefficient by hand, R is 1.177 at -40 °C and 0.784 at 125 °C, and a
       held code leaves RC at 0.666 (0.648 at ss, 0.685 at ff). A code set at
       27 °C already reaches 1.18 and 0.78 at the temperature limits.
     - held, by hand calculation

Findings on the first integrator change
---------------------------------------

The review of the first integrator change found four faults in the plan for
the integrator's R, C, trim and noise. Each is now met in the loop model's
integrator chain (``veralo.chain``), whose figures come from the ``make doc``
run of 2026-12-20. The integrator's own benches, which must cover the same
cases on the drawn circuit, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The R2 rule sizes only the DC gain. The OTA must deliver the input
       current as gm1 times the virtual-ground voltage, so the gain falls by
       1/(1 + 1/(gm1 R1)), by -1.57 dB at ss and 125 °C with R1 of 2 kohm,
       and a replica RC cannot see it.
     - high
     - C1 is sized with the nominal 1/(gm1 R1) + 1/A included, the code comes
       from a replica integrator with the same OTA, and R1, VFS and gm1 are
       chosen together. The node model also shows the phase lag of the
       feed-forward zero at gm1/(2 pi C1), which sets R1 at six unit segments
       (11.29 kohm) for the ±5 degree row.
     - ``test_chain.py``: the node model against ngspice at 2.5 MHz, the
       calibrated gain error (+0.15 dB worst) and phase error (-4.42 degrees
       worst) at nine corners in ``design/loop.toml``.
   * - I2
     - The rule of 100 applied to every stage shrinks C4 to 0.45 fF, below one
       MIM unit, and small units move more at the cap corners than large ones.
     - high
     - The rule of 100 holds for the first integrator only. Every C comes from
       one 5.25 um unit of 58.3 fF with a trim step of at least one unit, the
       second stage is scaled down until C2 is five input capacitances, and the
       third and fourth stages take gm1 R of 40 or more.
     - The chain table of the loop model (every stage drawable) and
       ``test_chain.py`` (a C, a trim step and an R just under their floors).
   * - I3
     - The drift came from the SNR window alone, but the held code is judged by
       the ±0.5 dB row, and the bottom half step is not one number.
     - medium
     - The drift is the smaller of the SNR window and 5.9 % less the
       systematic in-circuit drift, with the bottom half step taken off, over
       the resistor's steepest coefficient. With a 5-bit code it is 11.2 K.
     - ``test_chain.py`` (hand calculation), and the held-code node model run
       (+0.37 dB worst). The transfer bench is listed as
       ``veralo:review:trim_drift``.
   * - I4
     - The noise budget that set R1 left out the DAC cell.
     - medium
     - The budget holds R1, the first OTA, the DAC cell and its filtered
       reference, the resonator resistor, R2, the second DAC cell, the second
       OTA, R3 and R4. The DAC sources are degenerated.
     - The noise budget of the loop model, its DAC source figure against a
       separate ngspice noise run in ``test_chain.py``. The integrator noise
       run is not built yet.

Findings of the integrator chain
--------------------------------

Designing the chain turned up four more cases. None has a fix in the plan yet
except where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A single-stage OTA feeds C1 forward with a zero at gm1/(2 pi C1). With
       R1 C1 fixed at 141 ns by the loop, R1 of three segments (5.6 kohm, the
       most that the first stage's noise allowance takes) gives -8.5 degrees
       at 2.5 MHz at ff and 125 °C against the ±5 degree row.
     - high
     - R1 of six segments (11.29 kohm), which gives -4.42 degrees and puts the
       first stage over its noise allowance (4.5e-9 against 2.5e-9 V²). The
       OTA sizing must keep gm1 at 3.3 mS or more at 125 °C.
     - R1 study in the loop model's results (``make doc`` of 2026-12-20).
   * - C2
     - With R2 of 48.9 kohm from the rule of 100, R2 and the second DAC cell
       give two thirds of the thermal noise, because the first integrator's
       gain is only 0.45 at 2.5 MHz. The peak with thermal noise falls to
       about 62.3 dB against 68.0 dB.
     - high
     - None yet. The rule was set for k1 = 1, and at the loop's k1 of 0.057 a
       gain of 20 keeps the leakage phase at 1.3 degrees and lifts the peak by
       2.8 dB. The plan must be reviewed before the integrator is drawn.
     - R2 study in the loop model's results. Listed as
       ``veralo:review:r2_noise``.
   * - C3
     - ngspice 45 gives the body of res_xhigh_po no thermal noise. Two
       63.1 kohm segments as a divider read 1.2 nV/rtHz against 22.8 nV/rtHz
       by hand, so an integrator noise run would lose R1 and R2.
     - high
     - None in the kit. The loop model's noise runs use plain resistors, and
       the integrator noise run must add the resistors' noise itself.
     - ``test_kit_body_is_noiseless`` in ``tests/test_restc.py``. Listed as
       ``veralo:review:res_noise``.
   * - C4
     - The kit's nfet_01v8_lvt reads about three times the long-channel
       4kT (2/3) 2I/Vov at 0.43 V of overdrive, so a hand budget of the DAC's
       NMOS source is low by that much.
     - medium
     - The budget takes the DAC sources from ngspice noise runs of kit
       transistors, and degenerates them (0.12 V of overdrive).
     - DAC source table in the loop model's results, and its figure against
       a separate noise run in ``test_chain.py``.

Findings on the OTA layout change
---------------------------------

The review of the OTA layout change found five faults (L1 to L5) in the plan
for the structure check and the block layout. L1 and L3 are fixed in the
structure check, and the matched rows of the OTA are built. L2, L4 and L5
belong to the OTA's main stack and its block, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Halves keyed on gate nets fit only the input pair. In the split load
       they become vbp against vcmfb, 32 against 8 units, so a correct load
       fails, and a load with every M7 unit left of every M8 unit passes,
       because its drains are never compared. A mirror's reference and output
       share one gate net, so they share one centre in any unit order.
     - high
     - Each check entry names its halves by (gate net, drain net) pairs with
       the expected unit ratio (``veralo.checks.structure.Group``). Net names
       come from labels, connectivity still from polygons.
     - ``test_split_load``, ``test_split_load_side_by_side``,
       ``test_load_not_keyed_on_gate_nets``, ``test_mirror`` (interleaved
       passes, apart fails), ``test_mirror_wrong_ratio`` and
       ``test_group_named_pair`` in ``tests/test_structure.py``, and the
       entries of ``pload_split``, the mirrors and the pairs in
       ``veralo.cells.STRUCTURE``, which ``make check-structure`` runs on the
       built cells. The OTA's own entries come with the OTA layout.
   * - L3
     - The structure check traced capacitors and resistors as wires. via3
       joined the met3 under capm to met4, and poly ran through res_xhigh_po,
       so a CMFB sense resistor would merge outp and outn, an integrating
       capacitor would merge the integrator's inputs, and a booster
       capacitor to vss would make the M3 gates read as dummies.
     - high
     - via3 over capm joins only capm to met4, and poly under poly.res is
       left out of the trace.
     - ``test_resistor_between_the_halves``,
       ``test_resistor_from_a_half_to_the_tap`` and
       ``test_capacitor_from_a_half`` (to the other half and to the tap) in
       ``tests/test_structure.py``. Each fails on the trace as it was before
       the fix.

Findings on the OTA budget, booster and whole-OTA changes
--------------------------------------------------------

Three reviews of the OTA section found the cases O1 to O4 (budget), B1 to B3
(booster) and W1 to W5 (whole OTA). The sizing code meets each of them, and
each row names the run or test that shows it. The runs are ``make ota-runs``
of 2026-12-20 on the committed sizes, tabled in ``doc/ota_results.rst``. B1
and B2 belong to the fault entries and the integrator benches and have no row
here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A booster modelled as an ideal source overstates GBW. A 40 MHz booster
       as a transconductance into its own node took GBW at ss, 125 °C and
       1.26 V from 383.7 to 334.5 MHz, because above the booster's unity gain
       Cgs3 pulls the M3 gate with its source.
     - high
     - Every sizing run uses transistor-level boosters. 0.8 pF holds each M3
       gate, and one fully differential An booster drives both.
     - The ac bench of ``make ota-runs`` on the whole OTA in kit devices,
       GBW at all nine 125 °C combinations (``doc/ota_results.rst``).
   * - O2
     - The tail cannot buy GBW back: 460 uA of tail reaches 376.3 MHz and
       already sums to 610 uA with the rest.
     - high
     - The tail stays at 400 uA and the sizing's current table counts every
       branch. GBW comes from the M3 gate capacitor and a wide pair.
     - The supply current of the ac bench at 27 combinations, and
       ``test_budget_just_past_the_limit_is_refused``.
   * - O3
     - Faster boosters cost phase margin and still miss GBW (54.5 to 55.3
       degrees at 100 MHz).
     - medium
     - The slow An booster with 0.8 pF on each output and a narrower M3,
       which raise the pole at the M3 sources, and PM shown at 27
       combinations.
     - The ac bench of ``make ota-runs``, phase margin at 27 combinations.
   * - O4
     - A split load helps only with a low-gain CMFB amplifier, because with a
       high output resistance the fraction cancels and the loop crosses near
       85 MHz with about 0 degrees.
     - medium
     - A diode-loaded error amplifier drives 15 % of each load. The fixed
       part takes the same voltage through a low-pass (RLP), so the fast loop
       sees only the CMFB part.
     - The cmloop bench (Tian's injection at the CMFB output) at 27
       combinations, and ``test_tian_loop_gain_matches_a_two_pole_loop`` for
       the method.
   * - B3
     - The study's totals left out 38.9 uA of bias, and the tail-tracking
       replica and the booster's common-mode control were in no line.
     - medium
     - Every branch that draws from vdd is in the sizing's budget
       (``SUPPLY_BRANCHES``), and the supply bench draws the reference from
       vdd.
     - ``test_budget_just_past_the_limit_is_refused`` and the supply current
       of the ac bench at 27 combinations.
   * - W1
     - Bias drops made by currents through res_xhigh_po fall to 0.77 to 0.80
       of their 27 °C value at 125 °C in silicon, which ngspice does not show,
       and take VSD7 and VDS1 down by 30 to 50 mV.
     - high
     - No resistor sets a bias. vref3 and vrefp are MOS replicas (a sparse
       follower from vcm, and the difference of two PMOS VSG), and the sense
       and low-pass resistors carry no DC current. The benches use the
       temperature-corrected res_xhigh_po.
     - The operating-point tables of ``doc/ota_results.rst`` at ss, -40 °C,
       1.26 V and ff, 125 °C, 1.54 V, with the margin of every device.
   * - W2
     - The Ap current sources ran below VDSAT and starved the folded
       branches, 2 to 3.7 sigma of mismatch from cut-off.
     - medium
     - Every booster branch carries 1 uA or more by design, the sizing
       refuses less, and the booster branches are run over 40 mismatch
       samples at ss, 125 °C, 1.26 V and at tt. The first sizing (1 uA Ap
       output branches) failed that study, and the fold sources were raised.
     - ``make ota-runs`` mismatch study and
       ``test_booster_branch_under_one_microamp_is_refused``.
   * - W3
     - The 10 uA reference was left out of the total, and the shift current
       returned through the tail's reference branch, 1.4 uA of excess costing
       45 uA of tail.
     - medium
     - No shift current exists: the reference current enters the tail's
       reference branch directly. The supply bench draws it from vdd, and the
       reference device is one whole finger of M0.
     - The supply current of the ac bench at 27 combinations.
   * - W4
     - The sense network's time constant (140 to 190 ns) and its midpoint
       capacitance leave an overshoot after a step of vcm that takes 0.5 to
       0.7 us to fall to 0.5 mV.
     - medium
     - The sizing prints Rs Cs and Cmid/(2 Cs). The step bench runs 2.3 us
       after the step and takes its final value from a DC point.
     - The cmstep bench of ``make ota-runs`` at 27 combinations and
       ``python -m veralo.sizing predict``.
   * - W5
     - Cutting the gate net of the An booster's PMOS sources pulls it to
       ground, so the M3 gates rise and a plain cascode keeps about 64 dB.
     - low
     - The patch cuts the current into the An booster's own PMOS bias diode
       (MAB's drain), so the M3 gates fall.
     - The cut study of ``make ota-runs`` at 27 combinations, with the gain
       and the M3 gate voltage (``doc/ota_results.rst``), and
       ``test_cut_moves_only_the_bias_sink_drain``. The fault entries come
       with the OTA's layout.

Findings of the OTA sizing
--------------------------

Sizing the whole OTA turned up these cases. Z1 to Z4 were found in runs of
the sizing netlist on 2026-12-20 and have their fixes in the sizing code. Z5
was found by comparing the OTA guide's Topology rules with the sizes, and has
no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The fixed load part biased from a replica (tail finger, input device on
       vcm, M5 copies, M7 as a wide-swing diode) fails at ff and 125 °C,
       where the pfet_01v8_lvt threshold is about 0.1 V. VSG7 less VSD7 is
       then under VDSAT of the M5 copy, the copy enters triode, the fixed
       part carries 0.92 of its branch and the output common mode rises by
       90 mV.
     - high
     - The fixed part's gate takes the CMFB output through a 250 kohm
       low-pass, so at DC the loop sets the whole load. This departs from the
       plan's fixed-biased part and its replica branch, so it needs a review of
       its own (``veralo:review:fixed_load_lowpass`` in ``signoff/pending``).
     - The output common mode printed by every bench at 27 combinations.
   * - Z2
     - The Ap boosters' input noise through ro of M7 was two thirds of the
       noise, 9.2 nV/rtHz at ss, 125 °C and 1.26 V with L of 0.5 um loads and
       a 4 uA Ap tail.
     - high
     - L of 0.75 um on the loads, an 8 uA Ap tail with a wider pair, so
       the fold sources and mirror add little against the pair's gm.
     - The noise bench at 27 combinations, and the prediction's Ap share.
   * - Z3
     - The common-mode loop crossed at 14 to 18 MHz with 37 to 42 degrees at
       tt and 125 °C, because the CMFB diode (10 uA) into 0.2 of the loads'
       gates put a pole near 12 MHz. A first loop-gain script had the current
       loop gain's sign reversed and read about 90 degrees, which the two-pole
       test then caught.
     - high
     - A 40 uA error amplifier and a CMFB fraction of 0.15.
     - The cmloop bench at 27 combinations and
       ``test_tian_loop_gain_matches_a_two_pole_loop``.
   * - Z4
     - res_xhigh_po as the sense resistor lets ngspice's operating point end
       with the midpoint or the outputs tens of volts outside the rails at a
       few combinations, which moves with the midpoint clamps and the
       stepping options and never occurs with plain resistors.
     - medium
     - The project's benches print the operating point first and rerun with
       another stepping strategy until it is the OTA's own.
     - ``test_false_operating_points_are_told_apart`` and the strategies
       that each bench used, kept in ``build/ota_runs/results.json``. The
       signoff benches of the schematic issue must handle it too.
   * - Z5
     - M2 has M1's total width but not M1's finger multiple, so its finger
       split lands on another count and the pair's halves differ.
     - low
     - None yet; the OTA guide (Topology) says so.
     - No bench or test.

Temperature coefficient of res_xhigh_po
---------------------------------------

The model card of sky130_fd_pr__res_xhigh_po gives its body
tc1 = -1.47e-3 - 5e-7 Rs per kelvin and tc2 = 2.7e-6 per kelvin squared,
referred to 25 °C, where Rs is the sheet resistance of the corner (1700, 2000
or 2300 ohm). The body value depends on v(t1,t2), so ngspice 45 turns it into
a behavioural resistor and ignores the model's tc1 and tc2. This is a known
limitation, described in the SkyWater PDK issue "ngspice does not apply tc1,
tc2 to resistors with equation for r". Only the two heads follow temperature,
and they are about 0.3 % of a 20 um segment.

The hand figures in S2 and S3 apply the card's coefficients to the body and
the heads' own coefficients to the heads. Without the body coefficient the same
calculation gives the ratios that the run printed to four digits.

With the kit models as they are, every ngspice bench sees RC only from 0.742 to
1.306 (1.150 times 1.136 at ss and -40 °C, 0.850 times 0.873 at ff and
125 °C). With the card's coefficient the range is 0.593 to 1.550, which is the
range that R4 sized the trim for. The cap_mim_m3_1 model has no temperature
coefficient, so over temperature RC follows R alone. Of these cap ratios, 1.136
was measured by the run on a 10 um by 10 um unit (206.0 fF at tt). The low
ratio of 0.873 is a hand calculation from the kit's low MIM parameters
(1.78 fF/um2 and an edge of 0.055 um), because the run does not read the low
capacitance.

Note that a bench which must show R moving with temperature, such as the
integrator sign-off or the held-code test of S3, has to restore the body
coefficient itself. ``python -m veralo.restc`` now writes a corrected device
under its own name for the project's benches (``tests/test_restc.py`` matches
the card to 0.5 % at -40, 27 and 125 °C). signoff's runs cannot take it,
because their netlists call the kit's own name, so their results at -40 and
125 °C still show the process corners only. It stays listed in
``signoff/pending`` as ``veralo:review:res_tc``, and the loop model section on
the resistor's coefficient says why.

You can rerun the short simulation from the project root with
``sed "s|\$PDK_ROOT|$PDK_ROOT|g" benches/review/rc_spread.sp | ngspice -b``. It
includes only the kit's passive model files and finishes in well under a
second.
