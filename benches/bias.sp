* bias: isagate bias cell alone, start-up, outputs, static current and ok
* ==============================================================================
* bias.sp                            Bias cell start-up, currents and ok
* ==============================================================================

.param tramp = 10u
.param vdip  = 2.0
.param vlow  = 3.0
.param vmid  = 3.5
.param vhigh = 5.5

* Gear integration, because trapezoidal ringing on the floating gate loads
* of ok shows up as microamperes of false supply current.
.options method=gear

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param t_hold  = {tramp + 100u}
.param t_cmp0  = {t_hold + 10u}
.param t_cmp1  = {t_cmp0 + 30u}
.param t_dip0  = {t_cmp1 + 50u}
.param t_dip1  = {t_dip0 + 200u}
.param t_dip2  = {t_dip1 + 20u}
.param t_dip3  = {t_dip2 + 200u}
.param t_low0  = {t_dip3 + 50u}
.param t_low1  = {t_low0 + 20u}
.param t_mid0  = {t_low1 + 40u}
.param t_mid1  = {t_mid0 + 10u}
.param t_high0 = {t_mid1 + 40u}
.param t_high1 = {t_high0 + 20u}
.param t_end0  = {t_high1 + 40u}
.param t_end1  = {t_end0 + 20u}
.param t_stop  = {t_end1 + 100u}

.csparam ramp_end  = {tramp}
.csparam hold_end  = {t_hold}
.csparam cmp_start = {t_cmp0}
.csparam cmp_end   = {t_cmp1}
.csparam dip_start = {t_dip0}
.csparam dip_low   = {t_dip2}
.csparam line_start = {t_low0}
.csparam low_end   = {t_mid0}
.csparam mid_end   = {t_high0}
.csparam high_end  = {t_end0}
.csparam tstop     = {t_stop}
.csparam vin_end   = {vdd}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* VIN ramps up from 0 V and holds, dips slowly below the ok threshold and back,
* then holds at 3.0, 3.5 and 5.5 V for the headroom and line figures.
VIN    vin   0     PWL(0 0 {tramp} {vdd} {t_dip0} {vdd} {t_dip1} {vdip} {t_dip2} {vdip}
+                      {t_dip3} {vdd} {t_low0} {vdd} {t_low1} {vlow} {t_mid0} {vlow}
+                      {t_mid1} {vmid} {t_high0} {vmid} {t_high1} {vhigh} {t_end0} {vhigh}
+                      {t_end1} {vdd})
VDD    vin   vin_dut 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XDUT   vin_dut 0 ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pbias isagate_bias

* ------------------------------------------------------------------------------
* Consumers
* ------------------------------------------------------------------------------
* Diodes of the consumers, with their mirror gates as capacitors
VMEA   ibn_ea  dea  0
XCEA   dea  dea  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CCEA   dea  vin  200f
VMEB   ibn_buf deb  0
XCEB   deb  deb  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CCEB   deb  vin  500f
VMPA   ibp_ea  dpa  0
XCPA   dpa  dpa  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CCPA   dpa  0    200f
VMPB   ibp_buf dpb  0
XCPB   dpb  dpb  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CCPB   dpb  0    200f

* The comparator cuts its bias by opening the path to its diode and pulling
* its input to gnd.
VMC    ibn_cmp dcm  0
XCC    dcd  dcd  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSP   dcm  dis  dcd vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCSN   dcm  en   dcd 0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG    dcm  dis  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CCC    dcd  vin  100f
VDIS   dis_s 0   PULSE(0 {vdd} {t_cmp0} 10n 10n {t_cmp1 - t_cmp0} 1)
RDIS   dis_s dis 10k
EEN    en_s  0   vin dis 1
REN    en_s  en  10k

* ok drives the buffer's inverter and, as 30 fF, its two hold devices
XOKP   okb  ok   vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOKN   okb  ok   0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
COKG   ok   vin  30f

* wire loads
CW1    dcm  0 5f
CW2    ok   0 10f
CW3    okb  0 5f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save vin ok xdut.ns xdut.st xdut.run i(VDD) i(VMEA) i(VMEB) i(VMPA) i(VMPB) i(VMC)
tran 20n $&tstop 0 200n

let i_ea  = -i(VMEA)
let i_buf = -i(VMEB)
let i_cmp = -i(VMC)
let p_ea  = i(VMPA)
let p_buf = i(VMPB)
let ns    = v(xdut.ns)

