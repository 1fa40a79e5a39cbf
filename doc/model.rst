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

The RF input is scaled to the differential gate voltage of the input pair,
passed through the cubic of the transconductor and then through that of
the quad, commutated by the sign of the LO and filtered by one pole:

.. code-block:: text

   x          = hin (rf_p - rf_n)
   i          = a1 x + a3 x^3
   i_q        = i + b3 i^3
   i_c        = i_q sgn(lo_p - lo_n)
   v_if       = (eta r_if / 2) i_c through one pole at f_if
   v_leak     = leak sin(w_lo t + leak_phase)
              + gm_en leak_mismatch sin(w_lo t + leak_mismatch_phase)     for an LO input of lo_peak sin(w_lo t)
   if_p, if_n = vdda - drop_if +- (v_if + v_leak) / 2

i is the differential drain current of the input pair, whose even term
cancels, so the model has none. The quad's cubic is referred to the
current that it receives, and eta is its commutation gain against an ideal
switch. Each load carries one side's current, so the IF is r_if / 2 times
the commutated current. An RF tone of peak A (X = hin A at the gates)
gives an IF tone of

.. code-block:: text

   I    = a1 X + (3/4) a3 X^3
   A_if = (2 / pi) (eta r_if / 2) |H(f_IF)| (I + (3/4) b3 I^3),   |H(f)| = 1 / sqrt(1 + (f / f_if)^2)

and two tones of X each give IM3 of ``(3/4) |a3 / a1 + b3 a1^2| X^2``
against either tone. The two cubics add with their signs. With gm_en at 0
the current and drop_if are zero, so if_p and if_n sit at vdda with the
mismatch-free leakage alone. The mismatch part of the leakage is the
commutated DC imbalance of M1 and M2, which vanishes with their bias.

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

The model reads its 18 parameters from the file named by
``+model_params=FILE``, one name and value a line, where ``#`` starts a
comment. It stops on an unreadable line, on a missing, unknown or repeated
name, and when eta, r_if, f_if, f_lo, tau_det or lo_peak is not positive.
The table gives each parameter, its fit and the run that it comes from
(section 2.1).

.. list-table::
   :header-rows: 1
   :widths: 12 8 60 20

   * - Parameter
     - Unit
     - Fit
     - Run
   * - hin
     - V/V
     - differential gate voltage at 5.2 GHz over half the source EMF
     - gm_small
   * - a1
     - S
     - differential drain current at 5.2 GHz over the differential gate voltage
     - gm_small
   * - a3
     - S/V^2
     - a1 times the transconductor's cubic ratio q (section 2.2)
     - gm_low, gm_high
   * - eta
     - 1
     - the quad's IF gain at 100 MHz, with the pole taken out, over r_if / pi
     - quad_small
   * - b3
     - 1/A^2
     - the quad's cubic ratio q, referred to its input current (section 2.2)
     - quad_low, quad_high
   * - r_if
     - ohm
     - 2 RL in parallel with the 1 kohm IF load, RL = drop_if over one input device's current
     - quad_small
   * - f_if
     - Hz
     - the pole that gives the quad's fall in IF gain from 100 to 440 MHz
     - quad_small
   * - drop_if
     - V
     - vdda minus the IF common mode
     - quad_small
   * - f_lo
     - Hz
     - 5.1 GHz
     - none
   * - leak
     - V
     - peak of the 5.1 GHz tone in the differential IF without mismatch
     - leak_free
   * - leak_phase
     - rad
     - its phase minus that of the LO source
     - leak_free
   * - leak_mismatch
     - V
     - peak of the worst feedthrough sample's 5.1 GHz phasor minus the mismatch-free one
     - leak_worst, leak_free
   * - leak_mismatch_phase
     - rad
     - its phase minus that of the LO source
     - leak_worst, leak_free
   * - lo_peak
     - V
     - half the peak EMF of the 0 dBm LO source
     - none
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
the specification. It fits every parameter to runs of the blocks at that
corner, runs the model, and sets the model beside the whole macro at -30
and -10 dBm. It writes its own decks around the corner's model header and
the netlist that signoff supplies. That netlist holds gilbert_core and
input_network from their Magic extractions (capacitance only, the core
with its parallel fingers merged) and bias_gen, power_detector and
strongarm from their schematics. Every ngspice run has one thread, and at
most four runs or builds go at a time.

