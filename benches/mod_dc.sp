mod_dc: whole modulator at +1/4 full scale DC

* ------------------------------------------------------------------------
* mod_dc.sp   Ones density and supply power, whole modulator
* ------------------------------------------------------------------------

.include ../spice/semvoicemod.sp

.param per=354.31n
.param tc=1.2u
.param t0={tc+16*per}
.param xin=0.25

* supply ramp and bench references
VDD    vdd    0  PWL(0 0 1u {vdd})
VBS    vbsup  0  {vdd}
VRP    vrps   0  0.9
VRN    vrns   0  0.3
VCMS   vcms   0  0.6
RRP    vrps   vrefp  10
RRN    vrns   vrefn  10
RCM    vcms   vcm    10
IB     vbsup  ibias  10u

* input, +1/4 full scale through the source resistance
VIP    inps   0  {0.6+0.3*xin}
VIN    inns   0  {0.6-0.3*xin}
RIP    inps   inp  200
RIN    inns   inn  200

* clock, reset and mode pins
* The clock runs from the end of the supply ramp, and RST_N is released
* in the P2 before clock 1, so the CMFB loops settle while the integrators
* are held in reset.
VCLK   clks   0  PULSE(0 {vdd} {tc} 1n 1n {per/2-1n} {per})
RCLK   clks   clk  100
VRST   rsts   0  PWL(0 0 {t0-0.3*per} 0 {t0-0.3*per+1n} {vdd})
RRST   rsts   rst_n  1k
RTST   test   0  1k
RLVL   level  0  1k

XDUT   vdd  0  inp  inn  vrefp  vrefn  vcm  ibias  clk  rst_n  test  level  dout  semvoicemod
CLD    dout   0  50f

* The whole-modulator runs take a truncation tolerance of 30, where the
* configuration's 14 holds for the short benches: fewer Newton iterations,
* and the comparator's stop reproducer decides as at 14 at four corners. A
* looser reltol or chgtol made runs stop with "timestep too small" or flip
* decisions (design notes). This deck holds no code model, so xtrtol does
* not apply to it.
.option trtol=30
.option acct
.save v(dout) i(vdd) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vgp) v(xdut.xint2.vgn)
.tran 4n {t0+301*per}
* DOUT is sampled at CLK rising; bit k holds from the CLK fall before it
.meas tran ones_avg avg v(dout) from={t0+44*per-per/2} to={t0+300*per-per/2}
.meas tran density param='ones_avg/vdd'
.meas tran idd avg i(vdd) from={t0+44*per} to={t0+300*per}
.meas tran power_uw param='-idd*vdd*1e6'

* virtual grounds while running, for the record
.meas tran vg1p_min min v(xdut.xint1.vgp) from={t0} to={t0+301*per}
.meas tran vg1n_min min v(xdut.xint1.vgn) from={t0} to={t0+301*per}
.meas tran vg2p_min min v(xdut.xint2.vgp) from={t0} to={t0+301*per}
.meas tran vg2n_min min v(xdut.xint2.vgn) from={t0} to={t0+301*per}
.meas tran vg_min_v param='min(min(vg1p_min,vg1n_min),min(vg2p_min,vg2n_min))'
.end
