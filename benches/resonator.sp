* Resonator f0 and native Q at mid codes

.include ../cells/bias.spice
.include ../cells/resonator.spice
.include ../cells/dac.spice
.include ../cells/comparator.spice
.include loaded_resonator.spice

* The loaded resonator sits at FTRIM = 32 and QTRIM = 0, so Q is the native one.

.control
save v(BP) v(BN)
ac lin 12001 5meg 20meg
let response = v(BP) - v(BN)
let slope = deriv(abs(response))
let dphase = deriv(cph(response))
meas ac fpeak when slope=0 fall=1
meas ac dphase_peak find dphase at=fpeak
let f0_mhz = fpeak / 1e6
let q = -0.5 * fpeak * dphase_peak
print f0_mhz q
.endc
