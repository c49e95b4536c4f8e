* loadstep: isagate undershoot on a 1 to 50 mA load step
* ==============================================================================
* loadstep.sp                        Load step 1 to 50 mA, 1 us edges
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.05

VIN    vin  0 {vdd}
* The step comes late, so that the output has settled at 1 mA. The load is
* then released to nothing, where only the output discharge brings VOUT back.
ILOAD  vout 0 PWL(0 1m 200u 1m 201u 50m 260u 50m 261u 0)
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

.control
save vout xdut.xreg.gate
tran 10n 420u
meas tran vout_settling find v(vout) at=150u
meas tran vout_before find v(vout) at=199.9u
meas tran vout_low min v(vout) from=200u to=260u
meas tran vout_after find v(vout) at=259.9u
meas tran vout_high max v(vout) from=260u to=420u
let undershoot_mv = (vout_before - vout_low)*1000
let overshoot_mv = (vout_high - vout_after)*1000
let settle_drift_mv = (vout_settling - vout_before)*1000
print undershoot_mv overshoot_mv settle_drift_mv

* step response for the datasheet plot
wrdata loadstep.txt v(vout)

* recovery from the release, as the last entry into 1.8 V +/- 1%
let vout_error = abs(v(vout)/1.8 - 1)
let release_end_error_pct = vout_error[length(vout_error) - 1]*100
meas tran release_peak_error max vout_error from=261u to=420u
print release_end_error_pct
if release_end_error_pct < 1
  let release_recovery_us = 0
  if release_peak_error > 0.01
    meas tran release_last when vout_error=0.01 cross=last
    let release_recovery_us = max(release_last - 261u, 0)*1e6
  end
  print release_recovery_us
else
  echo VOUT ends outside 1.8 V +/- 1% after the release
end
.endc

.end
