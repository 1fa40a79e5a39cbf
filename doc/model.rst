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
   v_leak     = leak sin(w_lo t + leak_phase)      for an LO input of lo_peak sin(w_lo t)
   if_p, if_n = vdda - drop_if +- (v_if + v_leak) / 2

The IF is r_if / 2 times the commutated current, because each load carries
one side's current. An RF tone of peak A (X = hin A at the gates) gives an
IF tone of

.. code-block:: text

   A_if = (2 / pi) (r_if / 2) |H(f_IF)| (a1 X + (3/16) a3 X^3),   |H(f)| = 1 / sqrt(1 + (f / f_if)^2)

and two tones of X each give IM3 of ``(3/16) |a3| X^2 / a1`` against either
tone. The even term cancels in i_diff. With gm_en at 0 the current and
drop_if are zero, so if_p and if_n sit at vdda with the leakage alone.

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

The model reads its 15 parameters from the file named by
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
     - size from the IM3 of the two-tone at 20 MHz spacing, sign from the gain change between -40 and -10 dBm
     - wide, low, high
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
     - peak of the 5.1 GHz tone in the differential IF
     - rf_off
   * - leak_phase
     - rad
     - its phase minus that of the LO source
     - rf_off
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

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 12 18

   * - Run
     - Circuit
     - Stimulus
     - Window
     - Gives
   * - low
     - whole macro, sequencer idle
     - 5.2 GHz at -40 dBm
     - 20 ns, then 40 ns
     - hin, a1, sign of a3
   * - high
     - whole macro
     - 5.2 GHz at -10 dBm
     - 20 ns, then 40 ns
     - sign of a3, compression
   * - check
     - whole macro
     - 5.2 GHz at -30 dBm
     - 20 ns, then 40 ns
     - cg_tran_db, used by no fit
   * - rf_off
     - whole macro
     - no RF
     - 20 ns, then 20 ns
     - drop_if, core current, leak, leak_phase, lo_peak
   * - wide
     - whole macro
     - 5.200 and 5.220 GHz at -30 dBm per tone
     - 20 ns, then 50 ns
     - size of a3, transistor IM3 at 20 MHz spacing
   * - detector
     - power_detector with bias_gen, strongarm as its load (clock low)
     - 100 MHz IF through 85 ohm per leg, 0, 10, 20 and 30 mV peak for 200 ns each
     - last 50 ns of each level
     - k_det, det_offset, tau_det

The two-tone at the specification's tones (5.200 and 5.201 GHz) needs a
1 us window, about 1030 s of CPU on the extracted core, so the bench does
not run it on transistors. Those figures come from the three-corner
two-tone record (make im3-corners).

2.2 Fit
-------

The current of one input device is the DC voltage of its coil over the
coil's resistance, and RL is drop_if over that current. C is read from the
cap_cmim between if_p and if_n inside gilbert_core in the netlist, at
1.5 fF/um2 of area and 0.04 fF/um of edge, scaled by 0.9 at cap_bcs and 1.1
at cap_wcs. The IM3 r (as a ratio) of the wide run at X = hin A for one
tone fixes ``|a3| / a1 = 16 r / (3 X^2)``, and a3 is negative when the gain at
-10 dBm lies below the gain at -40 dBm. a1 then solves the IF equation of
section 1.1 at -40 dBm. A converted IF below 1 uV stops the bench.

The size of a3 comes from a two-tone and not from compression, because the
quad's IM3 hardly shows in a single tone. A cubic fitted to compression
read 4.1 dB of IIP3 above the transistors at ss_cold (design notes,
section 1.22). The bench still prints that fit (a3_compression_ms_per_v2,
iip3_compression_dbm) and the model's own compression
(compression_model_db) beside the transistors' (compression_tran_db).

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
   * - narrow
     - 5.200 and 5.201 GHz at -30 dBm per tone
     - 1 us, one period of 1 MHz
     - iip3_dbm
   * - wide
     - 5.200 and 5.220 GHz at -30 dBm per tone
     - 50 ns
     - model IM3 at 20 MHz spacing

IM3 is the larger product against the weaker tone by single-bin DFT, and
IIP3 is Prf - IM3 / 2. iip3_dbm is the lower IIP3 of the two simulators
and cg_error_db the larger of their ``|cg_model_db - cg_tran_db|``. The bench
also prints each simulator's figures, the transistor figures and the fitted
parameters for information. It exits non-zero when a simulation fails,
when a figure can't be computed, and when Icarus and Verilator differ by
more than 0.01 dB in any figure.

In the runs of section 3 one corner took 96 to 117 s of wall time and 272
to 329 s of CPU, Verilator's build included (cpu_s and wall_s).

3. Figures at the corners
=========================

The figures below come from the model record (make model), the model bench
run by signoff sim at tt, ss_cold and ff_hot one after another at commit
014a760. Every model figure comes from the model fitted at that corner to
the whole macro on transistors with the extracted core, and the transistor
figures come from that macro itself. Icarus and Verilator gave the same
figures to every printed digit.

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
     - +2.42
     - -1.91
     - +5.05
   * - cg_error_db (dB)
     - at most 1
     - 0.0010
     - 0.0092
     - 0.0003
   * - cg_tran_db, transistors, -30 dBm (dB)
     -
     - 3.539
     - 2.591
     - 3.829
   * - cg_model_db, model, -30 dBm (dB)
     -
     - 3.538
     - 2.581
     - 3.828

