* softstart: isagate power-up into 36 Ohm, then a brown-out at 10 mA
* ==============================================================================
* softstart.sp                       Power-up into 50 mA, brown-out and READY
* ==============================================================================
* One run from 0 V. The brown-out starts from the powered-up state, because an
* operating point solved with ss and ok at VIN fell back to a transient at
* ss_cold with the regulator off.

.include $ROOT/benches/isagate_fixture.sp

.param cout   = 1.3u
.param esr    = 0.05
.param vlow   = 1.0
.csparam vcore_c = {vcore}

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------
* VIN ramps up in 10 us and falls to 1.0 V from 350 to 360 us, stays there for
* 100 us and is back at the corner's supply at 470 us. The load is a
* conductance, 36 Ohm until 330 us and 180 Ohm (10 mA at 1.8 V) after.
VIN    vin    0 PWL(0 0 10u {vdd} 350u {vdd} 360u {vlow} 460u {vlow} 470u {vdd})
VGLOAD gload  0 PWL(0 {1/36} 330u {1/36} 331u {1/180})
BLOAD  vout   0 I = v(vout)*v(gload)
COUT   vout   vesr {cout}
RESR   vesr   0 {esr}

.control
save vin vout i(VIN) ready xdut.xreg.ok xdut.xreg.ss
tran 20n 880u

* ------------------------------------------------------------------------------
* Power-up into 36 Ohm
* ------------------------------------------------------------------------------
* The settling time is the last entry into 1.8 V +/- 1% before the load
* changes. A run that is outside the band there has no settling time.
let vout_error = abs(v(vout)/1.8 - 1)
meas tran vout_36ohm_end find v(vout) at=329u
let vout_36ohm_end_error_pct = abs(vout_36ohm_end/1.8 - 1)*100
print vout_36ohm_end_error_pct
if vout_36ohm_end_error_pct < 1
  meas tran vout_36ohm_last when vout_error=0.01 cross=last from=0 to=329u
  let settle_36ohm_us = max(vout_36ohm_last - 10u, 0)*1e6
  print settle_36ohm_us
else
  echo VOUT is outside 1.8 V +/- 1% in 36 Ohm at 329 us, no settling time
end
meas tran iin_36ohm_min min i(VIN) from=0 to=330u
let iin_peak_36ohm_ma = -iin_36ohm_min*1e3
print iin_peak_36ohm_ma

* READY while VIN ramps and VCORE is already up
meas tran ready_ramp_max_v max v(ready) from=0 to=15u

* ------------------------------------------------------------------------------
* Brown-out at 10 mA
* ------------------------------------------------------------------------------
* READY restarts when it is high before the brown-out, low during it and high
* again at the end, so a READY stuck at either level scores 0.
let ready_share = v(ready)/$&vcore_c
meas tran ready_before find ready_share at=349u
meas tran ready_dip max ready_share from=380u to=460u
let ready_after = ready_share[length(ready_share) - 1]
let ready_restarts = (ready_before gt 0.9)*(ready_dip lt 0.1)*(ready_after gt 0.9)
print ready_before ready_dip ready_after ready_restarts

* restart inrush, from VIN's return to the end
meas tran iin_restart_min min i(VIN) from=460u to=880u
let iin_restart_ma = -iin_restart_min*1e3
meas tran vout_dip_v min v(vout) from=350u to=880u
print iin_restart_ma vout_dip_v
meas tran ready_rise when ready_share=0.5 rise=1 td=470u
let ready_restart_us = (ready_rise - 470u)*1e6
print ready_restart_us

* waveforms for the datasheet plot
wrdata softstart.txt v(vin) v(vout) i(VIN) v(ready)
.endc

.end
