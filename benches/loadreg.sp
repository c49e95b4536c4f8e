* loadreg: isagate output at 50 mA against no load
* ==============================================================================
* loadreg.sp                         Load regulation, 0 to 50 mA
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
save vin vout xdut.vea xdut.xreg.gate
* From full load down in small steps, as in the untrimmed testbench
dc ILOAD 50m 0 -1m
let vout_0mA     = v(vout)[50]
let vout_50mA    = v(vout)[0]
let vea_0mA      = v(xdut.vea)[50]
let vea_50mA     = v(xdut.vea)[0]
let gate_0mA     = v(xdut.xreg.gate)[50]
let gate_50mA    = v(xdut.xreg.gate)[0]
let headroom_vea = v(vin)[0] - vea_50mA

let error_pct = abs(vout_50mA/vout_0mA - 1)*100
print vout_0mA vout_50mA vea_0mA vea_50mA gate_0mA gate_50mA headroom_vea
print error_pct
.endc

.end