2.1 Transistor runs
-------------------

The core block is the input network and gilbert_core with its
degeneration coils, bias_gen, power_detector, the estimated wires between
the leaves and the 1 kohm and 0.5 pF IF load. gm_en is tied high and the comparator and
sequencer are left out. A copy of the core brings each input device's
drain out through a 0 V ammeter, so the transconductor works into the
live quad, and the quad can be fed with currents injected beside the input
devices. The LO is 5.1 GHz at 0 dBm in every run of the core and of the
macro. Each window spans whole periods of every tone read from it. A window
from which a product is read opens at 100 ns, after the RF gates' bias has
settled (design notes, section 1.27), and a window of single tones opens
at 60 ns.

The bench makes the runs below. The quad runs follow the others, because
their injected currents are the tone currents that the transconductor runs
gave.

.. list-table::
   :header-rows: 1
   :widths: 14 24 34 10 18

   * - Run
     - Circuit
     - Stimulus
     - Window (ns)
     - Gives
   * - gm_small
     - core block
     - 5.2 GHz at -40 dBm
     - 60 to 110
     - hin, a1, the current injected in quad_small
   * - gm_low, gm_high
     - core block
     - 5.200 and 5.220 GHz at -28 and at -20 dBm per tone
     - 100 to 150
     - a3 and its checks, the currents injected in quad_low and quad_high
   * - quad_small
     - core block, RF off
     - the differential drain current of gm_small at 5.200 GHz and an equal one at 5.540 GHz
     - 60 to 110
     - eta, r_if, f_if, drop_if, core current
   * - quad_low, quad_high
     - core block, RF off
     - 5.200 and 5.220 GHz, each at the mean drain current per tone of gm_low and of gm_high
     - 100 to 150
     - b3 and its checks
   * - leak_free
     - whole macro, feedthrough deck
     - 5.2 GHz at -20 dBm
     - 60 to 80
     - leak, leak_phase
   * - leak_worst
     - whole macro, feedthrough deck on the kit's mismatch sections at the seed of
       the worst feedthrough sample at tt
     - 5.2 GHz at -20 dBm
     - 60 to 80
     - leak_mismatch, leak_mismatch_phase
   * - detector
     - power_detector with bias_gen, strongarm as its load (clock low)
     - 100 MHz IF through 85 ohm per leg, 0, 10, 20 and 30 mV peak for 200 ns each
     - last 50 ns of each level
     - k_det, det_offset, tau_det
   * - macro_check
     - whole macro, conversion deck
     - 5.2 GHz at -30 dBm
     - 60 to 100
     - cg_tran_db
   * - macro_high
     - whole macro, conversion deck
     - 5.2 GHz at -10 dBm
     - 60 to 100
     - compression_tran_db

The two conversion runs feed no fit and only judge the model (section
2.4). The two feedthrough runs are the only whole-macro runs that a fit
reads.

2.2 Fit
-------

hin is the differential gate voltage at 5.2 GHz in gm_small over half the
source EMF, and a1 the differential drain current over that gate voltage.

Each two-tone run is read as a block with a drive and a response. In the
transconductor runs the drive is the differential gate voltage and the
response the differential drain current at 5.200 and 5.220 GHz. In the quad
runs the drive is the drain current and the response the differential IF
at 100 and 120 MHz, divided by the pole's ``|H(f)|`` at each bin. X is the
mean of the two drive tones. IM3 is the larger product against the mean of
the two response tones, and the floor is the larger bin three spacings
outside the tones, where only seventh-order products fall. Part of each
injected current is drawn through the input device beside it rather than
through the quad, so the ammeters of the quad runs read less than is
injected, and b3 is referred to what they read.

