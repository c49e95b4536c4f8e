* startup: isagate bias and output after a supply ramp from 0 V
* ==============================================================================
* startup.sp                         Power-up from 0 V, bias and output
* ==============================================================================
* The bias current is read as the voltage across the beta multiplier's
* resistor, which is proportional to it.

.include $ROOT/benches/isagate_fixture.sp

.param tramp = 10u
* 0.7 uF, the low end of the range, is the value that the start-up rows at
* 0.7 uF take
.param cout  = 0.7u
.param esr   = 0.05
.csparam ramp_end = {tramp}
.csparam tstop    = {tramp + 300u}

* supply ramp, no load
VIN    vin  0 PWL(0 0 {tramp} {vdd})
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

* While VIN is at 0 V the tester's VTGT leaks into the sense tap through the
* comparator's input junctions, and the operating point leaves the output near
* 0.34 V. The capacitor starts empty instead, as at a real power-up.
.ic v(vout)=0

.control
save vin vout i(VIN) xdut.xreg.xbias.ns xdut.xreg.gate xdut.xreg.ok xdut.xreg.ss
let tail_start = tstop - 20u
tran 20n $&tstop

* bias settling
meas tran bias_final avg v(xdut.xreg.xbias.ns) from=$&tail_start to=$&tstop
let bias_error = abs(v(xdut.xreg.xbias.ns)/bias_final - 1)
meas tran bias_last when bias_error=0.05 cross=last
let settle_us = max(bias_last - ramp_end, 0)*1e6

* output peak and settling
* The settling time is the last entry into 1.8 V +/- 1%. A run that ends
* outside the band has no settling time and prints none.
meas tran vout_peak_v max v(vout)
meas tran vout_final avg v(vout) from=$&tail_start to=$&tstop
let vout_error = abs(v(vout)/1.8 - 1)
let vout_end_error_pct = vout_error[length(vout_error) - 1]*100
print settle_us vout_end_error_pct
if vout_end_error_pct < 1
  meas tran vout_last when vout_error=0.01 cross=last
  let vout_settle_us = max(vout_last - ramp_end, 0)*1e6
  print vout_settle_us
else
  echo VOUT ends outside 1.8 V +/- 1%, no settling time
end

* soft-start ramp, rise time and overshoot
meas tran ok_rise when v(xdut.xreg.ok)=1.5 rise=1
meas tran ss_at_ref when v(xdut.xreg.ss)=1.2 rise=1
let ss_ramp_us = (ss_at_ref - ok_rise)*1e6
let vout_share = v(vout)/vout_final
meas tran vout_t10 when vout_share=0.1 rise=1
meas tran vout_t90 when vout_share=0.9 rise=1
let rise_us = (vout_t90 - vout_t10)*1e6
let overshoot_mv = (vout_peak_v - vout_final)*1e3
print ss_ramp_us rise_us overshoot_mv

* supply current peak
meas tran iin_min min i(VIN)
let iin_peak_ma = -iin_min*1e3
print iin_peak_ma

* waveforms for the datasheet plot
wrdata powerup.txt v(vin) v(vout) v(xdut.xreg.gate) i(VIN)
.endc

.end
