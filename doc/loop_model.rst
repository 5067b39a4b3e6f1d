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

Every figure on this page comes from one run of ``make doc`` on 2026-12-19 with
8 workers, which took about 70 s. Its tables are written to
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

The first integrator's R1 comes from a thermal noise budget at 125 °C. The
in-band thermal noise may reach the quantisation noise at the peak less 6 dB,
and R1 (8kTR1 for the two resistors of the differential input) takes a third of
that. The rest is left to the OTA, the DAC cell, R2 and the second stage, which
the integrator chain issue budgets in full. The OTA's 8 nV/rtHz over 2.5 MHz
(1.6e-10 V²) fits inside its third (8.3e-10 V²), because its noise gain to the
input is close to one in band.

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
   * - R1
     - 7.55 kohm per side
     - noise budget above
   * - C1
     - 18.65 pF per side
     - Ts/(b R1) with b = 0.0568
   * - DAC full-scale current
     - 66.2 uA steered
     - (a1/b) VFS/(2 R1)

Equation (6) of the paper, 1/Av <= q/2 with q = VFS/2^N, mixes a ratio with a
voltage, so the model states how it reads it. The paper's full scale of 13 dBm
is read as a sine into 50 ohm, which is 1.0 Vrms or 2.83 Vpp. Taken in volts
with N = 11, that gives 63.2 dB, close to the paper's own statement that the
gain must exceed 60 dB. With Veralo's VFS of 1.0 V the same rule gives 72.2 dB,
which equals the reading with the full scale normalised to 1. The leakage study
below shows that the loop itself loses 1 dB of peak SNR only at an OTA gain of
31.7 dB, so the specification's 60 dB leaves ample room in the loop. Note that
C1 is large (R1 C1 = 141 ns), because the first integrator of a CIFB chain at
OSR 25 has a low coefficient. The integrator chain issue revisits VFS, R1 and
gm1 together.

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

What the model leaves out
-------------------------

The runs carry no thermal noise, clock jitter, comparator offset or hysteresis,
DAC mismatch or DAC pulse asymmetry, and the direct path k0 is an ideal sum at
the comparator input. The OTA appears only as a linear gain and a single pole,
so slewing and distortion are not modelled. The SNR figures are therefore
quantisation-limited, and the thermal noise enters only through the R1 budget.

Checks
------

``tests/test_loop.py`` runs in a few seconds in ``make test``. It checks the SNR
routine against a hand calculation on a tone in known white noise, the R1
response against the hand integral of the paper's filter, the sampled CT pulse
response against the DT loop filter at one edge and against an independent
``scipy.signal.lsim`` run, the NTF of the CT chain against the target, the
|NTF|² noise prediction and the toolbox's DT loop as above, the leak pole of a
single integrator against b/(A + 1), and the derived R1, C1, DAC current and
gain bound against hand calculations, and the comparator gain of a short run
against E[v y]/E[y²] by hand.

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
  the swing limit, and a missing or garbled entry of design/loop.toml.

A test also recomputes design/loop.toml's chain figures from the file and
compares them with it.

You can rerun the whole model with ``make doc``, which installs matplotlib into
the project's virtual environment the first time. It uses every core
(``--jobs`` sets the number of workers) and takes a few minutes on two cores.

.. include:: loop_results.rst
