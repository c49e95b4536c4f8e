* softstart: isagate power-up into 36 Ohm and restart after a brown-out
* ==============================================================================
* softstart.sp                       Power-up into 50 mA, brown-out and READY
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout   = 1.3u
.param esr    = 0.05
.param rload  = 36
.param vstart = 0
.param t_rise = 10u
.param t_down = 1
.param vlow   = 1.0
.csparam vdd_c   = {vdd}
.csparam vcore_c = {vcore}

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------
* As written, VIN ramps from 0 V and the dip lies beyond the run. The brown-out
* run moves the dip in with alterparam and starts at the corner's supply.
VIN    vin  0 PWL(0 {vstart} {t_rise} {vdd} {t_down} {vdd} {t_down + 10u} {vlow}
+                {t_down + 110u} {vlow} {t_down + 120u} {vdd})
RLOAD  vout 0 {rload}
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

* The brown-out run starts with the ramp over and READY high.
.nodeset v(xdut.xreg.ss)={vdd}

.control
save vin vout i(VIN) ready xdut.xreg.ok xdut.xreg.ss

* ------------------------------------------------------------------------------
* Power-up into 36 Ohm
* ------------------------------------------------------------------------------
tran 20n 330u

* The settling time is the last entry into 1.8 V +/- 1%. A run that ends
* outside the band has no settling time and prints none.
let vout_error = abs(v(vout)/1.8 - 1)
let vout_36ohm_end_error_pct = vout_error[length(vout_error) - 1]*100
print vout_36ohm_end_error_pct
if vout_36ohm_end_error_pct < 1
  meas tran vout_36ohm_last when vout_error=0.01 cross=last
  let settle_36ohm_us = max(vout_36ohm_last - 10u, 0)*1e6
  print settle_36ohm_us
else
  echo VOUT ends outside 1.8 V +/- 1% in 36 Ohm, no settling time
end
meas tran iin_36ohm_min min i(VIN)
let iin_peak_36ohm_ma = -iin_36ohm_min*1e3
print iin_peak_36ohm_ma

* READY while VIN ramps and VCORE is already up
meas tran ready_ramp_max_v max v(ready) from=0 to=15u

* ------------------------------------------------------------------------------
* Brown-out at 10 mA
* ------------------------------------------------------------------------------
* VIN falls from 20 us to 30 us, stays at 1.0 V until 130 us and is back at
* its corner value at 140 us.
alterparam rload=180
alterparam vstart=$&vdd_c
alterparam t_rise=1u
alterparam t_down=20u
reset
tran 20n 430u

* READY restarts when it is high before the brown-out, low during it and high
* again at the end, so a READY stuck at either level scores 0.
let ready_share = v(ready)/$&vcore_c
let ready_before = ready_share[0]
meas tran ready_dip max ready_share from=40u to=130u
let ready_after = ready_share[length(ready_share) - 1]
let ready_restarts = (ready_before gt 0.9)*(ready_dip lt 0.1)*(ready_after gt 0.9)
print ready_before ready_dip ready_after ready_restarts

* restart inrush, from VIN's return to the end
meas tran iin_restart_min min i(VIN) from=130u to=430u
let iin_restart_ma = -iin_restart_min*1e3
meas tran vout_dip_v min v(vout)
print iin_restart_ma vout_dip_v
meas tran ready_rise when ready_share=0.5 rise=1 from=140u
let ready_restart_us = (ready_rise - 140u)*1e6
print ready_restart_us
.endc

.end
