trim comparator decisions, timing, offset, kickback and current
* ==============================================================================
* comparator.sp                      Trim comparator testbench
* ==============================================================================

.param vcm  = 1.2
.param iref = 1u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvin   vin   0 {vdd}
vvcore vcore 0 {vcore}

* The comparator's own supply currents
vidd   vin   vin_cmp   0
vicore vcore vcore_cmp 0

* ------------------------------------------------------------------------------
* Clock and enable through level shifters
* ------------------------------------------------------------------------------
* Rising clock edges fall at 0.5 us plus whole microseconds. The enable is
* dropped at 60.55 us and raised again at 66.55 us, just after an edge.
vclk   clk_drive 0 pulse(0 {vcore} 0.5u 1n 1n 499n 1u)
rclk   clk_drive clk_core 1k
xlsclk vin vcore 0 clk_core clk clkb isagate_level_shifter

ven    en_drive 0 pwl(0 {vcore} 60.55u {vcore} 60.551u 0 66.55u 0 66.551u {vcore})
ren    en_drive en_core 1k
xlsen  vin vcore 0 en_core en enb isagate_level_shifter

cwclk  clk  0 10f
cwclkb clkb 0 10f
cwen   en   0 10f
cwenb  enb  0 10f

* ------------------------------------------------------------------------------
* Bias sink
* ------------------------------------------------------------------------------
iref   vin    nref {iref}
xmref  nref   nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xmsink ib     nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
cwib   ib     0 5f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The difference inp - inm steps every 5 us, 50 ns after a clock edge, through
* +50, -0.5, +0.5, -50, +0.5, -0.5, +50, -2.4, +2.4, -50, +2.4, -2.4 mV, so
* every small step follows a large or small one of the other sign. It is
* +0.5 mV while disabled, -2 mV from 69.55 us, and ramps from 72.55 us to
* +2 mV at 112.55 us for the offset.
vdiff  diff 0 pwl(
+ 0       50m     5.55u   50m     5.56u   -0.5m   10.55u  -0.5m
+ 10.56u  0.5m    15.55u  0.5m    15.56u  -50m    20.55u  -50m
+ 20.56u  0.5m    25.55u  0.5m    25.56u  -0.5m   30.55u  -0.5m
+ 30.56u  50m     35.55u  50m     35.56u  -2.4m   40.55u  -2.4m
+ 40.56u  2.4m    45.55u  2.4m    45.56u  -50m    50.55u  -50m
+ 50.56u  2.4m    55.55u  2.4m    55.56u  -2.4m   60.55u  -2.4m
+ 60.56u  0.5m    69.55u  0.5m    69.56u  -2m     72.55u  -2m
+ 112.55u 2m)

* Sense tap of the ladder and tester target, about the common mode
bsrcp  srcp 0 v = {vcm} + 0.5*v(diff)
bsrcm  srcm 0 v = {vcm} - 0.5*v(diff)
rtap   srcp inp 80k
rtgt   srcm inm 10k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   vin_cmp vcore_cmp 0 inp inm clk clkb en enb ib out isagate_comparator

* A logic input of the trim search
cout   out 0 5f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save out inp inm srcp srcm diff clk_core vcore vin i(vidd) i(vicore)
tran 1n 113u 0 10n

let vc    = v(vcore)[0]
let high  = 0.9 * vc
let mid   = 0.5 * vc
let low   = 0.1 * vc
let kick  = abs(v(inp) - v(srcp))
let kick_diff = abs(v(inp) - v(inm) - v(srcp) + v(srcm))
let vd    = v(inp) - v(inm)

* Expected decision of each 5 us segment, and which ones are small
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0
compose small    values 0 1 1 0 1 1 0 1 1 0 1 1

