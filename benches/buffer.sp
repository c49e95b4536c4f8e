* buffer: super source follower with the pass device from no load to 50 mA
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
* Regulator with a stepped load, trim code 16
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
XREG   vin 0 vout vref vcore ready tap fb vea vea sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator
LDC    tap   fb    1e9
CAC    fb    0     1
COUT   vout  0     1u
ILOAD  vout  0     0
CIBN   ibn_cmp 0   10f
CREADY ready 0     5f

* test currents into the gate and into V1, named as in the flat extracted core
ITG    0     xreg.gate          dc 0 ac 0
ITV    0     xreg.xcore.xbuf_v1 dc 0 ac 0

* M2's current, from a copy of M2 whose gate and drain follow M2's own. The
* extracted core renumbers its devices, so M2 itself can't be read. In a
* mismatch run the copy carries a draw of its own.
EM2G   m2g   0     xreg.xcore.xbuf_v1 0 1
EM2D   m2d   0     xreg.gate          0 1
XM2C   m2d   m2g   0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.include $ROOT/benches/regulator_start.sp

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
* The load-following bias acts from the gate through the pass device and the
* sense diode, so gm1 here holds the I2 mirror's share beside M1's own.

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vea xreg.gate xreg.dis xreg.xcore.xbuf_v1 xreg.xcore.xbuf_flag em2d#branch

* Figures are kept in a plot of their own, so each load's runs start new ones.
setplot new
set figures = $curplot
compose loads values 0 0.5m 1m 2m 5m 10m 20m 50m
let c1_margin  = 1e30
let c1_over_cp = 1e30
let index = 0

foreach tag 0ma 0p5ma 1ma 2ma 5ma 10ma 20ma 50ma
  setplot $figures
  let iload = loads[index]
  alter ILOAD dc = $&iload
  op
  set dcplot = $curplot
  setplot $figures
  if index = 0
    let flag_v = {$dcplot}.v(xreg.xcore.xbuf_flag)
    let dis_v  = {$dcplot}.v(xreg.dis)
    let m2_ua  = -{$dcplot}.i(em2d)*1e6
    print flag_v dis_v m2_ua
  end

  * closed-loop sweep
  alter VREF ac = 1
  ac dec 40 1k 1g
  let gain = vm(xreg.gate)/vm(vea)
  let gain0 = gain[0]
  meas ac bw_hz_$tag when gain=$&gain0*0.7071 fall=1
  meas ac peak_gain_$tag max gain
  set clplot = $curplot
  alter VREF ac = 0

  * test current into the gate, then into V1, at 1 MHz, 100 MHz and 10 kHz
  alter ITG ac = 1
  ac lin 1 1meg 1meg
  set ga = $curplot
  alter ITG ac = 0
  alter ITV ac = 1
  ac lin 1 1meg 1meg
  set va = $curplot
  alter ITV ac = 0
  alter ITG ac = 1
  ac lin 1 100meg 100meg
  set gb = $curplot
  alter ITG ac = 0
  alter ITV ac = 1
  ac lin 1 100meg 100meg
  set vb = $curplot
  alter ITV ac = 0
  alter ITG ac = 1
  ac lin 1 10k 10k
  set gc = $curplot
  alter ITG ac = 0
  alter ITV ac = 1
  ac lin 1 10k 10k
  set vc = $curplot
  alter ITV ac = 0
  setplot $figures

  * two-port solution at 1 MHz
  let w1   = 2*pi*1e6
  let vga  = {$ga}.v(xreg.gate)
  let v1a  = {$ga}.v(xreg.xcore.xbuf_v1)
  let via  = {$ga}.v(vea)
  let vgb  = {$va}.v(xreg.gate)
  let v1b  = {$va}.v(xreg.xcore.xbuf_v1)
  let vib  = {$va}.v(vea)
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
  let da2   = {$gb}.v(xreg.gate) - {$gb}.v(vea)
  let db2   = {$vb}.v(xreg.gate) - {$vb}.v(vea)
  let det22 = db2*{$gb}.v(xreg.xcore.xbuf_v1) - da2*{$vb}.v(xreg.xcore.xbuf_v1)
  let y1hf  = -da2/det22

  * same at 10 kHz, where the real part of Y1 is the drain conductance at V1
  let da3   = {$gc}.v(xreg.gate) - {$gc}.v(vea)
  let db3   = {$vc}.v(xreg.gate) - {$vc}.v(vea)
  let det23 = db3*{$gc}.v(xreg.xcore.xbuf_v1) - da3*{$vc}.v(xreg.xcore.xbuf_v1)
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

  * figures at this load
  let margin = c1*a1*a2/(4*c2)
  let ratio  = c1/cp
  let k3 = c2*cp*tau
  let k2 = c2*(c1 + cp) + gm1*cp*tau
  let k1 = gm1*(c1 + cp + gm2*tau)
  let c1_margin_$tag    = margin
  let c1_over_cp_$tag   = ratio
  let pair_hz_$tag      = sqrt(k1/k3)/(2*pi)
  let pair_damping_$tag = k2/(2*sqrt(k1*k3))
  let v1_pole_hz_$tag   = 1/(2*pi*r1*cp)
  let bw_hz_$tag        = {$clplot}.bw_hz_$tag
  let peak_gain_$tag    = {$clplot}.peak_gain_$tag
  let c2_pf_$tag        = c2*1e12
  let cp_ff_$tag        = cp*1e15
  let gm1_us_$tag       = gm1*1e6
  let gm2_us_$tag       = gm2*1e6
  let gate_v_$tag       = {$dcplot}.v(xreg.gate)
  print c2_pf_$tag cp_ff_$tag gm1_us_$tag gm2_us_$tag gate_v_$tag
  print pair_hz_$tag pair_damping_$tag v1_pole_hz_$tag bw_hz_$tag peak_gain_$tag
  print c1_margin_$tag c1_over_cp_$tag
  let r1_kohm_$tag = r1*1e-3
  let c1_pf_$tag   = c1*1e12
  print r1_kohm_$tag c1_pf_$tag

  * worst over the loads
  if margin < c1_margin
    let c1_margin = margin
  end
  if ratio < c1_over_cp
    let c1_over_cp = ratio
  end
  let index = index + 1
end

print c1_margin c1_over_cp
.endc

.end
