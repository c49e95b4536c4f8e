* iq: quiescent current of isagate at no load, from a transient
* ==============================================================================
* iq.sp                              Quiescent current at no load
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

* The transient starts from the regulated operating point. A ramp from 0 V
* leaves the output above its target after the power-up overshoot, with the
* pass device off, for the milliseconds that the ladder needs to discharge it.
VIN    vin 0 {vdd}
COUT   vout vesr 1u
RESR   vesr 0 0.05

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vin vout i(VIN)
tran 50n 100u
meas tran iq_supply avg i(VIN) from=60u to=100u
let iq_ua = -iq_supply*1e6
meas tran vout_v avg v(vout) from=60u to=100u
print iq_ua
.endc

.end