* Decisions and hold, from the third edge of each segment on
let decision_errors = 0
let hold_errors     = 0
let kickback_uv      = 0
let kickback_peak_uv = 0
let kickback_end_uv  = 0
let kickback_diff_uv = 0
let k = 0
while k < 12
  let j = 3
  while j <= 5
    let t_edge  = 0.5e-6 + (5 * k + j) * 1e-6
    let t_valid = t_edge + 200e-9
    let t_end   = t_edge + 990e-9
    meas tran out_min min v(out) from=$&t_valid to=$&t_end
    meas tran out_max max v(out) from=$&t_valid to=$&t_end
    meas tran out_valid find v(out) at=$&t_valid
    if expected[k] > 0
      if out_valid < high
        let decision_errors = decision_errors + 1
      end
      if out_min < high
        let hold_errors = hold_errors + 1
      end
    else
      if out_valid > low
        let decision_errors = decision_errors + 1
      end
      if out_max > low
        let hold_errors = hold_errors + 1
      end
    end

    * kickback at the small inputs, settled and clear of the next step
    if (small[k] > 0) & (j < 5)
      let t_after = t_edge + 20e-9
      meas tran kick_edge max kick from=$&t_edge to=$&t_after
      meas tran kick_peak max kick from=$&t_edge to=$&t_end
      meas tran kick_end find kick at=$&t_end
      meas tran kick_diff_edge max kick_diff from=$&t_edge to=$&t_after
      let kickback_uv      = max(kickback_uv, kick_edge * 1e6)
      let kickback_peak_uv = max(kickback_peak_uv, kick_peak * 1e6)
      let kickback_end_uv  = max(kickback_end_uv, kick_end * 1e6)
      let kickback_diff_uv = max(kickback_diff_uv, kick_diff_edge * 1e6)
    end
    let j = j + 1
  end
  let k = k + 1
end

* Resolve time, at every edge where out changes
let resolve_ns = 0
let flips = 0
let n = 1
while n < 61
  let t_edge   = 0.5e-6 + n * 1e-6
  let t_before = t_edge - 5e-9
  let t_end    = t_edge + 990e-9
  meas tran out_before find v(out) at=$&t_before
  meas tran out_after find v(out) at=$&t_end
  if abs(out_after - out_before) > 0.5 * vc
    let flips = flips + 1
    meas tran t_clk when v(clk_core)=$&mid rise=1 from=$&t_before to=$&t_end
    if out_after > out_before
      meas tran t_out when v(out)=$&high rise=1 from=$&t_before to=$&t_end
    else
      meas tran t_out when v(out)=$&low fall=1 from=$&t_before to=$&t_end
    end
    if (t_out - t_clk) * 1e9 > resolve_ns
      let resolve_ns = (t_out - t_clk) * 1e9
    end
  end
  let n = n + 1
end

* Wake-up, first decision after the enable rises at 66.55 us
meas tran t_wake when v(out)=$&high rise=1 from=66.55u to=69.5u
let wake_us = (t_wake - 66.55e-6) * 1e6
meas tran wake_min min v(out) from=68.7u to=69.49u
if wake_min < high
  let decision_errors = decision_errors + 1
end

* Offset, from the edge at which the ramp first turns out high
meas tran ramp_low find v(out) at=72.7u
if ramp_low > low
  let decision_errors = decision_errors + 1
end
meas tran t_trip when v(out)=$&mid rise=1 from=72.7u to=113u
let t_trip_edge = 0.5e-6 + floor((t_trip - 0.5e-6) * 1e6) * 1e-6
let t_last_low  = t_trip_edge - 1e-6
let t_sample    = t_trip_edge - 2e-9
let t_sample_lo = t_last_low - 2e-9
meas tran vd_trip find vd at=$&t_sample
meas tran vd_below find vd at=$&t_sample_lo
let offset_mv = 0.5 * (vd_trip + vd_below) * 1e3

* Supply currents, enabled over three whole periods, disabled over four
meas tran i_on avg i(vidd) from=11.5u to=14.5u
meas tran i_on_core avg i(vicore) from=11.5u to=14.5u
meas tran i_off avg i(vidd) from=62.5u to=66.5u
meas tran i_off_core avg i(vicore) from=62.5u to=66.5u
let idd_on_ua  = (i_on + i_on_core) * 1e6
let idd_off_na = (i_off + i_off_core) * 1e9

print decision_errors hold_errors flips resolve_ns wake_us offset_mv
print kickback_uv kickback_diff_uv kickback_peak_uv kickback_end_uv idd_on_ua idd_off_na
.endc

.end
