level shifter delays and levels
* ==============================================================================
* level_shifter.sp                   Level shifter testbench
* ==============================================================================

.param rsource = 1k
.param cload   = 20f

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------
vvin   vin   0 {vdd}
vvcore vcore 0 {vcore}

* A 1 MHz VCORE pulse with 1 ns edges, through the 1 kOhm of a core driver
vpulse drive 0 pulse(0 {vcore} 200n 1n 1n 499n 1u)
rsrc   drive in {rsource}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   vin vcore 0 in out outb isagate_level_shifter

* Each output drives a comparator clock input or a ladder switch gate
cout   out  0 {cload}
coutb  outb 0 {cload}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save in out outb vin vcore i(vvin)
tran 0.05n 2.2u
let vcore_half = 0.5 * v(vcore)[0]
let vin_half   = 0.5 * v(vin)[0]

meas tran t_rise trig v(in) val=vcore_half rise=2 targ v(out) val=vin_half rise=2
meas tran t_fall trig v(in) val=vcore_half fall=2 targ v(out) val=vin_half fall=2
meas tran t_outb_rise trig v(in) val=vcore_half fall=2 targ v(outb) val=vin_half rise=2
meas tran t_outb_fall trig v(in) val=vcore_half rise=2 targ v(outb) val=vin_half fall=2
meas tran out_high_v    avg v(out)  from=1.6u to=1.65u
meas tran out_low_v     avg v(out)  from=2.1u to=2.15u
meas tran outb_high_v   avg v(outb) from=2.1u to=2.15u
meas tran outb_low_v    avg v(outb) from=1.6u to=1.65u
meas tran i_high avg i(vvin) from=1.6u to=1.65u
meas tran i_low avg i(vvin) from=2.1u to=2.15u

let rise_delay_ns = t_rise * 1e9
let fall_delay_ns = t_fall * 1e9
let outb_rise_ns  = t_outb_rise * 1e9
let outb_fall_ns  = t_outb_fall * 1e9
let delay_max_ns  = max(max(rise_delay_ns, fall_delay_ns), max(outb_rise_ns, outb_fall_ns))
let static_na     = 1e9 * max(abs(i_high), abs(i_low))
print rise_delay_ns fall_delay_ns outb_rise_ns outb_fall_ns delay_max_ns
print out_high_v out_low_v outb_high_v outb_low_v static_na
.endc

.end