A block is taken as the cubic ``y = k1 x + k3 x^3``. Two tones of X each
give every tone ``k1 X + (9/4) k3 X^3`` and every product
``(3/4) |k3| X^3``, so the ratio q = k3 / k1 follows from IM3 alone at each
level, and the two levels are combined by their geometric mean:

.. code-block:: text

   r     = 10^(IM3 / 20)
   |q|   = r / (X^2 (3/4 - (9/4) s r)),    s = sign of q
   q     = s sqrt(|q_low| |q_high|)
   k1    = tone / (X (1 + (9/4) q X^2))   at the lower level
   slope = 1 + (IM3_high - IM3_low) / (20 log10(X_high / X_low))

a3 is q of the transconductor times a1, and b3 is q of the quad. k1 of
each block is printed for information (gm_k1_ms, quad_k1_ohm).

The sign s comes from the phase of each product against
2 phi(near tone) - phi(far tone), which a memoryless cubic puts at 0
degrees when it expands and at 180 degrees when it compresses. The four
products of a block vote by the sum of their cosines. A product more than
90 degrees from the chosen phase counts as a conflict, and so does a tone
gain that moves between the two levels against the chosen sign.

quad_small gives the quad's IF gain G, the IF tone over the drain current,
at 5.200 and 5.540 GHz. The second tone lands at 440 MHz, near the pole and
on no product of the first. With rho = G(440 MHz) / G(100 MHz) and
I_dc the mean of the two drain currents:

.. code-block:: text

   f_if    = sqrt((rho^2 (440 MHz)^2 - (100 MHz)^2) / (1 - rho^2))
   drop_if = vdda - (if_p + if_n) / 2,       mean over the window
   r_if    = (2 drop_if / I_dc) || 1 kohm
   eta     = pi G(100 MHz) / (r_if |H(100 MHz)|)

The leakage phasor is the 5.1 GHz bin of the differential IF, rotated by
that of the LO source, a sine from t = 0. leak_free gives leak and
leak_phase. leak_worst runs the macro on the kit's mismatch sections with
the seed of the worst feedthrough sample at tt (sample 4 of the 16 of the
feedthrough row), and its phasor minus the mismatch-free one gives
leak_mismatch and its phase. A seed draws the same mismatch at every
corner, so the sample is the same die at each. lo_peak is half the EMF of
the 0 dBm LO source, 0.447 V.

The detector run gives the mean square of the differential IF and the
mean of det_p - det_n over the last 50 ns of each level. k_det and
det_offset are the least-squares line through the four points, and its rms
residual is printed (det_fit_rms_mv). tau_det is the time from the step at
200 ns until a 5 ns moving average of the output has covered 63.2 % of the
way from its level with no IF to its level at 10 mV.

2.3 Checks of the fit
---------------------

The bench prints three figures that show a block outside the fit's
assumptions, listed in the table below. None of them stops the bench.
Each is held at every corner by a row of the project's own (model_fit_slope
at most 0.4, model_fit_sign at most 0 and model_fit_floor at least 10 dB),
so a circuit outside the assumptions gives a failing figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - fit_slope_error
     - largest distance of either block's IM3 slope from 3 dB per dB
   * - fit_sign_conflicts
     - products and gain moves of both blocks that vote against their block's sign
   * - fit_floor_margin_db
     - least distance of either block's IM3 over its floor, at either level

Each block's slope, phase distance, conflicts, IM3, floor and product
phases are printed beside them (gm_* and quad_*). A circuit that meets
these assumptions at the fit's levels but not beyond shows in the row
model_compression, where the
cubics fitted to the blocks must reproduce the macro's gain change from
-30 to -10 dBm (section 2.4).

2.4 Model runs and figures
--------------------------

The parameters are written to a file in the run folder. A testbench
(model_tb) then drives sine RF and LO from plusargs, holds the sequencer
idle with gm_en at 1, and writes the differential IF every 5 ps from 20 ns,
in Icarus and in Verilator, for the runs below.

