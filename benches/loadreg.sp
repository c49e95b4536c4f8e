* loadreg: isagate output at 50 mA against no load
* ==============================================================================
* loadreg.sp                         Load regulation, 0 to 50 mA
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
let vea_0mA = v(xdut.xreg.xcore.vea)
let gate_0mA = v(xdut.xreg.gate)

alterparam iload_dc = 50m
reset
op
let vout_50mA = v(vout)
let vea_50mA = v(xdut.xreg.xcore.vea)
let gate_50mA = v(xdut.xreg.gate)
let headroom_vea = v(vin) - vea_50mA

let error_pct = abs(vout_50mA/vout_0mA - 1)*100
print vout_0mA vout_50mA vea_0mA vea_50mA gate_0mA gate_50mA headroom_vea
print error_pct
.endc

.end
