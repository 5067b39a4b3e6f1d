Loop model
==========

The modulator is a fourth-order continuous-time sigma-delta loop with a
single-bit comparator, clocked at 125 MHz with an OSR of 25, so the signal band
ends at 2.5 MHz. Its loop filter is a CIFB chain of four active-RC integrators
fed back by NRZ current-steering DACs. ``veralo.loop`` models that loop in
state space with time counted in clock periods. Each clock period is advanced
exactly, with one matrix exponential for every stretch of the period in which
the DAC pulses are constant, and the comparator samples its input just before
each clock edge. The input tone is carried as two extra states of a harmonic
oscillator, so the input is exact too. Nothing in the model is random.

Every figure on this page comes from one run of ``make doc`` on 2026-12-20 with
8 workers, which took about 5 minutes, unless it names a separate run. The loop
figures are the same as those of the run of 2026-12-19. Its tables are written to
``doc/loop_results.rst`` (included at the end of this page), its plots to
``doc/loop/`` and its design values to ``design/loop.toml``. All three are
generated files, so you rerun ``make doc`` rather than edit them.

Spectrum and SNR
----------------

A run has 16384 clock periods and a coherent tone in bin 81 (618.0 kHz). The
output is weighted with a Hann window. The SNR counts the bins from DC to
2.5 MHz (bins 2 to 327) without the two DC bins and the three signal bins. An
amplitude sweep from -80 to -0.5 dBFS gives the peak SNR. A run counts as
stable when no state peaks in its last quarter at more than four times its peak
in the second quarter, no state passes 1e6, and its in-band noise stays below
-40 dBFS, because a loop caught in a limit cycle puts far more than that into
the band. The stable limit of a sweep is the largest amplitude up to which every
run was stable.

The coefficients of the paper
-----------------------------

Equation (3) of "A 0.58 mm² CMOS reconfigurable sigma delta ADC for mobile
WiMAX receiver" (section 2, Table 1) gives the linearised NTF with a1 to a4 of
1, 4.6, 14.7 and 21.1, D of 23.2 and a comparator gain of 1. The model reads it
as four integrators in a CIFB chain, with the a terms fed back through a delay
of dt1 + dt2, followed by a stage 1/(s + wp) at the comparator input into which
D is fed back through a delay of dt1. The input enters the first integrator with
the weight a1. The paper does not give wp, dt1, dt2 or the time unit of its
coefficients. The model writes the time unit as Ts/alpha, so alpha = 1 counts
time in clock periods.

Without the delays, the five poles of equation (3) lie at -22.28, at
-0.220 ± 0.482j and at -0.239 ± 0.321j in the coefficients' own time unit, so
the linear loop of the paper is stable. Read with wp = dt1 = dt2 = 0 and
alpha = 1, however, the sampled NRZ loop response starts at 36.4, 75.1 and
136.7, and the single-bit loop diverges at every amplitude from 0.01 to 0.5.
This is case R1 of the design review.

The search tried every combination of 24 values of alpha from 0.01 to 2, nine
values of wp from 0 to 100 and five values each of dt1 and dt2 from 0 to one
clock period, 5400 readings in all. Each reading ran for 4096 periods at
-20 dBFS and at -6 dBFS. 2058 readings diverged, 2666 fell into a limit cycle
and 676 were stable at both amplitudes. For each stable reading the model takes
the comparator's effective gain from the run (E[v y]/E[y²]) and computes the
out-of-band NTF gain at that gain. The least out-of-band gain on the grid was
2.09, well above the 1.5 that a robust single-bit loop needs. The 18 readings nearest to 1.5 or best
in SNR were then swept at full length. None is acceptable, which the model
defines as an effective out-of-band gain within 0.2 of 1.5 and a stable limit of
-6 dBFS or more. The reading of best SNR (alpha 0.50, wp 0.3, no delays) peaks
at 58.4 dB and is stable only up to 0.56 of full scale, with an effective
out-of-band gain of 2.57 at a comparator gain of 0.106. At the paper's own
comparator gain of 1 its sampled loop has a pole of magnitude 12.3, so the
linearised loop is unstable there and the single-bit loop settles at a tenth of
that gain. The readings that come nearest to 1.5 (alpha 0.02) peak near 19 dB,
because their output carries the input tone 37.6 dB below its own amplitude
(alpha 0.02, wp 0.03, no delays, at 0.1 and 0.5 of full scale in a separate
run of ``veralo.loop`` on 2026-12-19).

