=====================================
coe-downmixer-5g2 real-number model
=====================================

1. Model
========

downmixer_model is a SystemVerilog model of the whole macro. It has the
ports of the transistor macro, with every analog pin as a real, and it
holds the sequencer RTL, so gm_en and cmp_clk come from the same logic as
in the transistor benches. It runs in Icarus (``iverilog -g2012``) and in
Verilator 5 (``--binary --timing``) on a fixed step of 5 ps.

The RF and LO inputs are the differential voltage of a matched source, half
its open-circuit EMF. The 0 dBm LO is then 0.447 V peak and a -30 dBm tone
14.1 mV peak, so the model's gain is referred exactly as cg_db of the
conversion bench.

1.1 Signal path
---------------

The RF input is scaled to a gate-source voltage, passed through one cubic
for each input device, commutated by the sign of the LO and filtered by one
pole:

.. code-block:: text

   x          = hin (rf_p - rf_n)
   i(u)       = a1 u + a2 u^2 + a3 u^3            for u = +x/2 and u = -x/2
   i_diff     = i(x/2) - i(-x/2) = a1 x + a3 x^3 / 4
   i_c        = i_diff sgn(lo_p - lo_n)
   v_if       = (r_if / 2) i_c through one pole at f_if
   v_leak     = leak sin(w_lo t + leak_phase)
              + gm_en leak_mismatch sin(w_lo t + leak_mismatch_phase)     for an LO input of lo_peak sin(w_lo t)
   if_p, if_n = vdda - drop_if +- (v_if + v_leak) / 2

The IF is r_if / 2 times the commutated current, because each load carries
one side's current. An RF tone of peak A (X = hin A at the gates) gives an
IF tone of

.. code-block:: text

   A_if = (2 / pi) (r_if / 2) |H(f_IF)| (a1 X + (3/16) a3 X^3),   |H(f)| = 1 / sqrt(1 + (f / f_if)^2)

and two tones of X each give IM3 of ``(3/16) |a3| X^2 / a1`` against either
tone. The even term cancels in i_diff. With gm_en at 0 the current and
drop_if are zero, so if_p and if_n sit at vdda with the mismatch-free
leakage alone. The mismatch part of the leakage is the commutated DC
imbalance of M1 and M2, which vanishes with their bias.

The LO sign is averaged over each step, with the zero crossing placed by
linear interpolation, and its fundamental is scaled back to that of a
square wave. A sign sampled every 5 ps aliases its harmonics onto the IM3
bins (design notes, section 1.20). The leakage is built from the LO input
and its slope over the step, both taken at the middle of the step, so it is
exact at f_lo.

1.2 Detector and comparator
---------------------------

The detector follows the mean square of the differential IF through one
pole, and the comparator decides on each rising strobe:

.. code-block:: text

   detector = k_det m + det_offset,    m = (if_p - if_n)^2 through one pole of time constant tau_det
   cmp_out  = 1 on the rising cmp_clk when detector - (thr_p - thr_n) > cmp_offset

1.3 Parameters
--------------

The model reads its 17 parameters from the file named by
``+model_params=FILE``, one name and value a line, where ``#`` starts a
comment. It stops on a missing, unknown or repeated name. The table gives
each parameter, its fit and the run it comes from (section 2.1).

.. list-table::
   :header-rows: 1
   :widths: 12 8 60 20

   * - Parameter
     - Unit
     - Fit
     - Run
   * - hin
     - V/V
     - differential gate-source amplitude at 5.2 GHz over half the source EMF
     - low
   * - a1
     - S
     - from the IF amplitude at -40 dBm, with the small cubic share of a3 taken out (section 2.2)
     - low
   * - a2
     - S/V
     - 0, because even order cancels in the differential IF, the only output the runs observe
     - none
   * - a3
     - S/V^2
     - size from the settled two-tone at 20 MHz spacing at two levels (section 2.2), sign from the phase of its products, which must agree with the gain change between -40 and -10 dBm
     - two_tone_low, two_tone_high, low, high
   * - r_if
     - ohm
     - 2 RL in parallel with the 1 kohm IF load, RL = drop_if over one device's current
     - rf_off
   * - f_if
     - Hz
     - 1 / (2 pi r_if C), C = the core's IF shunt cap_cmim at the corner plus the 0.5 pF load
     - rf_off, netlist
   * - drop_if
     - V
     - vdda minus the IF common mode
     - rf_off
   * - f_lo
     - Hz
     - 5.1 GHz
     - none
   * - leak
     - V
     - peak of the 5.1 GHz tone in the differential IF without mismatch
     - rf_off
   * - leak_phase
     - rad
     - its phase minus that of the LO source
     - rf_off
   * - leak_mismatch
     - V
     - peak of the worst feedthrough sample's 5.1 GHz phasor minus the mismatch-free one
     - leak_worst, rf_off
   * - leak_mismatch_phase
     - rad
     - its phase minus that of the LO source
     - leak_worst, rf_off
   * - lo_peak
     - V
     - half the peak EMF of the LO source
     - rf_off
   * - k_det
     - 1/V
     - slope of det_p - det_n against the mean square of the differential IF, least squares
     - detector
   * - det_offset
     - V
     - intercept of the same fit
     - detector
   * - tau_det
     - s
     - 63 % point of the step from no IF to 10 mV peak
     - detector
   * - cmp_offset
     - V
     - 0, because corner runs have no mismatch
     - none

