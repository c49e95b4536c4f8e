* limit_short: isagate output shorted through 50 mOhm, held, then released
* ==============================================================================
* limit_short.sp                     Short-circuit current and recovery
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.1
.csparam vcore_c = {vcore}

* The short is a conductance that steps from zero to 20 S (50 mOhm) in 100 ns,
* holds for 50 us and opens again in 100 ns. Nothing else loads the output.
VIN    vin    0 {vdd}
COUT   vout   vesr {cout}
RESR   vesr   0 {esr}
VSHORT gshort 0 PWL(0 0 10u 0 10.1u 20 60u 20 60.1u 0)
BSHORT vout   0 I = v(vout)*v(gshort)

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout i(VIN) ready
tran 50n 260u
let ivin = -i(VIN)

* short-circuit current
meas tran held avg ivin from=50u to=60u
meas tran peak max ivin from=10u to=60u
let held_ma = held*1000
let peak_ma = peak*1000
let settled = 1.1*held
meas tran peak_end when ivin=settled fall=last from=10u to=60u
let peak_us = (peak_end - 10u)*1e6
print peak_ma peak_us
print held_ma

* recovery after the short opens
meas tran vout_peak_v max v(vout) from=60u to=260u
let vout_error = abs(v(vout)/1.8 - 1)
let end_error_pct = vout_error[length(vout_error) - 1]*100
print vout_peak_v end_error_pct
if end_error_pct < 1
  meas tran settle_end when vout_error=0.01 cross=last from=60u to=260u
  let settle_us = (settle_end - 60u)*1e6
  print settle_us
else
  echo VOUT ends outside 1.8 V +/- 1% after the short opens
end

* READY drops with the short and returns after it, so a READY stuck at
* either level scores 0
let ready_share = v(ready)/$&vcore_c
meas tran ready_before find ready_share at=9.9u
meas tran ready_during max ready_share from=20u to=60u
let ready_after = ready_share[length(ready_share) - 1]
let ready_drops = (ready_before gt 0.9)*(ready_during lt 0.1)*(ready_after gt 0.9)
print ready_before ready_during ready_after ready_drops
let ready_fall = 60u
meas tran ready_fall when ready_share=0.5 fall=1 from=10u to=60u
let ready_fall_us = (ready_fall - 10u)*1e6
print ready_fall_us

* waveforms for the datasheet plot
wrdata short.txt v(vout) i(VIN)
.endc

.end
