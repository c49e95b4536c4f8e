* powerup: isagate output after a 10 us supply ramp, for plotting
* ==============================================================================
* powerup.sp                         Power-up written out for plotting
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param tramp = 10u
.param cout  = 0.7u
.param esr   = 0.05

* supply ramp, no load
VIN    vin  0 PWL(0 0 {tramp} {vdd})
COUT   vout vesr {cout}
RESR   vesr 0 {esr}

.control
save vin vout xdut.xreg.gate
tran 20n 80u
wrdata powerup.txt v(vin) v(vout) v(xdut.xreg.gate)
let points = length(time)
print points
.endc

.end