.. image:: loop/search.png

No reading of the paper's coefficients on this grid is stable with an
out-of-band gain near 1.5. The grid is finite, so this is evidence rather than
proof, but the gain falls nowhere near 1.5 anywhere on it. The loop below is
therefore the model's own, and every figure downstream comes from it.

The loop that is used
---------------------

The target NTF is synthesised by the delta-sigma toolbox (pydsm, a port of
Schreier's toolbox) for order 4, OSR 25 and an out-of-band gain of 1.5, with
its zeros optimised across the band. The model maps it to a CIFB chain in
continuous time. Each NTF zero pair becomes a resonator (g1 from the second
integrator back to the first, g2 from the fourth back to the third), the DACs
are NRZ pulses delayed by half a clock period, which covers the comparator and
latch delay, and a direct path k0 from the delayed DAC to the comparator input
compensates that delay. The DAC coefficients a1 to a4 and k0 are solved so that
the sampled pulse response of the CT chain matches the impulse response of
L(z) = 1/NTF(z) - 1 over 40 clock periods. The match is exact to the solver's
precision, and the NTF of the CT chain equals the target NTF.

.. image:: loop/ntf.png

The chosen loop peaks at 68.0 dB at -3 dBFS and is stable up to 0.79 of full
scale. The same synthesis with every zero at DC, as in the paper, peaks at only
55.2 dB. The published peak SNR of 72.89 dB (section 4 and Table 4) is shown
beside these results as a comparison, never as a pass mark. The toolbox's
discrete-time simulation of the same NTF also peaks near 68 dB (68.1 dB at 0.6
of full scale, in a separate run on 2026-12-19), so a single-bit fourth-order
loop at OSR 25 with an out-of-band gain of 1.5 does not reach the published
figure, and the paper's own coefficients could not be read into a loop that
does.

.. image:: loop/snr_amplitude.png

.. image:: loop/spectrum.png

Two second simulations check the CT model. The toolbox's own discrete-time
simulation of the same NTF gives an in-band noise within 0.1 dB of the CT model
when averaged over four amplitudes from -12 to -4 dBFS, and single runs differ
by up to 0.5 dB. The CT loop's STF costs 0.73 dB of signal at 618 kHz, which
the discrete-time simulation does not have (a separate run on 2026-12-19). At -20 dBFS, the in-band noise
predicted from |NTF|² with the comparator gain and error power of the run itself
lies within 0.6 dB of the simulated spectrum.

Chain and derived figures
-------------------------

The states are scaled so that every integrator output peaks at 0.25 V
differential over every stable run of the sweep, which keeps each output inside
the OTA's 0.6 Vpp range with 0.1 Vpp to spare. The full scale VFS is 1.0 Vpp
differential, so an input of 1 in the model is 0.5 V. The unity-gain frequency
of each integrator, taken from its signal input, is 0.0090, 0.0264, 0.0460 and
0.0520 times Fs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - OTA DC gain bound
     - 72.2 dB
     - equations (6) and (7) with VFS = 1.0 V and N = 11
   * - OTA GBW
     - 375 MHz
     - equation (8), 3 Fs

Equation (6) of the paper, 1/Av <= q/2 with q = VFS/2^N, mixes a ratio with a
voltage, so the model states how it reads it. The paper's full scale of 13 dBm
is read as a sine into 50 ohm, which is 1.0 Vrms or 2.83 Vpp. Taken in volts
with N = 11, that gives 63.2 dB, close to the paper's own statement that the
gain must exceed 60 dB. With Veralo's VFS of 1.0 V the same rule gives 72.2 dB,
which equals the reading with the full scale normalised to 1. The leakage study
below shows that the loop itself loses 1 dB of peak SNR only at an OTA gain of
31.7 dB, so the specification's 60 dB leaves ample room in the loop. The first
integrator's R and C, and every other stage of the chain, are set in the
integrator chain section below.

Studies
-------

Each study changes one thing in the scaled chain and sweeps eight amplitudes
from -12 to -1.5 dBFS for the peak SNR. The nominal chain peaks at 68.0 dB in
this sweep. The peak of one sweep scatters by about ±0.7 dB from one small
change to the next, which limits how finely the 1 dB points below can be read.

Coefficient error. Every coefficient of the chain (b, a1 to a4, c1 to c3, g1,
g2 and k0) was moved by -10, -5, +5 and +10 % on its own. The worst case was g2
at +10 %, at 66.9 dB, and no case lost stability.

.. image:: loop/study_coefficients.png

RC spread. Every integrator's RC is multiplied by the same factor, because the
four integrators share their resistor and capacitor corners and the DAC current
follows R. Untrimmed, the peak SNR stays within 1 dB of nominal from 0.867 to
1.062 times the nominal RC, and the loop is unstable at 0.7 and below. The shared
binary trim spans 0.64 to 1.69 times the nominal C. A trim of 4 bits (a step of
0.07 of nominal C, half a step of 5.5 % at the bottom code) is the coarsest
that keeps the calibrated RC inside that window over the whole spread from 0.59
to 1.55, and the trimmed loop stays within 1 dB of nominal everywhere. Its worst
residual RC errors of ±5.5 % gave 67.9 and 67.2 dB. Note that the ±0.5 dB gain
row of the integrator allows only 5.9 % of RC error, which 4 bits would almost
use up before any temperature drift, so the trim step of the product is set in
the integrator chain issue from both.

.. image:: loop/study_rc.png

OTA gain. The OTA's finite DC gain makes every integrator leak, with a pole at
its coefficient over (A + 1) clock periods. With the same gain in all four
integrators, the peak SNR falls by 1 dB at 31.7 dB of gain and by 7.5 dB at
20 dB.

.. image:: loop/study_gain.png

OTA GBW. Each integrator's OTA is a single pole with the given GBW, with the
integrator's own feedback factor, and the chain's coefficients are not
corrected for it. The peak SNR falls by 1 dB at a GBW of 58 MHz (0.47 Fs), and
the loop is unstable at 6 MHz. The model leaves out what a fast DAC edge does to
a slow OTA (slewing at the virtual ground), which the integrator benches
measure, so the paper's rule of 3 Fs stays the OTA's target.

.. image:: loop/study_gbw.png

Integrator chain
----------------

``veralo.chain`` turns the scaled chain into four active-RC integrators that
can be drawn, each around the single-stage OTA. ``make doc`` designs it, writes
its figures to the ``[integrator]``, ``[stages]``, ``[kit]``, ``[noise]`` and
``[loop_errors]`` sections of ``design/loop.toml`` and its tables to the
integrator chain part of ``doc/loop_results.rst``. Every figure in this section
comes from that ``make doc`` run unless it names another run.

Kit figures
~~~~~~~~~~~

The resistors are res_xhigh_po unit segments of 0.69 by 0.6 um, 1881.6 ohm at
tt and 27 °C, the segment of the ``res_xhigh_chain`` primitive. Their value at
each corner comes from the model card (sheet 1700, 2000 and 2300 ohm, heads,
and the body's tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6 about 25 °C), which
``read_cards`` reads from the kit. The capacitors are square cap_mim_m3_1
units, C = Ca (w + dw)², with Ca and dw of the tied cap corner. The three
process corners carry their resistor and capacitor corners (ss high, ff low),
so R runs from 0.679 (ff, 125 °C) to 1.366 (ss, -40 °C) of nominal.

gm1 and the virtual-ground capacitance come from ngspice operating points of
the OTA's input device as the feasibility run sized it (nfet_01v8_lvt,
200/0.35 um in 20 fingers, 200 uA, VDS 0.15 V, VSB 0.2 V) at the nine corners.
gm1 is 3.31 mS at ss and 125 °C and 4.88 mS at ff and -40 °C, and Cgg is 323
to 334 fF. The OTA sizing replaces these with the real amplifier, and this
section assumes gm1 of 3.3 mS or more at 125 °C.

Integrator with a single-stage OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each integrator is modelled node by node: the input resistors into the virtual
ground, C from the virtual ground to the output, the OTA as gm1 into its own
Rout and output capacitance, the virtual-ground capacitance, and the next
stage's resistors as loads into virtual grounds. Rout is taken at the
specification's 60 dB floor (Rout = 1000/gm1), so every in-circuit gain here is
a lower bound. At low frequency the OTA divides every input by
1 + 1/(gm1 R) + 1/A, with A = gm1 (loads || Rout), and leaks with a pole at
the input conductance over A C. Each C is sized with the nominal value of that
divisor included, so the chain's coefficients hold at tt and 27 °C.

The model also shows what a single-stage OTA does to the phase. The OTA can
deliver the input current only through gm1, so C feeds the input forward with a
zero at gm1/(2 pi C) in the right half plane. Its phase lag at 2.5 MHz is close
to atan(2 pi 2.5 MHz R1 C1/(gm1 R1)), and because R1 C1 is fixed at
Ts/b = 141 ns by the loop, the lag depends on gm1 R1 alone. The ±5 degree
phase row of the integrator then needs gm1 R1 of about 25 or more at its lowest
corner (ff, 125 °C). This sets R1 (below), not the noise budget.

``tests/test_chain.py`` compares the node model with an ngspice run of the same
circuit (a voltage-controlled current source, R and C) at 2.5 MHz.

R1, VFS and gm1
~~~~~~~~~~~~~~~

VFS stays at 1.0 Vpp differential. A sine of that size is 3.98 dBm into 50 ohm,
9.0 dB below the paper's full scale of 13 dBm, which its 2.83 Vpp could only
reach from a supply well above 1.4 V. At 1.26 V with the input common mode at
0.78 V, an input driver that keeps 0.2 V from each rail can swing each side by
0.28 V, which is 1.12 Vpp differential, so 1.0 Vpp is near the most that the
front end can take.

R1 takes the fewest unit segments for which the first integrator's phase error
at 2.5 MHz stays within 4.5 degrees (the row's 5 degrees less 0.5 degrees for
the OTA's own poles and extraction) at every corner, with the code that its
replica finds there. That is six segments, 11.29 kohm per side, with -4.42
degrees at ff and 125 °C. Five segments give -5.30 degrees. With gm1 of 3.2 mS
at 125 °C instead of the input device's 3.34 mS, six segments give about -4.6
degrees, so the OTA sizing must keep gm1 at 3.3 mS or more there. C1 is then
12.06 pF per side, and the steered DAC current VFS/(2 R1) is 44.3 uA at tt and
27 °C.

After calibration with a replica integrator, the gain at 2.5 MHz lies within
+0.15 dB of the ideal k1/(s Ts) at every corner, because the replica sees
1/(gm1 R1) and R C together. 1/(gm1 R1) itself runs from 1.4 % (ss, -40 °C)
to 3.9 % (ff, 125 °C), and 5.2 % with the resonator resistor beside R1.

The noise budget
~~~~~~~~~~~~~~~~

The budget refers every source to the differential input over the 2.5 MHz
band at 125 °C, with R at nominal. Currents into the first virtual ground count
times R1. The first OTA's noise reaches the input through 1 + R1/Rg1 + s R1 C1,
whose square averages 3.4 over the band, because R1 C1 is 141 ns (the loop
model's first report took it as one). Sources at the second virtual ground
reach the input through the first integrator's gain 1/(w R1 C1), which is only
0.45 at the band edge, so R2 and the second DAC count as much as R1 and the
first DAC.

The OTAs count at the specification's 8 nV/rtHz. The booster study's
5.58 nV/rtHz at ss and 125 °C is shown beside it. The DAC sources come from
ngspice noise runs of kit transistors at ss, 125 °C and their share of 1.26 V:
0.48 V for the steered NMOS source and 0.28 V for each PMOS half source, 0.05 V
of each kept as margin. Degenerated, each source runs at 0.12 V of overdrive
with the rest across its resistor. The runs use a plain resistor, because
ngspice 45 gives the body of res_xhigh_po no thermal noise (see below). The
in-band figures include flicker noise from 10 kHz up. Note that the kit's
nfet_01v8_lvt reads about three times the long-channel 4kT (2/3) 2I/Vov at
0.43 V of overdrive, so the undegenerated NMOS source is four times noisier
than a hand estimate would say.

The DAC reference forces V_REF across R_DAC and mirrors the current into the
DAC 1:4, and its gate is filtered at 10 kHz. Its noise multiplies the DAC
bits, so the budget counts the whole filtered noise power times the mean
square input at the peak, with a reference amplifier of 20 nV/rtHz.

The total thermal noise is 2.7e-8 V² against 9.9e-9 V² of quantisation noise
at the peak, so the modulator would peak near 62.3 dB instead of 68.0 dB. Two
thirds of it come from R2 and the second DAC cell, which the R2 rule below
makes 48.9 kohm. The first stage alone (R1, first OTA, first DAC, reference and
resonator resistor) gives 4.5e-9 V², over the loop model's allowance of the
quantisation noise less 6 dB (2.5e-9 V²), because the phase row needs R1 of
six segments where the noise would take three. Degenerating the DAC sources
gains 2.6 dB of SNR over plain sources (59.7 dB).

The chain
~~~~~~~~~

R2 takes the fewest unit segments for which the first integrator's in-circuit
gain gm1 (R2 || Rout) is 100 or more at every corner, with R2 at its own value
there (0.68 of nominal at ff and 125 °C). That is 26 segments, 48.9 kohm, with
the lowest gain of 100.4 at ff and 125 °C. Note that A of 100 was set for
k1 = 1. The loop's k1 is 0.057, so its phase error at 2.5 MHz is
atan(k1 Fs/(2 pi 2.5 MHz A)), 0.26 degrees at A = 100 and 1.3 degrees at
A = 20, and the R2 study shows that A of 20 (R2 of 9.4 kohm) would lift the
peak with thermal noise by 2.8 dB. The rule stands as the plan gives it until the plan is
reviewed again.

Every C is built from one square MIM unit. Its side is the smallest on the
5 nm grid for which one LSB per unit gives C2 of at least five OTA input
capacitances, grown on the grid until C1 is as near a whole number of LSBs as
the grid allows (0.03 % off here), and every R is sized for the C that the code
gives at nominal. That is a 5.25 um unit of 58.3 fF. A stage whose C would be
smaller is scaled down (the second stage by 0.55 of its state), and the third
and fourth stages take the least R for which gm1 R is 40 or more at every
corner. The study of that bound shows the loop losing 1.9 dB at ff and 125 °C
with gm1 R of 20 (in-circuit gains of 16 and 20 on the second and third
stages), and nothing with 40, which costs 0.3 dB of thermal noise. Every stage can be drawn. The chain table gives
each stage's coefficient, R, C in units, trim step in units, 1/(gm1 R),
lowest in-circuit gain and DAC current.

Trim and drift
~~~~~~~~~~~~~~

One binary code sets every C as LSB (19 + code) units, with 5 bits. That spans
0.644 to 1.694 of nominal C in steps of 0.0339, so the half step at the bottom
code is 2.63 %. The loop model's SNR study alone needs 4 bits, but then only
1.3 K of drift is left between calibrations. The step is the coarsest that
leaves at least 10 K.

The drift is the smaller of the SNR window (6.2 % of RC) and the 5.9 % that
the ±0.5 dB gain row allows less the systematic terms, with the bottom half step
taken off, divided by the resistor's steepest coefficient (2.72e-3 per kelvin,
at -40 °C with res high). The systematic term is the drift of 1 + 1/(gm1 R1)
+ 1/A over the same span, 0.24 %. The code must therefore be renewed whenever
the die has moved by 11.2 K since the last calibration. A second calculation
holds each replica's code at every corner and moves the temperature by the
drift in the node model. Its worst gain error is +0.37 dB, within the row.

A code change must switch the new capacitors in before it switches the old
ones out (make before break), because the other order briefly multiplies the
integrator states by up to 1.8.

The DAC current
~~~~~~~~~~~~~~~

The DAC current is V_REF across R_DAC, mirrored 1:4. R_DAC is four times R1,
24 of the same unit segments placed beside them, and V_REF is VFS/2 = 0.5 V, a
pin driven by the bench. The full scale I R1 is then 1.0 V at every corner,
and the steered current runs from 33.1 uA (ss, -40 °C) to 64.8 uA (ff, 125 °C).
The table in the results gives it per corner.

The loop with its in-circuit errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop is run once more with every integrator as its two nodes at each of the
nine corners, with R, C, gm1, Rout, the OTA's own 0.25 pF, the virtual-ground
capacitance, the replica's code and DAC currents that follow R. With an ideal
OTA the node model matches the chain's pulse response to 1e-5. The peak SNR
runs from 67.9 to 69.3 dB over the nine corners against 68.0 dB for the ideal
chain. No corner lies more than 0.1 dB below it, and the spread above it is the
scatter of a single sweep, so the in-circuit errors of the drawn chain cost
nothing measurable. These runs carry no thermal noise. The budget above gives that.

Resistor temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice 45 drops the body tc1 and tc2 of res_xhigh_po, because the kit writes
the body as a voltage-dependent resistor. The figures above apply the card's
coefficients in Python. For your own benches, ``python -m veralo.restc --out
build/models`` writes ``veralo_res_xhigh_po_tc`` and its width variants (such
as ``veralo_res_xhigh_po_0p69_tc``) from the kit's own text at build time, with
the card's coefficients on the body instance, re-expanded about ngspice's tnom
of 27 °C. ``test_corrected_against_hand`` in ``tests/test_restc.py`` gave, for
one 0.69 by 20 um segment at tt:

.. list-table::
   :header-rows: 1

   * - Temperature
     - corrected device (ohm)
     - hand, from the card (ohm)
     - kit device (ohm)
   * - -40 °C
     - 73 900.9
     - 73 900.9
     - 63 083.9
   * - 27 °C
     - 62 778.6
     - 62 778.6
     - 63 088.7
   * - 125 °C
     - 49 218.0
     - 49 218.0
     - 63 057.0

signoff's runs cannot take this correction. Their netlists call the kit's own
``sky130_fd_pr__res_xhigh_po``, a second subcircuit of that name is refused by
ngspice 45 ("redefinition of .subckt ..., ignored") and breaks the parse
whichever file comes first, and the kit's sheet parameter carries a GAUSS term,
which a later ``.param`` does not override and ``alterparam`` reports as not
found. A temperature passed through a subcircuit parameter does not parse. So
``[spice] include`` cannot restore the coefficient, and
``veralo:review:res_tc`` stays in ``signoff/pending``.

ngspice 45 gives the body no thermal noise either. Two 0.69 by 20 um segments
(63.1 kohm each) as a divider read 1.2 nV/rtHz at their middle, where 4kT of
31.5 kohm is 22.8 nV/rtHz, and ``test_kit_body_is_noiseless`` in
``tests/test_restc.py`` keeps that in view. A noise run of the integrator must
add the resistors' noise itself. This is listed in
``signoff/pending`` as ``veralo:review:res_noise``.

What the model leaves out
-------------------------

The runs carry no thermal noise, clock jitter, comparator offset or hysteresis,
DAC mismatch or DAC pulse asymmetry, and the direct path k0 is an ideal sum at
the comparator input. The OTA appears as a linear gain and a single pole in the
studies and as a linear transconductor in the node model, so slewing and
distortion are not modelled. The SNR figures are therefore
quantisation-limited, and the thermal noise enters only through the budget of
the integrator chain. The booster's settling doublet, the DAC's switching and
the replica integrator itself are left to the integrator's benches.

Checks
------

``tests/test_loop.py`` runs in a few seconds in ``make test``. It checks the SNR
routine against a hand calculation on a tone in known white noise, the R1
response against the hand integral of the paper's filter, the sampled CT pulse
response against the DT loop filter at one edge and against an independent
``scipy.signal.lsim`` run, the NTF of the CT chain against the target, the
|NTF|² noise prediction and the toolbox's DT loop as above, the leak pole of a
single integrator against b/(A + 1), the gain bound and the full scale in dBm
against hand calculations, and the comparator gain of a short run against
E[v y]/E[y²] by hand.

``tests/test_chain.py`` checks the integrator chain. It compares the node model
with an ngspice run of the same circuit at 2.5 MHz, the stored DAC source noise
with a separate ngspice noise run of one kit transistor, the node loop with an
ideal OTA against the chain's pulse response, and the noise rows, the in-circuit
divisor and the drift with hand calculations. It recomputes the chain from the
figures in ``design/loop.toml`` and compares it with the file.
``tests/test_restc.py`` checks the corrected resistor against the card.

The picks of the peak SNR, the stable limit, the worst study outcome, the SNR
threshold, the state scaling, the closest reading, the reading of best SNR and
the least out-of-band gain of a stable reading are tested with unequal values
in both orders. Cases just past a limit, or with an empty, NaN or garbled
value, are tested for these refusals:

* the SNR routine: an empty, non-finite, too short or non-power-of-two record,
  a record with no noise above rounding (SNR over 200 dB), a signal bin outside
  the band and a bad OSR;
* the paper's coefficients and reading parameters, the chain's coefficients and
  options, and the synthesis limits (order and out-of-band gain);
* ``realise_ct``: zeros off the unit circle or on three angles, unequal pole and
  zero counts, poles not in conjugate pairs, NaN or outside the unit circle, and
  a sixth-order NTF that no four-state chain fits;
* ``Loop``: a non-square A, a negative or NaN delay, one delay too many, and a
  vector that does not match A;
* ``simulate``: a negative or non-finite amplitude; ``comparator_gain``: an
  empty run, an all-zero input and unequal lengths;
* the growth and noise-floor limits, the SNR window, the trim range and bits,
  the swing limit, and a missing or garbled entry of design/loop.toml;
* the chain: an in-circuit gain just under 100, a C just under five input
  capacitances, a trim step just under one unit, an R just under one segment,
  a time constant just outside the trim, a NaN or negative value, and a kit
  card that is missing or garbled.

A test also recomputes design/loop.toml's chain figures from the file and
compares them with it.

You can rerun the whole model with ``make doc``, which installs matplotlib into
the project's virtual environment the first time. It uses every core
(``--jobs`` sets the number of workers). The run of 2026-12-20 took 5 minutes
on eight cores, 33 minutes of CPU time in all.

.. include:: loop_results.rst