.. list-table::
   :header-rows: 1

   * - Model run
     - Stimulus
     - Window
     - Gives
   * - check
     - 5.2 GHz at -30 dBm
     - 40 ns
     - gain
   * - high
     - 5.2 GHz at -10 dBm
     - 40 ns
     - gain change from -30 dBm
   * - floor
     - 5.2 GHz at -30 dBm
     - 1 us
     - floor of the IM3 bins
   * - narrow
     - 5.200 and 5.201 GHz at -30 dBm per tone
     - 1 us
     - IM3 and IIP3

The model's gain is the 100 MHz tone over half the source EMF, as for
cg_db. IM3 is the larger product against the weaker tone, and IIP3 is
Prf - IM3 / 2. The floor is the largest of the bins at 99, 101 and 102 MHz
in the one-tone run against the tone, and floor_margin_db is its distance
under the -54 dBc of an IIP3 at the -3 dBm limit, held at least 10 dB by
the project's row model_floor. Each simulator's figures are printed by name, and the
bench reports the worst of the two as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 16 14

   * - Figure
     - Definition
     - Row
     - Limit
   * - iip3_dbm
     - the lower IIP3 of the two simulators
     - iip3, iip3_typical
     - at least -3 dBm, stretch +3 dBm at tt
   * - cg_error_db
     - the larger ``|cg_model_db - cg_tran_db|`` of the two simulators
     - model_agreement
     - at most 1 dB
   * - compression_error_db
     - the larger difference of the two simulators from the macro in gain change from -30 to -10 dBm
     - model_compression
     - at most 1 dB

The row model_compression is the project's own, in the sign-off
configuration of the macro, as are model_fit_slope, model_fit_sign,
model_fit_floor and model_floor. The others are rows of the specification.

The bench exits non-zero with no figure when an ngspice run returns an
error, leaves an empty log, prints an error line or loses its
co-simulator, when a build fails, when a model run stops or prints an
error, and when a table is missing, garbled or off its window. It also
stops when hin, a1, eta, drop_if, k_det, tau_det or the core current comes
out zero or negative, when the IF gain does not fall from 100 to 440 MHz
as one pole allows, when a block two-tone has a zero tone or products
beyond a cubic, and when the worst sample's leakage equals the
mismatch-free one. It prints its figures and then exits non-zero when
Icarus and Verilator differ by more than 0.01 dB in any figure but the
floors, which are rounding near -250 dBc.

The bench's CPU and wall time at each corner of the model record are
given in section 3. The CPU time counts every process that the bench
started, the Verilator build included.

3. Figures at the corners
=========================

The figures below come from the model record (make model), the model bench
run by signoff sim at tt, ss_cold and ff_hot one after another at commit
9e0a6b3. Every model figure comes from the model fitted at that corner to
the block runs. Every transistor figure comes from those runs or from the
whole macro on the same netlist, with gilbert_core and input_network from
their extracted layouts and bias_gen, power_detector and strongarm from
their schematics. Icarus and Verilator gave the same figures to every
printed digit, apart from the floors.

The table gives the rows that the bench serves, with the gains behind them.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 10 10 10

   * - Figure
     - Source
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - iip3_dbm, 5.200 and 5.201 GHz (dBm)
     - model
     - at least -3, stretch +3 at tt
     - +1.77
     - +1.32
     - +3.65
   * - cg_error_db (dB)
     - model, transistors
     - at most 1
     - 0.014
     - 0.061
     - 0.140
   * - compression_error_db (dB)
     - model, transistors
     - at most 1
     - 0.36
     - 0.38
     - 0.15
   * - cg_tran_db, -30 dBm (dB)
     - transistors
     -
     - 3.047
     - 2.018
     - 3.572
   * - cg_model_db, -30 dBm (dB)
     - model
     -
     - 3.034
     - 2.078
     - 3.432
   * - compression_tran_db, -30 to -10 dBm (dB)
     - transistors
     -
     - -0.21
     - -0.25
     - -0.22
   * - compression_model_db, -30 to -10 dBm (dB)
     - model
     -
     - -0.57
     - -0.63
     - -0.37

