* limit_knee: isagate output current at which VOUT is 10% low
* ==============================================================================
* limit_knee.sp                      Current limit knee, slow load sweep
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp
.include $ROOT/benches/sweep_hold.sp

* The load is a conductance swept as a voltage, 1 S a volt, so that the sweep
* can run past the limit down to a near short without driving VOUT below ground.
VIN    vin   0 {vdd}
VGLOAD gload 0 0
BLOAD  vout  0 I = v(vout)*v(gload)
COUT   vout  0 1u

* solver start past the ok delay node's gmin trap
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout gload xdut.vea xdut.xreg.gate

* from a near short down to no load
dc VGLOAD 0.5 0 -0.5m
let iload = v(vout)*v(gload)
meas dc g_knee when v(vout)=1.62 cross=last
meas dc vout_0ma find v(vout) at=0
meas dc vea_knee find xdut.vea at=g_knee
meas dc gate_knee find xdut.xreg.gate at=g_knee
meas dc i_2ohm find iload at=0.5
let knee_ma = 1.62*g_knee*1000
let i_2ohm_ma = i_2ohm*1000
print vout_0ma vea_knee gate_knee i_2ohm_ma
print knee_ma

* load line for the datasheet plot
wrdata knee.txt v(vout) iload
.endc

.end
