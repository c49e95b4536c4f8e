* untrimmed: output error of isagate at the reset trim code
* ==============================================================================
* untrimmed.sp                       Output error at code 16, no trim
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp
.include $ROOT/benches/sweep_hold.sp

VIN    vin  0 {vdd}
ILOAD  vout 0 0
COUT   vout 0 1u

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout xdut.vea xdut.xreg.gate
* From full load down, since a mismatch sample at ss_cold found no operating
* point at no load from the nodesets
dc ILOAD 50m 0 -1m
let vout_0mA  = v(vout)[50]
let vout_10mA = v(vout)[40]
let vout_50mA = v(vout)[0]
let vea_50mA  = v(xdut.vea)[0]
let gate_50mA = v(xdut.xreg.gate)[0]
let error_pct = vecmax(abs(v(vout)/1.8 - 1))*100

print vout_0mA vout_10mA vout_50mA vea_50mA gate_50mA
print error_pct
.endc

.end
