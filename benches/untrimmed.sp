* untrimmed: output error of isagate at the reset trim code
* ==============================================================================
* untrimmed.sp                       Output error at code 16, no trim
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

.param iload_dc = 0

VIN    vin  0 {vdd}
ILOAD  vout 0 {iload_dc}
COUT   vout 0 1u

.control
save vout
op
let vout_0mA = v(vout)

alterparam iload_dc = 10m
reset
op
let vout_10mA = v(vout)

alterparam iload_dc = 50m
reset
op
let vout_50mA = v(vout)
let vea_50mA = v(xdut.xreg.xcore.vea)
let gate_50mA = v(xdut.xreg.gate)

let err_0 = abs(vout_0mA/1.8 - 1)*100
let err_10 = abs(vout_10mA/1.8 - 1)*100
let err_50 = abs(vout_50mA/1.8 - 1)*100
let error_pct = max(max(err_0, err_10), err_50)

print vout_0mA vout_10mA vout_50mA vea_50mA gate_50mA
print error_pct
.endc

.end
