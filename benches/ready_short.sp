* ready_short: isagate power-up into a shorted output, READY must stay low
* ==============================================================================
* ready_short.sp                     Power-up into a 50 mOhm short
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param cout = 1u
.param esr  = 0.05
.csparam vcore_c = {vcore}

* VIN ramps up in 10 us with VOUT shorted through 50 mOhm from the start. The
* run lasts well past the end of the slowest soft-start ramp (ss_cold, about
* 310 us), so READY would rise here if it followed the ramp alone.
VIN    vin    0 PWL(0 0 10u {vdd})
COUT   vout   vesr {cout}
RESR   vesr   0 {esr}
RSHORT vout   0 0.05

.ic v(vout)=0

.control
save vin vout ready xdut.xreg.xss.done
tran 50n 450u

* READY over the whole run, as a share of VCORE
let ready_share = v(ready)/$&vcore_c
meas tran ready_short_max max ready_share
print ready_short_max

* The ramp must have ended by the end of the run, or the check proves nothing.
let done_end = v(xdut.xreg.xss.done)[length(v(xdut.xreg.xss.done)) - 1]
let vin_end = v(vin)[length(v(vin)) - 1]
let ramp_done = done_end gt 0.5*vin_end
print ramp_done
.endc

.end
