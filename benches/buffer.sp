* buffer: super source follower with the pass device at 50 mA
* ==============================================================================
* buffer.sp                     Follower damping, C1 margin and V1 parasitic
* ==============================================================================

.include $ROOT/design/isagate_bias.sp
.include $ROOT/design/isagate_core.sp
.include $ROOT/design/isagate_pass.sp
.include $ROOT/design/isagate_ladder.sp
.include $ROOT/design/isagate_level_shifter.sp
.include $ROOT/design/isagate_softstart.sp
.include $ROOT/design/isagate_limit.sp
.include $ROOT/design/isagate_regulator.sp

* ------------------------------------------------------------------------------
* Regulator at 50 mA, trim code 16
* ------------------------------------------------------------------------------
* The loop is closed for DC only. The ladder tap reaches the amplifier input
* through a large inductor and the input is held at AC ground through a large
* capacitor, so in every AC sweep the follower is driven from the amplifier's
* own output impedance and loaded by the pass device.
VIN    vin   0     {vdd}
VCORE  vcore 0     {vcore}
VTRIM4 trim4 0     {vcore}
XLS4   vin vcore 0 trim4 s4  s4b  isagate_level_shifter
XLS3   vin vcore 0 0     s3  s3b  isagate_level_shifter
XLS2   vin vcore 0 0     s2  s2b  isagate_level_shifter
XLS1   vin vcore 0 0     s1  s1b  isagate_level_shifter
XLS0   vin vcore 0 0     s0  s0b  isagate_level_shifter
VREF   vref_s 0 1.2
RREF   vref_s vref 10k
XREG   vin 0 out vref vcore ready tap fb vea vea sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator
LDC    tap   fb    1e9
CAC    fb    0     1
COUT   out   0     1u
RLOAD  out   0     36
CIBN   ibn_cmp 0   10f
CREADY ready 0     5f

* test currents into the gate and into V1, named as in the flat extracted core
ITG    0     xreg.gate          dc 0 ac 0
ITV    0     xreg.xcore.xbuf_v1 dc 0 ac 0

* ------------------------------------------------------------------------------
* Extraction
* ------------------------------------------------------------------------------
* Two AC runs at 1 MHz, one with a test current into the gate and one into V1,
* give two equations at each node. KCL at the gate gives YG*vg + W*v1 = itest,
* with YG = jw*C2 and W = Y1 + gm2. KCL at V1 gives gm1*(vg - vin) - Y1*v1 =
* -itest(V1), where Y1 is the whole admittance at V1. Solving both pairs yields
* C2, gm1, gm2 and Y1. A third pair of runs at 100 MHz, where C1 is a short
* behind R1, gives Cp from the imaginary part of Y1, and a pair at 10 kHz
* gives the drain conductance g1 at V1 from its real part. R1 and C1 follow
* from 1/(Y1 - g1 - jw*Cp) at 1 MHz.
* The gate pair is the quadratic left of the cubic
* a3*s^3 + a2*s^2 + a1*s + a0 once the low pole near 1/(R1*C1) is dropped:
*   a3 = C2*Cp*R1*C1, a2 = C2*(C1 + Cp) + gm1*Cp*R1*C1,
*   a1 = gm1*(C1 + Cp + gm2*R1*C1), a0 = gm1*gm2,
* so f_pair = sqrt(a1/a3)/(2*pi) and its damping is a2/(2*sqrt(a1*a3)).
* The V1 pole is 1/(2*pi*R1*Cp). The closed-loop response vg/vea is swept too,
* and its -3 dB frequency is printed as a check on the pair.

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
op
let vea_v    = v(vea)
let gate_v   = v(xreg.gate)
let v1_v     = v(xreg.xcore.xbuf_v1)
let iload_ma = v(out)/36*1e3
print vea_v gate_v v1_v iload_ma

