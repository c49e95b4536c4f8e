* limit_short: isagate output shorted through 50 mOhm, held, then released
* ==============================================================================
* limit_short.sp                     Short-circuit current and recovery
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.1

* The short is a conductance that steps from zero to 20 S (50 mOhm) in 100 ns,
* holds for 50 us and opens again in 100 ns. Nothing else loads the output.
VIN    vin    0 {vdd}
COUT   vout   vesr {cout}
RESR   vesr   0 {esr}
VSHORT gshort 0 PWL(0 0 10u 0 10.1u 20 60u 20 60.1u 0)
BSHORT vout   0 I = v(vout)*v(gshort)

.control
save vout i(VIN)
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

* waveforms for the datasheet plot
wrdata short.txt v(vout) i(VIN)
.endc

.end
