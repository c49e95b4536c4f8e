* loadstep: isagate undershoot on a 1 to 50 mA load step
* ==============================================================================
* loadstep.sp                        Load step 1 to 50 mA, 1 us edges
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.05

VIN    vin  0 {vdd}
ILOAD  vout 0 PWL(0 1m 20u 1m 21u 50m 80u 50m 81u 1m)
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

.control
save vout xdut.xreg.gate
tran 10n 140u
meas tran vout_before find v(vout) at=19.9u
meas tran vout_low min v(vout) from=20u to=80u
meas tran vout_after find v(vout) at=79.9u
meas tran vout_high max v(vout) from=80u to=140u
let undershoot_mv = (vout_before - vout_low)*1000
let overshoot_mv = (vout_high - vout_after)*1000
print undershoot_mv overshoot_mv
.endc

.end
