budget_ac: input network and IF terms of the receive path, LO at rest
* ============================================================================
* budget_ac.sp   node-voltage terms of the gain budget
* ============================================================================
.include benches/budget.spice

* Only labelled nets are probed, so the bench runs on the schematic and on
* the drawn core alike.
.control

* RF at 5.2 GHz: source to pins against half the EMF, pins to gates, and
* the differential impedance at the pins behind the 100 ohm source
ac lin 1 5.2g 5.2g
let pin  = v(rf_p) - v(rf_n)
let gate = v(xa.rf_gp) - v(xa.rf_gn)
let zin  = 100 * pin / (1 - pin)
let source_pin_db = db(pin / 0.5)
let pin_gate_db   = db(gate / pin)
let zin_re_ohm    = real(zin)
let zin_im_ohm    = imag(zin)
print source_pin_db pin_gate_db zin_re_ohm zin_im_ohm

* IF impedance, differential, at 1 kHz and at the 100 MHz IF
alter vrf_p acmag = 0
alter vrf_n acmag = 0
alter iif acmag = 1
ac lin 1 1k 1k
let zif_dc_ohm = mag(v(if_p) - v(if_n))
print zif_dc_ohm
ac lin 1 100meg 100meg
let zif_ohm = mag(v(if_p) - v(if_n))
let zif_pole_db = db(zif_ohm / ac2.zif_dc_ohm)
print zif_ohm zif_pole_db
.endc
.end
