* loadstep: isagate undershoot on a 1 to 50 mA load step
* ==============================================================================
* loadstep.sp                        Load step 1 to 50 mA, 1 us edges
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.05

VIN    vin  0 {vdd}
* The step comes late, so that the output has settled at 1 mA even where the
* operating point was only reached through ngspice's transient fallback.
ILOAD  vout 0 PWL(0 1m 200u 1m 201u 50m 260u 50m 261u 1m)
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

.control
save vout xdut.xreg.gate
tran 10n 320u
meas tran vout_settling find v(vout) at=150u
meas tran vout_before find v(vout) at=199.9u
meas tran vout_low min v(vout) from=200u to=260u
meas tran vout_after find v(vout) at=259.9u
meas tran vout_high max v(vout) from=260u to=320u
let undershoot_mv = (vout_before - vout_low)*1000
let overshoot_mv = (vout_high - vout_after)*1000
let settle_drift_mv = (vout_settling - vout_before)*1000
print undershoot_mv overshoot_mv settle_drift_mv
.endc

.end
