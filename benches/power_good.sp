power-good thresholds, delay and soft-start current
* ==============================================================================
* power_good.sp                      Power-good thresholds and delay
* ==============================================================================
* The soft-start block runs with the bias cell and the ladder, and VOUT is a
* source, so the thresholds are read against VOUT itself.

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VIN    vin    0 {vdd}
VSSI   vin    vin_ss 0
VCORE  vcore  0 {vcore}
VREF   vref_s 0 1.2
RREF   vref_s ref 10k
.csparam vcore_c = {vcore}

* VOUT falls slowly to 1.5 V and returns, then drops to 1.0 V in 100 ns
VOUT   outsrc 0 PWL(0 1.8 20u 1.8 220u 1.5 240u 1.5 440u 1.8 460u 1.8 460.1u 1.0 480u 1.0 480.1u 1.8)
RESR   outsrc out 0.1

* ------------------------------------------------------------------------------
* Trim code 16 through the level shifters
* ------------------------------------------------------------------------------
VT4    d4 0 {vcore}
RT4    d4 t4 1k
XLS4   vin vcore 0 t4 s4 s4b isagate_level_shifter
XLS3   vin vcore 0 0  s3 s3b isagate_level_shifter
XLS2   vin vcore 0 0  s2 s2b isagate_level_shifter
XLS1   vin vcore 0 0  s1 s1b isagate_level_shifter
XLS0   vin vcore 0 0  s0 s0b isagate_level_shifter

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBIAS  vin 0 ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pbias isagate_bias
XLAD   out fb sense pg 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_ladder
XSS    vin_ss vcore 0 ok pbias ref fb pg ss ready isagate_softstart

* bias outputs into diodes, as in the bias testbench
XDEA   ibn_ea  ibn_ea  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDEB   ibn_buf ibn_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPA   ibp_ea  ibp_ea  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPB   ibp_buf ibp_buf 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC    ibn_cmp ibn_cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CREADY ready   0 5f

* The operating point starts from the state after a power-up: ok high and ss
* at VIN.
.nodeset v(ok)={vdd} v(ss)={vdd}
.include $ROOT/benches/start_state.sp
XOKSTART xbias.guard xbias.ready isagate_ok_start

.control
optran 1 1 1 0 1u 0
save vin out ready i(VSSI) xss.good
tran 20n 500u

* soft-start current in regulation, ahead of the sweep
meas tran iss avg i(VSSI) from=5u to=20u
let iq_softstart_ua = iss*1e6
print iq_softstart_ua

* thresholds on the slow sweep, read at READY's mid level
let ready_share = v(ready)/$&vcore_c
meas tran ready_start find ready_share at=19u
meas tran good_fall_v find v(out) when ready_share=0.5 fall=1 from=20u to=240u
meas tran good_rise_v find v(out) when ready_share=0.5 rise=1 from=240u to=440u
let good_hysteresis_mv = (good_rise_v - good_fall_v)*1000
let good_fall_pct = good_fall_v/1.8*100
let good_rise_pct = good_rise_v/1.8*100
print ready_start good_fall_pct good_rise_pct good_hysteresis_mv

* delay on a step to 1.0 V
meas tran step_fall when ready_share=0.5 fall=1 from=460u to=480u
let good_delay_us = (step_fall - 460u)*1e6
print good_delay_us
.endc

.end
