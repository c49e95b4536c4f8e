trim ladder ratios, steps, current and fb pole
* ==============================================================================
* ladder.sp                          Trim ladder testbench
* ==============================================================================

.param code   = 16

.param bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvin   vin   0 {vdd}
vvcore vcore 0 {vcore}

* The regulator output, with the output capacitor's ESR as its source impedance
vout   outsrc 0 dc 1.8 ac 1
resr   outsrc out 0.1

* ------------------------------------------------------------------------------
* Trim code through level shifters
* ------------------------------------------------------------------------------
vb0   d0 0 {vcore * bit0}
vb1   d1 0 {vcore * bit1}
vb2   d2 0 {vcore * bit2}
vb3   d3 0 {vcore * bit3}
vb4   d4 0 {vcore * bit4}
rd0   d0 t0 1k
rd1   d1 t1 1k
rd2   d2 t2 1k
rd3   d3 t3 1k
rd4   d4 t4 1k
xls0  vin vcore 0 t0 s0 s0b isagate_level_shifter
xls1  vin vcore 0 t1 s1 s1b isagate_level_shifter
xls2  vin vcore 0 t2 s2 s2b isagate_level_shifter
xls3  vin vcore 0 t3 s3 s3b isagate_level_shifter
xls4  vin vcore 0 t4 s4 s4b isagate_level_shifter

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut  out fb sense pg 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_ladder

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Stand-ins for the EA input device at fb and the comparator input at sense,
* each biased by a plain 1 uA tail current
iea   vin   eas  1u
xmea  0     fb   eas  vin sky130_fd_pr__pfet_g5v0d10v5 w=40  l=1 nf=2 ad=5.8  as=5.8  pd=46  ps=46
icmp  vin   cmps 1u
xmcmp 0     sense cmps vin sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 nf=8 ad=23.2 as=23.2 pd=186 ps=186

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save out fb sense i(vout)
setplot const
let ratio = vector(32)
let lag   = vector(32)
let gain  = vector(32)
let band  = vector(32)
let ladder_ua   = 0
let sense_ratio = 0

let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let ratio[k] = v(fb) / v(out)
  if k = 16
    let ladder_ua[0]   = -1e6 * i(vout)
    let sense_ratio[0] = v(sense) / v(out)
  end
  ac dec 20 1e3 16e6
  let response = v(fb) / v(out)
  let phase    = -180 / pi * ph(response)
  let relative = 100 * (mag(response) / ratio[k] - 1)
  meas ac lag_fc  find phase    at=1.6e6
  meas ac gain_fc find relative at=1.6e6
  let lag[k]  = lag_fc
  let band[k] = vecmax(phase)
  let gain[k] = gain_fc
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let k = 0
while k < 32
  let value = ratio[k]
  echo "ratio_$&k = $&value"
  let value = lag[k]
  echo "lag_deg_$&k = $&value"
  let value = gain[k]
  echo "gain_err_pct_$&k = $&value"
  let k = k + 1
end

let step = vector(31)
let k = 0
while k < 31
  let step[k] = 100 * ratio[16] * (1 / ratio[k + 1] - 1 / ratio[k])
  let value = step[k]
  echo "step_pct_$&k = $&value"
  let k = k + 1
end

let step_min_pct         = vecmin(step)
let step_max_pct         = vecmax(step)
let ratio_code16_err_ppm = 1e6 * (ratio[16] * 1.5 - 1)
let sense_err_ppm        = 1e6 * (sense_ratio * 1.5 - 1)
let fb_lag_fc_deg        = vecmax(lag)
let fb_lag_band_deg      = vecmax(band)
let fb_gain_err_fc_pct   = vecmax(abs(gain))
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "ratio_code16_err_ppm = $&ratio_code16_err_ppm"
echo "sense_ratio = $&sense_ratio"
echo "sense_err_ppm = $&sense_err_ppm"
echo "ladder_ua = $&ladder_ua"
echo "fb_lag_fc_deg = $&fb_lag_fc_deg"
echo "fb_lag_band_deg = $&fb_lag_band_deg"
echo "fb_gain_err_fc_pct = $&fb_gain_err_fc_pct"
.endc

.end
