* iq: quiescent current of isagate at no load, from a transient
* ==============================================================================
* iq.sp                              Quiescent current at no load
* ==============================================================================

.include $ROOT/benches/isagate_fixture.sp

* supply ramp, no load
VIN    vin 0 PWL(0 0 10u {vdd})
COUT   vout vesr 1u
RESR   vesr 0 0.05

.control
save vin vout i(VIN)
tran 50n 400u
meas tran iq_supply avg i(VIN) from=360u to=400u
let iq_ua = -iq_supply*1e6
meas tran vout_v avg v(vout) from=360u to=400u
print iq_ua
.endc

.end