* closed-loop sweep
alter VREF ac = 1
ac dec 40 1k 1g
let gain = vm(xreg.gate)/vm(vea)
let gain0 = gain[0]
meas ac buffer_bw_hz when gain=$&gain0*0.7071 fall=1
meas ac peak_gain max gain
alter VREF ac = 0

* test current into the gate, then into V1, at 1 MHz and 100 MHz
alter ITG ac = 1
ac lin 1 1meg 1meg
alter ITG ac = 0
alter ITV ac = 1
ac lin 1 1meg 1meg
alter ITV ac = 0
alter ITG ac = 1
ac lin 1 100meg 100meg
alter ITG ac = 0
alter ITV ac = 1
ac lin 1 100meg 100meg
alter ITV ac = 0
alter ITG ac = 1
ac lin 1 10k 10k
alter ITG ac = 0
alter ITV ac = 1
ac lin 1 10k 10k

* two-port solution at 1 MHz
let w1   = 2*pi*1e6
let vga  = ac2.v(xreg.gate)
let v1a  = ac2.v(xreg.xcore.xbuf_v1)
let via  = ac2.v(vea)
let vgb  = ac3.v(xreg.gate)
let v1b  = ac3.v(xreg.xcore.xbuf_v1)
let vib  = ac3.v(vea)
let det  = vga*v1b - vgb*v1a
let yg   = (v1b - v1a)/det
let wsum = (vga - vgb)/det
let da   = vga - via
let db   = vgb - vib
let det2 = db*v1a - da*v1b
let gm1c = -v1a/det2
let y1   = -da/det2
let gm2c = wsum - y1

* same at 100 MHz, only Y1 is kept
let w2    = 2*pi*1e8
let vga2  = ac4.v(xreg.gate)
let v1a2  = ac4.v(xreg.xcore.xbuf_v1)
let via2  = ac4.v(vea)
let vgb2  = ac5.v(xreg.gate)
let v1b2  = ac5.v(xreg.xcore.xbuf_v1)
let vib2  = ac5.v(vea)
let da2   = vga2 - via2
let db2   = vgb2 - vib2
let det22 = db2*v1a2 - da2*v1b2
let y1hf  = -da2/det22

* same at 10 kHz, where the real part of Y1 is the drain conductance at V1
let da3   = ac6.v(xreg.gate) - ac6.v(vea)
let db3   = ac7.v(xreg.gate) - ac7.v(vea)
let det23 = db3*ac6.v(xreg.xcore.xbuf_v1) - da3*ac7.v(xreg.xcore.xbuf_v1)
let g1    = real(-da3/det23)

* element values
let c2    = imag(yg)/w1
let gm1   = real(gm1c)
let gm2   = real(gm2c)
let cp0   = imag(y1hf)/w2
let zb    = 1/(y1 - g1 - j(w1*cp0))
let r1    = real(zb)
let c1    = -1/(w1*imag(zb))
let tau   = r1*c1
let cp    = cp0 - c1/(1 + (w2*tau)^2)
let a1    = gm1*r1
let a2    = gm2*r1

* figures
let c1_margin  = c1*a1*a2/(4*c2)
let c1_over_cp = c1/cp
let k3 = c2*cp*tau
let k2 = c2*(c1 + cp) + gm1*cp*tau
let k1 = gm1*(c1 + cp + gm2*tau)
let pair_hz      = sqrt(k1/k3)/(2*pi)
let pair_damping = k2/(2*sqrt(k1*k3))
let v1_pole_hz   = 1/(2*pi*r1*cp)
let c2_pf  = c2*1e12
let c1_pf  = c1*1e12
let cp_ff  = cp*1e15
let r1_kohm = r1*1e-3
let gm1_us = gm1*1e6
let gm2_us = gm2*1e6
let g1_us  = g1*1e6
print c2_pf c1_pf cp_ff r1_kohm gm1_us gm2_us g1_us a1 a2
print pair_hz pair_damping v1_pole_hz
print c1_margin c1_over_cp
.endc

.end
