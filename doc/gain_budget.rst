==============================
coe-downmixer-5g2 gain budget
==============================

1. Conversion gain at typical
=============================

Conversion gain is referred to half the open-circuit voltage of the RF
source (14.1 mV differential at -30 dBm), the same reference as IIP3. The
gain from the RF pins is printed beside it as information. Both totals below
come from the conversion bench at tt on the schematic (whole macro on
transistors, sequencer idle). The device figures come from an operating
point of bias_gen, input_network and gilbert_core at tt with the LO at rest,
and the terms between them are hand calculations from those figures.

The operating point gave the following device figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - M1 drain current (LO at rest)
     - 1.20 mA
   * - M1 gm
     - 18.0 mS
   * - M1 gds
     - 1.40 mS
   * - M1 Cgs (intrinsic)
     - 46 fF
   * - quad device gm (LO at rest)
     - 7.1 mS
   * - vb_gm, vb_lo
     - 0.506 V, 0.923 V
   * - M1 drain, IF common mode
     - 0.347 V, 0.906 V

The table below takes the gain term by term.

.. list-table::
   :header-rows: 1

   * - Term
     - dB
     - Basis
   * - source to RF pins
     - +2.64
     - simulated: cg_db minus cg_pin_db
   * - (2/pi) gm Zif, Zif = RL parallel to half the 1 kohm load
     - +5.6
     - hand: 0.637 x 18.0 mS x 167 ohm
   * - degeneration, gm / (1 - w^2 (Cgs+Cp) Ls + jw (Cgs+Cp) R + gm Zs)
     - +0.24
     - hand: w^2 (Cgs+Cp) Ls = 0.13, w Ls gm = 0.35
   * - drain node share Kd (M1 gds and the drain capacitance against the
       quad sources)
     - -1.1
     - hand: 14 mS against 1.4 mS and 110 fF
   * - IF pole (1.66 pF per side against 167 ohm, 574 MHz)
     - -0.13
     - hand
   * - commutation and the rest
     - -0.8
     - remainder against the simulated pin gain
   * - RF pins to IF (cg_pin_db)
     - +3.77
     - simulated
   * - conversion gain (cg_db)
     - +6.41
     - simulated

The source-to-pin term is a gain, not a loss. The coupling capacitor, the
gate capacitance with Cp and the coil form a series network that is near
resonance at 5.2 GHz, so the pin voltage exceeds half the source voltage.
The coil's series resistance enters the degeneration term and costs little
at a Q of 10.
