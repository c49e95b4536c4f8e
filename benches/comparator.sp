trim comparator decisions, timing, offset, kickback, wake-up and current
* ==============================================================================
* comparator.sp                      Trim comparator testbench
* ==============================================================================

.param vcm  = 1.2
.param iref = 1u

* The decisions hang on tens of uV at a 1.2 V common mode, far below the
* default tolerance of about 1 mV there
.option reltol=1e-5 vntol=1e-8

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
* Rising clock edges come at 0.5 us plus whole microseconds. The enable starts
* low, so the run begins from a comparator that has been off for good. It
* rises at 2.55 us, falls at 82.55 us and rises again at 88.55 us, each time
* just after a rising edge, as the trim search drives it.
vclk   clk_drive 0 pulse(0 {vcore} 0.5u 1n 1n 499n 1u)
rclk   clk_drive clk_core 1k
xlsclk vin vcore 0 clk_core clk clkb isagate_level_shifter

ven    en_drive 0 pwl(0 0 2.55u 0 2.551u {vcore} 82.55u {vcore} 82.551u 0 88.55u 0 88.551u {vcore})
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
* The difference inp - inm is -0.5 mV through the first wake-up. From 22.55 us
* it steps every 5 us, 50 ns after a clock edge, through +50, -0.5, +0.5, -50,
* +0.5, -0.5, +50, -2.4, +2.4, -50, +2.4, -2.4 mV, so every small step follows
* a large or small one of the other sign. It is +0.5 mV while disabled and
* through the second wake-up and its input hold, -1.5 mV from 106.55 us, and
* ramps from 109.55 us to +1.5 mV at 169.55 us for the offset.
vdiff  diff 0 pwl(
+ 0       -0.5m   22.55u  -0.5m   22.56u  50m     27.55u  50m
+ 27.56u  -0.5m   32.55u  -0.5m   32.56u  0.5m    37.55u  0.5m
+ 37.56u  -50m    42.55u  -50m    42.56u  0.5m    47.55u  0.5m
+ 47.56u  -0.5m   52.55u  -0.5m   52.56u  50m     57.55u  50m
+ 57.56u  -2.4m   62.55u  -2.4m   62.56u  2.4m    67.55u  2.4m
+ 67.56u  -50m    72.55u  -50m    72.56u  2.4m    77.55u  2.4m
+ 77.56u  -2.4m   82.55u  -2.4m   82.56u  0.5m    106.55u 0.5m
+ 106.56u -1.5m   109.55u -1.5m   169.55u 1.5m)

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
save out inp inm srcp srcm diff clk_core vcore vin i(vidd) i(vicore) xdut.go
tran 1n 170u 0 10n

let vc        = v(vcore)[0]
let high      = 0.9 * vc
let mid       = 0.5 * vc
let low       = 0.1 * vc
let kick      = abs(v(inp) - v(srcp))
let kick_diff = abs(v(inp) - v(inm) - v(srcp) + v(srcm))
let vd        = v(inp) - v(inm)

* Wake-up from off, to the first edge from which every decision is low
* (20 when none is)
let wake_us = 20
let n = 22
while n > 2
  let t_valid = 0.5e-6 + n * 1e-6 + 200e-9
  let t_end   = t_valid + 790e-9
  meas tran wake_max max v(out) from=$&t_valid to=$&t_end
  if wake_max > low
    let n = 0
  else
    let wake_us = (t_valid - 2.55e-6) * 1e6
  end
  let n = n - 1
end

* Expected decision of each 5 us segment, and which ones are small
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0
compose small    values 0 1 1 0 1 1 0 1 1 0 1 1

