* psrr: isagate supply rejection at 50 mA
* ==============================================================================
* psrr.sp                            Supply rejection at 50 mA
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u

VIN    vin  0 DC {vdd} AC 1
ILOAD  vout 0 50m
COUT   vout vesr {cout}
RESR   vesr 0 0.05

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout vin xdut.xreg.gate
ac dec 20 100 100Meg
let rejection = -db(v(vout)/v(vin))
let gate_tracking = mag(v(xdut.xreg.gate)/v(vin))
meas ac psrr_db find rejection at=10k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1Meg
meas ac gate_tracking_10k find gate_tracking at=10k

* rejection for the datasheet plot
wrdata psrr.txt rejection
.endc

.end