* final values of the start-up window
let fin0 = hold_end - 10u
meas tran ns_fin    avg ns    from=$&fin0 to=$&hold_end
meas tran i_ea_fin  avg i_ea  from=$&fin0 to=$&hold_end
meas tran i_buf_fin avg i_buf from=$&fin0 to=$&hold_end
meas tran i_cmp_fin avg i_cmp from=$&fin0 to=$&hold_end
meas tran p_ea_fin  avg p_ea  from=$&fin0 to=$&hold_end
meas tran p_buf_fin avg p_buf from=$&fin0 to=$&hold_end

* settling: last sample outside 5% before the end of the window
* A core that never started sits near 0 V at ns and would look settled, so it
* is charged with the whole window instead.
let early    = time lt hold_end
let core_out = early * (abs(ns/ns_fin - 1) gt 0.05)
let any_out  = core_out + (abs(i_ea/i_ea_fin - 1) gt 0.05) + (abs(i_buf/i_buf_fin - 1) gt 0.05)
let any_out  = any_out + (abs(i_cmp/i_cmp_fin - 1) gt 0.05) + (abs(p_ea/p_ea_fin - 1) gt 0.05)
let any_out  = early * ((any_out + (abs(p_buf/p_buf_fin - 1) gt 0.05)) gt 0)
let t_core   = vecmax(core_out * time)
let t_all    = vecmax(any_out * time)
let settle_vin = vecmax(core_out * v(vin))
if ns_fin < 0.02
  echo "bias did not start"
  let t_core = hold_end
  let t_all  = hold_end
end
let settle_us = max(t_core - ramp_end, 0)*1e6
let outputs_settle_us = max(t_all - ramp_end, 0)*1e6
print settle_us outputs_settle_us settle_vin

* ok on the ramp: first sample above half of VIN once VIN exceeds 1 V
let ok_high  = (v(ok) gt 0.5*v(vin)) * (v(vin) gt 1)
let rise_sel = ok_high * early
let t_ok     = vecmin(rise_sel*time + (1 - rise_sel))
if t_ok < 1
  let ok_rise_vin = vecmin(rise_sel*v(vin) + (1 - rise_sel)*100)
  let ok_lead_us  = (t_ok - t_all)*1e6
  print ok_rise_vin ok_lead_us
else
  echo "ok never rose on the ramp"
end

* ok on the dip
let fall_sel = (1 - ok_high) * (time gt dip_start) * (time lt dip_low)
let back_sel = ok_high * (time gt dip_low) * (time lt low_end)
let ok_restarts = 0
if vecmax(fall_sel) > 0
  let ok_fall_vin = vecmax(fall_sel*v(vin))
  print ok_fall_vin
else
  echo "ok did not fall on the dip"
end
if vecmax(back_sel) > 0
  let ok_return_vin = vecmin(back_sel*v(vin) + (1 - back_sel)*100)
  print ok_return_vin
else
  echo "ok did not return after the dip"
end
if vecmax(fall_sel) > 0 & vecmax(back_sel) > 0
  let ok_restarts = 1
end
print ok_restarts

* comparator input pulled to gnd
let cmp0 = cmp_start - 10u
let cmp1 = cmp_start + 5u
let cmp2 = cmp_end + 20u
let cmp3 = cmp_end + 40u
meas tran ns_on     avg ns    from=$&cmp0 to=$&cmp_start
meas tran ns_off    avg ns    from=$&cmp1 to=$&cmp_end
meas tran i_ea_on   avg i_ea  from=$&cmp0 to=$&cmp_start
meas tran i_ea_off  avg i_ea  from=$&cmp1 to=$&cmp_end
meas tran p_ea_on   avg p_ea  from=$&cmp0 to=$&cmp_start
meas tran p_ea_off  avg p_ea  from=$&cmp1 to=$&cmp_end
meas tran i_cmp_on  avg i_cmp from=$&cmp0 to=$&cmp_start
meas tran i_cmp_off avg i_cmp from=$&cmp1 to=$&cmp_end
meas tran i_cmp_bk  avg i_cmp from=$&cmp2 to=$&cmp3
let cmp_win  = (time gt cmp_start) * (time lt cmp3)
let kick_ns  = vecmax(cmp_win * abs(ns/ns_on - 1))
let kick_ea  = vecmax(cmp_win * abs(i_ea/i_ea_on - 1))
let kick_pea = vecmax(cmp_win * abs(p_ea/p_ea_on - 1))
let cmp_kick_pct      = 100*max(max(kick_ns, kick_ea), kick_pea)
let cmp_off_shift_pct = 100*max(max(abs(ns_off/ns_on - 1), abs(i_ea_off/i_ea_on - 1)), abs(p_ea_off/p_ea_on - 1))
let cmp_off_na        = i_cmp_off*1e9
let cmp_back_pct      = 100*abs(i_cmp_bk/i_cmp_on - 1)
print cmp_kick_pct cmp_off_shift_pct cmp_off_na cmp_back_pct

