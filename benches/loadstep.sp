* loadstep: isagate undershoot on 1 to 50 mA and 0 to 50 mA load steps
* ==============================================================================
* loadstep.sp                        Load steps to 50 mA, 1 us edges
* ==============================================================================
* Each step starts from an operating point solved at its light load, which is
* the state that the regulator idles in. VOUT must hold still before the step,
* or the undershoot would rest on a transient that had not settled.

.include $ROOT/benches/isagate_fixture.sp

.param cout  = 1u
.param esr   = 0.05
.param light = 1m
.param start = 200u
.csparam vcore_c = {vcore}

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

VIN    vin  0 {vdd}
* The load is released to nothing after the step, where only the output
* discharge brings VOUT back.
ILOAD  vout 0 PWL(0 {light} {start} {light} {start + 1u} 50m {start + 60u} 50m {start + 61u} 0)
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout ready

* ------------------------------------------------------------------------------
* Step from 1 mA
* ------------------------------------------------------------------------------
* The long step size bound lets the solver cross the idle 200 us quickly. The
* edges are breakpoints and the truncation error sets the step through them.
tran 10n 420u 0 200n
meas tran vout_idle_max max v(vout) from=0 to=199.9u
meas tran vout_idle_min min v(vout) from=0 to=199.9u
meas tran vout_before find v(vout) at=199.9u
meas tran vout_low min v(vout) from=200u to=260u
meas tran vout_after find v(vout) at=259.9u
meas tran vout_high max v(vout) from=260u to=420u
let drift_mv = (vout_idle_max - vout_idle_min)*1000
let undershoot_mv = (vout_before - vout_low)*1000
let overshoot_mv = (vout_high - vout_after)*1000
print drift_mv undershoot_mv overshoot_mv

* READY is a power-good and must hold through the step and the release
meas tran ready_low min v(ready) from=0 to=420u
let ready_step_share = ready_low/vcore_c
print ready_step_share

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

* ------------------------------------------------------------------------------
* Step from no load
* ------------------------------------------------------------------------------
alterparam light = 0
alterparam start = 20u
reset
tran 10n 60u 0 200n
meas tran noload_idle_max max v(vout) from=0 to=19.9u
meas tran noload_idle_min min v(vout) from=0 to=19.9u
meas tran noload_before find v(vout) at=19.9u
meas tran noload_low min v(vout) from=20u to=60u
let drift_noload_mv = (noload_idle_max - noload_idle_min)*1000
let undershoot_noload_mv = (noload_before - noload_low)*1000
print drift_noload_mv undershoot_noload_mv
meas tran ready_low_noload min v(ready) from=0 to=60u
let ready_noload_share = ready_low_noload/vcore_c
print ready_noload_share
.endc

.end