The iip3 row is met at every corner, with 1.1 dB to spare at ss_cold. The
stretch row iip3_typical (+3 dBm at tt) is missed by 0.6 dB on the model,
while the transistors give +4.9 to +7.2 dBm there at the specification's
tones (design notes, section 1.23).

The fitted parameters at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - hin (V/V)
     - 1.059
     - 1.122
     - 0.987
   * - a1 (mS)
     - 26.30
     - 20.80
     - 31.50
   * - a3 (mS/V^2)
     - -358.0
     - -680.7
     - -269.2
   * - r_if (ohm)
     - 170.3
     - 182.2
     - 157.4
   * - f_if (MHz)
     - 1174
     - 1057
     - 1319
   * - drop_if (mV)
     - 268.7
     - 182.3
     - 366.4
   * - leak (uV)
     - 9.05
     - 5.89
     - 11.57
   * - leak_phase (degrees)
     - 114.2
     - 66.3
     - 129.0
   * - lo_peak (mV)
     - 446.8
     - 446.9
     - 446.7
   * - k_det (1/V)
     - 190.6
     - 186.0
     - 160.3
   * - det_offset (mV)
     - 0.80
     - 2.75
     - 0.08
   * - tau_det (ns)
     - 26.8
     - 31.9
     - 22.2
   * - one device's current (mA)
     - 2.62
     - 1.64
     - 3.92

4. Limits of the polynomial
===========================

4.1 Beat-frequency memory
-------------------------

The model has no memory, so its IM3 is the same at 1 MHz and 20 MHz
spacing within 0.02 dB. The transistors' IM3 depends on the spacing,
because it comes mostly from the quad, where the split of the RF current at
the quad's source node follows the switches' conductance (design notes,
section 1.16). The table compares IIP3 at -30 dBm per tone. The transistor
figures at 1 MHz come from the three-corner two-tone record (make
im3-corners, extracted core, with Cp), those at 20 MHz from the wide run of
the model record.

.. list-table::
   :header-rows: 1

   * - IIP3 (dBm)
     - tt
     - ss_cold
     - ff_hot
   * - transistors, 1 MHz spacing
     - +7.2
     - +0.5
     - +6.7
   * - transistors, 20 MHz spacing
     - +2.4
     - -1.9
     - +5.1
   * - model, 1 MHz spacing (iip3_dbm)
     - +2.4
     - -1.9
     - +5.0
   * - model, 20 MHz spacing
     - +2.4
     - -1.9
     - +5.1

The model's cubic carries the transistors' IM3 at 20 MHz spacing (-64.8,
-56.2 and -70.1 dBc at the three corners, against -64.8, -56.2 and -70.1
dBc in the model). At the specification's tones it therefore lies 4.8 dB
below the transistors at tt, 2.4 dB below at ss_cold and 1.7 dB below at
ff_hot. The model errs low at every corner. At tt part of the gap is the
transistors' floor-limited reading (design notes, section 1.23).

4.2 Compression beyond the cubic
--------------------------------

A memoryless cubic ties IM3 to compression: one with IM3 r (as a ratio) at
-30 dBm per tone compresses a -10 dBm tone by 20 log(1 - 100 r). The
model's cubic is sized by the transistors' IM3 at 20 MHz spacing, so it
compresses more than the transistors do. The table compares the two with
the cubic of the transistors' IM3 at 1 MHz spacing.

.. list-table::
   :header-rows: 1

   * - Compression at -10 dBm (dB)
     - tt
     - ss_cold
     - ff_hot
   * - transistors
     - -0.25
     - -0.31
     - -0.23
   * - model (compression_model_db)
     - -0.51
     - -1.46
     - -0.28
   * - cubic of the transistors' IM3 at 1 MHz spacing
     - -0.17
     - -0.80
     - -0.19

At -10 dBm the model therefore compresses 0.26, 1.15 and 0.05 dB more than
the transistors at tt, ss_cold and ff_hot, so it understates a strong
signal's IF by that much. Its fundamental peaks and turns over at about
-2.4, -6.7 and +0.3 dBm, so the model must not be driven above about
-10 dBm.

4.3 Current loss
----------------

A scratch copy with MP4 at 15 fingers of 4 um in place of 30, which halves
the core current, gave a model IIP3 of +9.9 dBm at ss_cold with the cubic
fitted to compression (model bench, not kept), while its transistors gave
-5.1 dBm at 20 MHz spacing. With the cubic sized by that two-tone, the
model follows the -5.1 dBm and the iip3 row would fail. That copy was not
run again after the change of fit.

4.4 Detector law
----------------

The detector's straight line over 0 to 30 mV peak leaves an rms residual
of 0.93, 2.97 and 0.11 mV at tt, ss_cold and ff_hot. At 20 mV peak, near
the self-test's IF, the model's detector reads 1.35, 4.65 and 0.03 mV
below the transistors', and at no IF it reads 0.80, 2.75 and 0.08 mV
above them.

4.5 Planted fault
-----------------

The fault replica_sized_as_m1 draws MN5, the replica of M1 in bias_gen,
at M1's own size (192 um in 48 fingers) in place of a sixteenth of it.
Each input device then runs at about 0.2 mA at ss_cold and 0.31 mA at tt,
and the gain expands by 1.8 dB from -40 to -10 dBm at tt, so a3 turns
positive. iip3_dbm falls to -8.1 dBm at ss_cold and -4.0 dBm at tt, both
below the -3 dBm limit, with the transistors' IM3 at 20 MHz spacing
carried by the model. These come from the model bench on a patched copy of
the tree at commit 014a760 (signoff sim at ss_cold and tt).