* headroom (3.0 V against 3.5 V) and line (3.0 V against 5.5 V)
let low0  = low_end - 20u
let mid0  = mid_end - 20u
let high0 = high_end - 20u
meas tran i_ea_lo   avg i_ea  from=$&low0  to=$&low_end
meas tran i_ea_mid  avg i_ea  from=$&mid0  to=$&mid_end
meas tran i_ea_hi   avg i_ea  from=$&high0 to=$&high_end
meas tran i_buf_lo  avg i_buf from=$&low0  to=$&low_end
meas tran i_buf_mid avg i_buf from=$&mid0  to=$&mid_end
meas tran i_buf_hi  avg i_buf from=$&high0 to=$&high_end
meas tran i_cmp_lo  avg i_cmp from=$&low0  to=$&low_end
meas tran i_cmp_mid avg i_cmp from=$&mid0  to=$&mid_end
meas tran i_cmp_hi  avg i_cmp from=$&high0 to=$&high_end
meas tran p_ea_lo   avg p_ea  from=$&low0  to=$&low_end
meas tran p_ea_mid  avg p_ea  from=$&mid0  to=$&mid_end
meas tran p_ea_hi   avg p_ea  from=$&high0 to=$&high_end
meas tran p_buf_lo  avg p_buf from=$&low0  to=$&low_end
meas tran p_buf_mid avg p_buf from=$&mid0  to=$&mid_end
meas tran p_buf_hi  avg p_buf from=$&high0 to=$&high_end
let room_n = max(max(abs(i_ea_lo/i_ea_mid - 1), abs(i_buf_lo/i_buf_mid - 1)), abs(i_cmp_lo/i_cmp_mid - 1))
let room_p = max(abs(p_ea_lo/p_ea_mid - 1), abs(p_buf_lo/p_buf_mid - 1))
let line_n = max(max(abs(i_ea_lo/i_ea_hi - 1), abs(i_buf_lo/i_buf_hi - 1)), abs(i_cmp_lo/i_cmp_hi - 1))
let line_p = max(abs(p_ea_lo/p_ea_hi - 1), abs(p_buf_lo/p_buf_hi - 1))
let headroom_pct = 100*max(room_n, room_p)
let line_pct     = 100*max(line_n, line_p)
print headroom_pct line_pct

* outputs, supply current and start-up state at the end, at vdd
let end0 = tstop - 20u
meas tran i_ibn_ea  avg i_ea   from=$&end0 to=$&tstop
meas tran i_ibn_buf avg i_buf  from=$&end0 to=$&tstop
meas tran i_ibn_cmp avg i_cmp  from=$&end0 to=$&tstop
meas tran i_ibp_ea  avg p_ea   from=$&end0 to=$&tstop
meas tran i_ibp_buf avg p_buf  from=$&end0 to=$&tstop
meas tran i_vin     avg i(VDD) from=$&end0 to=$&tstop
meas tran st_end    max v(xdut.st)  from=$&end0 to=$&tstop
meas tran run_end   min v(xdut.run) from=$&end0 to=$&tstop
meas tran ns_end    avg ns     from=$&end0 to=$&tstop

* time with ok high while the bias is away from its final value, over the
* ramp, the hold and the dip (the comparator output is left out, as it is
* switched off on purpose)
let away = (abs(ns/ns_end - 1) gt 0.05) + (abs(i_ea/i_ibn_ea - 1) gt 0.05)
let away = away + (abs(i_buf/i_ibn_buf - 1) gt 0.05) + (abs(p_ea/i_ibp_ea - 1) gt 0.05)
let away = away + (abs(p_buf/i_ibp_buf - 1) gt 0.05)
let watch   = (time lt cmp_start) + (time gt dip_start) * (time lt line_start)
let ok_away = ok_high * watch * (away gt 0)
meas tran ok_away_s integ ok_away from=0 to=$&line_start
let ok_unsettled_us = ok_away_s*1e6

let i_ibn_ea_ua  = i_ibn_ea*1e6
let i_ibn_buf_ua = i_ibn_buf*1e6
let i_ibn_cmp_ua = i_ibn_cmp*1e6
let i_ibp_ea_ua  = i_ibp_ea*1e6
let i_ibp_buf_ua = i_ibp_buf*1e6
let idd_ua       = i_vin*1e6
let startup_gate_mv = 1e3*max(st_end, vin_end - run_end)
print i_ibn_ea_ua i_ibn_buf_ua i_ibn_cmp_ua i_ibp_ea_ua i_ibp_buf_ua idd_ua startup_gate_mv
print ok_unsettled_us
.endc

.end