The rows iip3, model_agreement and model_compression are met at every
corner. The stretch row iip3_typical is missed on the model, which gives
+1.77 dBm at tt against +3 dBm.

The table below gives the block two-tones that size the cubics, all from
transistors, with the checks of the fit.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transconductor IM3 at -28 dBm per tone (dBc)
     - -69.95
     - -68.87
     - -74.75
   * - transconductor IM3 at -20 dBm per tone (dBc)
     - -55.60
     - -54.89
     - -58.46
   * - transconductor floor at -28 and -20 dBm (dBc)
     - -85.7, -89.6
     - -83.0, -84.4
     - -88.2, -87.0
   * - transconductor IM3 slope (dB/dB)
     - 2.79
     - 2.74
     - 3.04
   * - transconductor products off a memoryless cubic, largest (degrees)
     - 22
     - 78
     - 35
   * - quad IM3 at -28 dBm per tone (dBc)
     - -66.59
     - -66.40
     - -69.07
   * - quad IM3 at -20 dBm per tone (dBc)
     - -51.22
     - -51.73
     - -54.98
   * - quad floor at -28 and -20 dBm (dBc)
     - -83.0, -89.8
     - -103.6, -83.1
     - -91.5, -90.0
   * - quad IM3 slope (dB/dB)
     - 2.94
     - 2.84
     - 2.77
   * - quad products off a memoryless cubic, largest (degrees)
     - 58
     - 23
     - 63
   * - fit_slope_error
     - 0.21
     - 0.26
     - 0.23
   * - fit_sign_conflicts
     - 0
     - 0
     - 0
   * - fit_floor_margin_db (dB)
     - 15.8
     - 14.2
     - 13.5

Both blocks compress at every corner. The fitted parameters at each corner
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - hin (V/V)
     - 1.140
     - 1.100
     - 1.173
   * - a1 (mS)
     - 23.75
     - 19.74
     - 26.99
   * - a3 (mS/V^2)
     - -22.18
     - -21.88
     - -15.34
   * - eta
     - 0.904
     - 0.953
     - 0.866
   * - b3 (1/A^2)
     - -4395
     - -7607
     - -2092
   * - r_if (ohm)
     - 186.9
     - 199.9
     - 173.3
   * - f_if (MHz)
     - 436
     - 372
     - 517
   * - drop_if (mV)
     - 255.4
     - 172.9
     - 348.9
   * - leak (uV)
     - 15.74
     - 11.23
     - 18.02
   * - leak_mismatch (uV)
     - 1716
     - 1310
     - 2071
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
   * - tau_det (ns)
     - 26.7
     - 31.9
     - 22.2
   * - one input device's current (mA)
     - 2.22
     - 1.38
     - 3.33

The bench's run time at each corner is given below, with at most four
processes at once and one corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cpu_s (s)
     - 1046
     - 1049
     - 849
   * - wall_s (s)
     - 737
     - 502
     - 373

4. Limits of the model
======================

4.1 Two-tone spacing
--------------------

The model has no memory, so its IM3 is the same at 1 MHz and at 20 MHz
spacing. Its cubics are fitted to the blocks' two-tones at 20 MHz spacing,
read over 50 ns from 100 ns, and they keep only the size and sign of each
block's products. Neither block behaves as a memoryless cubic at that
spacing. The largest product lies 22, 78 and 35 degrees from the
memoryless phase in the transconductor runs at tt, ss_cold and ff_hot, and
58, 23 and 63 degrees in the quad runs (section 3). The model adds the two
cubics with their signs, as if their products were in phase.

4.2 Model against transistors at the specification's tones
-----------------------------------------------------------