* Decisions and hold, from the fourth edge of each segment on, when the
* inputs have settled through 80 kOhm and the input pair's few pF
let decision_errors  = 0
let hold_errors      = 0
let kickback_uv      = 0
let kickback_peak_uv = 0
let kickback_end_uv  = 0
let kickback_diff_uv = 0
let k = 0
while k < 12
  let j = 4
  while j <= 5
    let t_edge  = 22.5e-6 + (5 * k + j) * 1e-6
    let t_valid = t_edge + 200e-9
    let t_end   = t_edge + 990e-9
    meas tran out_min min v(out) from=$&t_valid to=$&t_end
    meas tran out_max max v(out) from=$&t_valid to=$&t_end
    meas tran out_valid find v(out) at=$&t_valid
    if expected[k] > 0
      if out_valid < high
        let decision_errors = decision_errors + 1
        echo "wrong decision at the edge of $&t_edge s"
      end
      if out_min < high
        let hold_errors = hold_errors + 1
      end
    else
      if out_valid > low
        let decision_errors = decision_errors + 1
        echo "wrong decision at the edge of $&t_edge s"
      end
      if out_max > low
        let hold_errors = hold_errors + 1
      end
    end

    * kickback at the small inputs, clear of the next step
    if (small[k] > 0) & (j = 4)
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

* Resolve time, from the core clock edge, at every edge where out changes
let resolve_ns = 0
let flips = 0
let n = 23
while n < 83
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
    let resolve_ns = max(resolve_ns, (t_out - t_clk) * 1e9)
  end
  let n = n + 1
end

* Input hold after each enable, to the rise of go
let go_mid = 0.5 * v(vin)[0]
meas tran t_go when v(xdut.go)=$&go_mid rise=1 from=2.55u to=22u
meas tran t_go_short when v(xdut.go)=$&go_mid rise=1 from=88.55u to=105u
let hold_us       = (t_go - 2.55e-6) * 1e6
let hold_short_us = (t_go_short - 88.55e-6) * 1e6

* Held low while disabled, and through the enable and its hold
meas tran off_max max v(out) from=82.7u to=$&t_go_short
if off_max > low
  let hold_errors = hold_errors + 1
end

* Wake-up after 6 us off. Every decision from the first edge that comes
* 1 us or more after the hold must be right.
meas tran t_wake when v(out)=$&high rise=1 from=88.55u to=106.5u
let wake_short_us = (t_wake - 88.55e-6) * 1e6
let t_first = 0.5e-6 + ceil((t_go_short + 1e-6 - 0.5e-6) * 1e6) * 1e-6
let t_first_valid = t_first + 200e-9
meas tran wake_min min v(out) from=$&t_first_valid to=106.49u
if wake_min < high
  let decision_errors = decision_errors + 1
  echo "wrong decision after the short wake-up"
end

* Offset, from the edge at which the ramp first turns out high
meas tran ramp_low find v(out) at=109.7u
if ramp_low > low
  let decision_errors = decision_errors + 1
  echo "wrong decision at the start of the offset ramp"
end
* A ramp that never turns out high counts as a wrong decision, and the
* offset is then taken at the end of the ramp.
let t_trip = 0
meas tran t_trip when v(out)=$&mid rise=1 from=109.7u to=170u
if t_trip = 0
  let decision_errors = decision_errors + 1
  echo "no decision turned high on the offset ramp"
  let t_trip = 169.6e-6
end
let t_trip_edge = 0.5e-6 + floor((t_trip - 0.5e-6) * 1e6) * 1e-6
let t_sample    = t_trip_edge - 2e-9
let t_sample_lo = t_trip_edge - 1e-6 - 2e-9
meas tran vd_trip find vd at=$&t_sample
meas tran vd_below find vd at=$&t_sample_lo
let offset_mv = 0.5 * (vd_trip + vd_below) * 1e3

* Supply currents, enabled over three whole periods, disabled over four
meas tran i_on avg i(vidd) from=33.5u to=36.5u
meas tran i_on_core avg i(vicore) from=33.5u to=36.5u
meas tran i_off avg i(vidd) from=84.5u to=88.5u
meas tran i_off_core avg i(vicore) from=84.5u to=88.5u
let idd_on_ua  = (i_on + i_on_core) * 1e6
let idd_off_na = (i_off + i_off_core) * 1e9

print decision_errors hold_errors flips resolve_ns offset_mv
print wake_us wake_short_us hold_us hold_short_us
print kickback_uv kickback_diff_uv kickback_peak_uv kickback_end_uv
print idd_on_ua idd_off_na
.endc

.end