2. Fitting bench
================

The model bench (``python3 benches/model.py``) runs once at each corner of
the specification. It writes its own decks around the corner's model
header and the netlist that signoff supplies, which holds gilbert_core from
its Magic extraction with its fingers merged and the other leaves from
their schematics. Every ngspice run has one thread, and at most three
processes run at a time.

2.1 Transistor runs
-------------------

The bench makes the runs below. The LO is 5.1 GHz at 0 dBm in every receive
run, and each window spans whole periods of every tone that it measures.
When the sources start, the RF gates' bias settles through the gate bias
resistors and the IF amplitude with it (design notes, section 1.27), so a
window from which a product is read opens at 100 ns and a single-tone
window at 60 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 28 30 10 18

   * - Run
     - Circuit
     - Stimulus
     - Window (ns)
     - Gives
   * - two_tone_low, two_tone_high
     - whole macro, sequencer idle
     - 5.200 and 5.220 GHz at -28 and at -20 dBm per tone
     - 100 to 150
     - size and sign of a3
   * - check
     - whole macro
     - 5.2 GHz at -30 dBm
     - 100 to 150
     - cg_tran_db, used by no fit, and the floor of the IM3 bins
   * - low
     - whole macro
     - 5.2 GHz at -40 dBm
     - 60 to 80
     - hin, a1
   * - high
     - whole macro
     - 5.2 GHz at -10 dBm
     - 60 to 80
     - compression, which must agree with the sign of a3
   * - rf_off
     - whole macro
     - no RF
     - 60 to 80
     - drop_if, core current, leak, leak_phase, lo_peak
   * - leak_worst
     - whole macro on the kit's mismatch models at the seed of the worst
       feedthrough sample at tt
     - 5.2 GHz at -20 dBm
     - 60 to 80
     - leak_mismatch, leak_mismatch_phase
   * - detector
     - power_detector with bias_gen, strongarm as its load (clock low)
     - 100 MHz IF through 85 ohm per leg, 0, 10, 20 and 30 mV peak for 200 ns each
     - last 50 ns of each level
     - k_det, det_offset, tau_det

The two-tone at the specification's tones (5.200 and 5.201 GHz) needs a
1 us window, about 20 CPU minutes on the extracted core, so the bench does
not run it on transistors. Those figures come from the three-corner
two-tone record (make im3-corners), and make linearity sets them beside
the model's.

2.2 Fit
-------

The current of one input device is the DC voltage of its coil over the
coil's resistance, and RL is drop_if over that current. C is read from the
cap_cmim between if_p and if_n inside gilbert_core in the netlist, at
1.5 fF/um2 of area and 0.04 fF/um of edge, scaled by 0.9 at cap_bcs and 1.1
at cap_wcs.

The cubic comes from the settled two-tone at -28 and -20 dBm per tone,
which lie 2 and 10 dB above the -30 dBm of the check. The check's run
gives the floor of the IM3 bins (80 and 140 MHz) with one tone. Settling
drift is a fixed share of the tone and the simulator's own error a fixed
voltage, so the floor is carried to a lower level dB for dB and kept at a
higher one. The bench fails unless, at both levels, the floor lies 10 dB
under the IM3 that an IIP3 at the -3 dBm limit would give and the IM3 lies
10 dB over its floor, and unless IM3 rises 3 +- 0.4 dB per dB between
them. A floor 18 dB under a product, the least found at the corners,
moves the slope over 8 dB by at most 0.3. The IIP3 is the mean of the two
levels' own, and a3 is sized for the IM3 of that IIP3 at -30 dBm.