make linearity sets the model's IIP3 beside the transistors' at the
specification's tones (5.200 and 5.201 GHz, -30 dBm per tone). The
transistor figure is the im3 bench with Cp on the whole macro, read over
1 us from 100 ns (make im3-corners at commit 012503f, whose circuit is that
of 9e0a6b3). gilbert_core and input_network come from their extracted
layouts and the other leaves from their schematics. The model figure is
iip3_dbm of the model record at 9e0a6b3. The table gives the linearity
record.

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
     - +1.77
     - -4.18
   * - ss_cold
     - -0.32
     - -90.8
     - +1.32
     - +1.64
   * - ff_hot
     - +6.69
     - -94.2
     - +3.65
     - -3.04

The model differs from the transistors by more than 1 dB at every corner.
It lies 4.18 and 3.04 dB low at tt and ff_hot and 1.64 dB high at ss_cold.

The cause lies in the quad runs, which differ from the whole macro in two
ways that bear on IM3. They feed the quad purely differential injected
currents, while the driven input pair also delivers a common-mode current
at f2 - f1, which modulates the quad's sources and adds IM3 of its own in
the macro. That common mode reads -34.6 dBc at tt against -52.6 dBc in the
injected runs, in one comparison run on a scratch copy that is not kept as
a record. The currents near 2 f_LO - f also differ between the two. The
products of the modulation meet the quad's own IM3 at a phase that the
block runs do not hold, so the error of the cascade of block fits changes
sign from corner to corner (linearity record, section 2, and design notes,
section 1.34).

This is the model's known limit. The specification's limit on IIP3 (at
least -3 dBm) is judged on the model, which meets it at every corner. At
ss_cold the model is optimistic by 1.64 dB, so a user should take the
transistors' -0.32 dBm there. At tt the stretch row iip3_typical is missed
on the model (+1.77 dBm against +3 dBm), while the transistors give
+5.96 dBm, and it stands open in the pending list.

4.3 Compression beyond the cubic
--------------------------------

A memoryless cubic ties IM3 to compression. From -30 to -10 dBm the
model's gain changes by -0.57, -0.63 and -0.37 dB against the macro's
-0.21, -0.25 and -0.22 dB at tt, ss_cold and ff_hot. The differences of
0.36, 0.38 and 0.15 dB meet the row model_compression (at most 1 dB). The
model compresses more than the macro at every corner, and it is not
checked above -10 dBm.

4.4 Detector law
----------------

The detector's straight line over 0 to 30 mV peak leaves an rms residual
of 3.18, 6.92 and 0.71 mV at tt, ss_cold and ff_hot, which is the error of
the model's detector near the self-test's IF.

4.5 Planted fault
-----------------

The fault replica_sized_as_m1 draws MN5, the replica of M1 in bias_gen, at
M1's own size (192 um in 48 fingers) in place of 12 um in 3 fingers. Each
input device then runs far below its design current in weak inversion, and
the gain expands with level. The model bench was run under the fault by
signoff sim at tt and ss_cold on a scratch copy with the patch applied
(design notes, section 1.35). Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - Limit
   * - macro gain change from -30 to -10 dBm (dB)
     - +2.45
     - +4.40
     -
   * - model gain change from -30 to -10 dBm (dB)
     - +0.63
     - +0.67
     -
   * - compression_error_db (dB)
     - 1.82
     - 3.73
     - at most 1
   * - cg_error_db (dB)
     - 0.63
     - 0.74
     - at most 1
   * - iip3_dbm (dBm)
     - -1.13
     - -2.89
     - at least -3
   * - fit_slope_error
     - 0.09
     - 0.10
     - at most 0.4
   * - fit_sign_conflicts
     - 0
     - 0
     - at most 0

The fit does not stop under the fault, and the model's gain and IIP3 stay
within their rows, while the macro's gain expands with level and the row
model_compression fails at both corners. The macro's gain at -30 dBm falls
to -10.9 dB at tt. The model's IIP3 stays above the -3 dBm limit, so the
row iip3, at which the fault was aimed before (design notes, section
1.33), cannot catch it. The fault is a [[fault]] of the macro's sign-off
configuration, aimed at the row model_compression and run in CI at every
corner, and the clean-clone CI run of revision c5405cf caught it.
