==============================
coe-downmixer-5g2 gain budget
==============================

1. Conversion gain at typical
=============================

Conversion gain is referred to half the open-circuit voltage of the RF
source (14.1 mV differential at -30 dBm), the same reference as IIP3. The
gain from the RF pins is printed beside it. Both totals come from the
conversion bench at tt (whole macro on transistors, sequencer idle), run
once on the schematic and once on the drawn core, where gilbert_core and
input_network are simulated from their extraction. The device figures come
from the budget_op bench, an operating point of the analog part at tt on
the schematic with the LO at rest. The budget_ac bench gives the input
network and IF terms in the same state, on the schematic and on the drawn
core. budget_op reads device parameters by instance name, which the
extraction renumbers, and was not run on the drawn core. The terms
between these runs are hand calculations from their figures. All five runs
are kept in the record of make budget, at commit 9957386.

The budget_op run on the schematic at tt gave the following device figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - M1 drain current (LO at rest)
     - 1.97 mA
   * - M1 gm, gmb, gds
     - 25.7 mS, 3.08 mS, 2.03 mS
   * - M1 Cgs (intrinsic), Cgs overlap, Cgd overlap
     - 56.5 fF, 83.5 fF, 81.1 fF
   * - Cp, CIF
     - 151.6 fF, 1.35 pF
   * - quad device current and gm (LO at rest)
     - 0.987 mA, 9.97 mS
   * - vb_gm, vb_lo
     - 0.546 V, 0.923 V
   * - M1 drain, IF common mode
     - 0.311 V, 0.973 V
   * - RL (from the IF drop and the quad current)
     - 114.9 ohm

The table below takes the gain term by term at tt. Terms are rounded to
0.01 dB, and a column can differ from its total by 0.01 dB.

.. list-table::
   :header-rows: 1

   * - Term
     - Schematic (dB)
     - Drawn core (dB)
     - Basis
   * - source to RF pins
     - +2.67
     - +2.12
     - conversion runs: cg_db minus cg_pin_db
   * - RF pins to gates
     - -0.82
     - -0.97
     - budget_ac runs: pin_gate_db
   * - (2/pi) gm Zif, Zif = RL parallel to half the 1 kohm load
     - +3.69
     - +3.69
     - hand: 0.637 x 25.7 mS x 93.4 ohm, from the schematic's operating
       point for both
   * - degeneration, (1 - jwC Zs gmb/gm) / (1 + Zs (gm + gmb + jwC))
     - -0.21
     - -0.21
     - hand: 1.022 / 1.047 in magnitude, C = Cgs + Cgs overlap + Cp =
       291.6 fF, Zs = 1.96 + j19.6 ohm (600 pH at a Q of 10)
   * - IF pole at 100 MHz
     - -0.21
     - -0.21
     - budget_ac runs: zif_pole_db
   * - drain node share, commutation and the rest
     - -0.81
     - -1.37
     - remainder against the simulated pin gain
   * - RF pins to IF (cg_pin_db)
     - +1.65
     - +0.93
     - conversion runs
   * - conversion gain (cg_db)
     - +4.32
     - +3.05
     - conversion runs

The source-to-pin term is a gain, not a loss. The RF port presents
66.8 - j132.0 ohm differential (budget_ac on the schematic), mostly
reactance and larger than the 100 ohm source, so the pins carry more than
half the EMF. The budget_ac runs read this term 0.20 and 0.21 dB higher
than the conversion runs (+2.87 dB on the schematic, +2.33 dB on the drawn
core). They hold the LO at rest, where M1 carries 1.97 mA against 2.22 mA
in the conversion run on the schematic (im1_ma). The table takes the value
of the conversion runs.

The hand terms use the operating point with the LO at rest. With the LO
running, the swing on the quad gates raises the mean drain voltage of M1
above its 0.311 V at rest, and the gds of 2.03 mS turns that into the
higher current. Its gm is then higher than in the table. The degeneration
term leaves out the capacitance from the source node to ground (the 25 fF
wire estimate and the source junction of M1). The AC run of budget_op
gives -0.25 dB for the same ratio, and the 25 fF alone brings the hand
term to -0.24 dB. The remainder holds the part of the M1 current lost to
the capacitance of the drain node, commutation by a sine LO instead of a
square wave, and the output conductance of the quad across the IF, which
at rest brings the IF impedance at 1 kHz to 168.7 ohm against 186.8 ohm
for 2 RL parallel to 1 kohm (budget_ac, both cores). The higher gm counts
the other way.

The drawn core gives 1.27 dB less than the schematic. The extraction of
the two drawn cells adds wiring capacitance that their schematics do not
hold. Each RF pin gets about 31 fF and each gate about 82 fF (17 fF in the
input network, 65 fF in the core). That lowers the RF port to 48.9 - j111.1 ohm
(budget_ac on the drawn core), which costs 0.55 dB from source to pins and
0.15 dB from pins to gates. Each IF node gets about 61 fF, which is small
against CIF and moves the IF pole by less than 0.01 dB. The other 0.56 dB
lies in the transconductor and its drain nodes, which budget_op can't read
on the extraction. Each drain node carries about 80 fF of wiring, 32 fF of
it to the source of its own input device.

The loads are 115 ohm because the core current, doubled to linearize the
quad (design notes, section 1.16), was later lowered by about 15 % for
power, and the loads grew to keep RL times the current (design notes,
section 1.29).
