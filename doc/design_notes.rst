===============================
coe-downmixer-5g2 design notes
===============================

1. Failures met in design
=========================

Each note gives a failure met while the macro was designed, its cause and
the fix. The run named in each note is the one that showed it.

1.1 Transconductor off at the operating point
---------------------------------------------

d_cosim holds every digital output at 0 until the first time step, so a
sequencer that drives gm_en directly gives gm_en = 0 at the operating point
and the receive benches start with the core off. The sequencer stores the
inverse (gm_off), its co-simulation top exports gm_off, and a kit inverter
(sg13g2_inv_2) on vddd makes gm_en. gm_en is then high from t = 0.

1.2 Icarus co-simulation used up by an operating point
------------------------------------------------------

A scratch deck of the sequencer behind its kit buffers ran ``op`` before
``tran``. The operating point started the Icarus simulation, ngspice then
printed "This VVP simulation has already run and can not be reused", and in
the transient the co-simulator had no ports (input and output counts 4/0),
so no output ever moved. Every deck that holds the sequencer runs ``tran``
alone, which computes its own operating point.

1.3 Enable timing read from the larger gate
-------------------------------------------

The first cut of the enable measurement took the larger of the two
transconductor gate voltages. On the rising edge of gm_en the larger gate
is the faster one, so the slower gate was never judged. The test with one
gate twice as slow as the other showed it (30 ns read against 60 ns
expected). Each gate is now timed on its own and the slower one sets the
figure, in both orders.

1.4 Cp below its planned ratio
------------------------------

The plan sizes Cp toward w^2 (Cgs + Cp) Ls of 0.4 to 0.6. With M1 at
192 um, Cgs near 47 fF plus 83 fF of overlap, and Cp at 0.15 pF, the
product is near 0.18 at 5.2 GHz, a hand estimate. A larger Cp lowers
gm_eff and the voltage that the source leaves at the pins, which costs
conversion gain. Cp has not been swept yet. It stays at 0.15 pF in this
first cut, and the IIP3 rows stand open until the model exists.