The sign of a3 comes from the phase of the IM3 products against
2 phi(near tone) - phi(far tone), which a memoryless cubic puts at 0
degrees when it expands and at 180 degrees when it compresses. Every
product must lie within 75 degrees of one of them, all must agree, and
the sign must agree with the single-tone gain change from -40 to -10 dBm.
a1 then solves the IF equation of section 1.1 at -40 dBm. A converted IF
below 1 uV stops the bench.

The leakage is two phasors. rf_off gives the mismatch-free one. leak_worst
runs the macro on the kit's mismatch sections with the seed of the worst
feedthrough sample at tt (sample 4 of the 16 of the feedthrough row), and
the difference of the two phasors is the mismatch part. The sample is the
same die at every corner, because a seed draws the same mismatch.

The compression fit of the previous revision is still printed for
information (a3_compression_ms_per_v2, iip3_compression_dbm), beside the
model's own compression (compression_model_db) and the transistors'
(compression_tran_db).

2.3 Model runs and figures
--------------------------

The parameters are written to a file in the run folder. A testbench
(model_tb) then drives sine RF and LO from plusargs and writes the
differential IF every 5 ps after 20 ns, in Icarus and in Verilator, for
the runs below.

.. list-table::
   :header-rows: 1

   * - Model run
     - Stimulus
     - Window
     - Gives
   * - check
     - 5.2 GHz at -30 dBm
     - 40 ns
     - cg_model_db
   * - floor
     - 5.2 GHz at -30 dBm
     - 1 us
     - floor of the model's IM3 bins
   * - narrow
     - 5.200 and 5.201 GHz at -30 dBm per tone
     - 1 us, one period of 1 MHz
     - iip3_dbm
   * - wide_low, wide_high
     - 5.200 and 5.220 GHz at -28 and -20 dBm per tone
     - 50 ns
     - model IM3 at the fit's spacing and levels

IM3 is the larger product against the weaker tone by single-bin DFT, and
IIP3 is Prf - IM3 / 2. iip3_dbm is the lower IIP3 of the two simulators
and cg_error_db the larger of their ``|cg_model_db - cg_tran_db|``. Each
simulator's floor must lie 10 dB under the -54 dBc of an IIP3 at the
limit. The bench also prints each simulator's figures, the transistor
figures and the fitted parameters for information. It exits non-zero when
a simulation fails, when a figure can't be computed, and when Icarus and
Verilator differ by more than 0.01 dB in any figure but the floors, which
are rounding near -250 dBc.

One corner took 628 to 750 s of CPU with three ngspice at once, Verilator's
build included (cpu_s in the model record).

3. Figures at the corners
=========================

The figures below come from the model record (make model), the model bench
run by signoff sim at tt, ss_cold and ff_hot one after another at commit
e4ac9dd. Every model figure comes from the model fitted at that corner to
the whole macro on transistors with the extracted core and input network,
and the transistor figures come from that macro itself. Icarus and
Verilator gave the same figures to every printed digit.

The table gives the rows of the specification that the bench serves.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - iip3_dbm, model, 5.200 and 5.201 GHz (dBm)
     - at least -3, stretch +3 at tt
     - +5.56
     - -0.47
     - +5.82
   * - cg_error_db (dB)
     - at most 1
     - 0.0004
     - 0.0006
     - 0.0039
   * - cg_tran_db, transistors, -30 dBm (dB)
     -
     - 3.047
     - 2.014
     - 3.572
   * - cg_model_db, model, -30 dBm (dB)
     -
     - 3.047
     - 2.015
     - 3.568

The table below gives the settled two-tone that sizes the cubic, with the
floor that each reading is held against.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - IM3 at -28 dBm per tone (dBc)
     - -67.3
     - -55.0
     - -67.6
   * - IM3 at -20 dBm per tone (dBc)
     - -50.9
     - -39.2
     - -51.7
   * - floor of the IM3 bins, one tone at -30 dBm (dBc)
     - -97.1
     - -92.3
     - -85.6
   * - slope of IM3 (dB/dB)
     - 3.05
     - 2.98
     - 2.98
   * - transistor IIP3 at 20 MHz spacing (dBm)
     - +5.57
     - -0.46
     - +5.82

