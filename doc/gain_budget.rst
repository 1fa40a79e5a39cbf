==============================
coe-downmixer-5g2 gain budget
==============================

1. Conversion gain at typical
=============================

Conversion gain is referred to half the open-circuit voltage of the RF
source (14.1 mV differential at -30 dBm), the same reference as IIP3. The
gain from the RF pins is printed beside it as information. Both totals below
come from the conversion bench at tt (whole macro on transistors, sequencer
idle), on the schematic and on the drawn core. The device figures come from
an operating point of bias_gen, input_network and gilbert_core at tt on the
schematic with the LO at rest, and the terms between them are hand
calculations from those figures.

The operating point gave the following device figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - M1 drain current (LO at rest)
     - 2.35 mA
   * - M1 gm, gds
     - 29.0 mS, 2.36 mS
   * - M1 Cgs (intrinsic)
     - 60 fF
   * - quad device current and gm (LO at rest)
     - 1.18 mA, 11.2 mS
   * - vb_gm, vb_lo
     - 0.562 V, 0.923 V
   * - M1 drain, IF common mode
     - 0.295 V, 0.961 V
   * - RL (from the IF drop and the quad current)
     - 102 ohm

The table below takes the gain term by term.

.. list-table::
   :header-rows: 1

   * - Term
     - dB
     - Basis
   * - source to RF pins
     - +2.66
     - simulated: cg_db minus cg_pin_db, schematic
   * - (2/pi) gm Zif, Zif = RL parallel to half the 1 kohm load
     - +3.87
     - hand: 0.637 x 29.0 mS x 84.5 ohm
   * - degeneration, gm / (1 - w^2 (Cgs+Cp) Ls + jw Ls gm)
     - -0.31
     - hand: w^2 (Cgs+Cp) Ls = 0.13, w Ls gm = 0.57
   * - drain node share, IF pole, commutation and the rest
     - -2.09
     - remainder against the simulated pin gain
   * - RF pins to IF (cg_pin_db)
     - +1.47
     - simulated, schematic
   * - conversion gain (cg_db), schematic
     - +4.13
     - simulated
   * - conversion gain (cg_db), drawn core
     - +3.54
     - simulated on the extracted core, fingers merged as m copies

The source-to-pin term is a gain, not a loss. The coupling capacitor, the
gate capacitance with Cp and the coil form a series network that is near
resonance at 5.2 GHz, so the pin voltage exceeds half the source voltage.
The loads are about 100 ohm because the core current was doubled to
linearize the quad (design notes, section 1.16). That costs about 2.5 dB of
(2/pi) gm Zif against the first sizes. The drawn drain nodes carry more
wiring than was estimated, which costs a further 0.6 dB.