The fitted parameters at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - hin (V/V)
     - 1.062
     - 1.123
     - 0.992
   * - a1 (mS)
     - 22.85
     - 18.07
     - 27.96
   * - a3 (mS/V^2)
     - -149.9
     - -424.5
     - -198.2
   * - r_if (ohm)
     - 188.3
     - 201.5
     - 173.8
   * - f_if (MHz)
     - 456
     - 397
     - 533
   * - drop_if (mV)
     - 255.4
     - 173.0
     - 349.1
   * - leak (uV)
     - 14.97
     - 10.37
     - 17.35
   * - leak_mismatch (uV)
     - 1714
     - 1309
     - 2069
   * - worst-sample leakage at RF -20 dBm (dBc)
     - -30.8
     - -31.9
     - -30.0
   * - k_det (1/V)
     - 283.2
     - 245.7
     - 249.4
   * - det_offset (mV)
     - 2.78
     - 6.66
     - 0.57
   * - one device's current (mA)
     - 2.20
     - 1.37
     - 3.32

4. Limits of the polynomial
===========================

4.1 Two-tone spacing
--------------------

The model has no memory, so its IM3 is the same at 1 MHz and 20 MHz
spacing. Its cubic is fitted to the transistors' two-tone at 20 MHz
spacing, read over 50 ns from 100 ns after the sources start. An earlier
revision read that two-tone from 20 ns, where the settling of the RF gates'
bias put -55 dBc into the IM3 bins at ss_cold, and it read the difference
from the 1 MHz figures as a memory of the beat frequency. That reading is
withdrawn. In the model bench of the CI run the settled products at tt and
ff_hot lie within 18 degrees of the phase of a memoryless compressing
cubic. At ss_cold both levels read them 66 to 70 degrees from it, so the
transistors there keep some memory at the 20 MHz envelope, whose path has
not been found. make linearity sets the
model's IIP3 at the specification's tones beside the transistors' settled
1 us figure at each corner (section 4.2).

4.2 Model against transistors at the specification's tones
-----------------------------------------------------------

make linearity sets the model's IIP3 beside the transistors' settled figure
at the specification's tones (im3 bench with Cp, 1 us window from 100 ns,
make im3-corners at commit 012503f, which has the same circuit). The table
gives the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (dBm)
     - IM3 floor, one tone (dBc)
     - Model (dBm)
     - Model minus transistors (dB)
   * - tt
     - +5.96
     - -98.4
     - +5.56
     - -0.39
   * - ss_cold
     - -0.32
     - -90.8
     - -0.47
     - -0.15
   * - ff_hot
     - +6.69
     - -94.2
     - +5.82
     - -0.87

The model lies within 1 dB of the transistors at every corner and below
them at each. It is fitted at 20 MHz spacing and at -28 and -20 dBm per
tone, while the transistors are read at 1 MHz spacing and -30 dBm, so the
difference holds the transistors' departure from a memoryless cubic over
that range, largest at ff_hot.

4.3 Compression beyond the cubic
--------------------------------

A memoryless cubic ties IM3 to compression. At -10 dBm the model compresses
-0.24, -1.02 and -0.23 dB against the
transistors' -0.21, -0.25 and -0.22 dB at tt, ss_cold and ff_hot,
so the model must not be driven above about -10 dBm.

4.4 Detector law
----------------

The detector's straight line over 0 to 30 mV peak leaves an rms residual
of 3.18, 6.92 and 0.71 mV at tt, ss_cold and ff_hot, which
is the error of the model's detector near the self-test's IF.

4.5 Planted fault
-----------------

The fault replica_sized_as_m1 draws MN5, the replica of M1 in bias_gen,
at M1's own size (192 um in 48 fingers) in place of a sixteenth of it.
Each input device then runs far below its design current in weak
inversion, and the gain expands with level. With the fit at -32 and
-24 dBm on the previous core the model bench gave -8.59 dBm at ss_cold, below
the -3 dBm limit. With the fit at -28 and -20 dBm the CI run read IM3 under
the fault rising 2.57 dB per dB at ss_cold, outside the bench's 3 +- 0.4,
so the bench stops without a figure and the row is not moved from pass to
fail. The fault stands open in the pending list with the two other slips
that were tried (design notes, section 1.33).
