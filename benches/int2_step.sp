int2_step: second integrator coefficients and settling

* ------------------------------------------------------------------------
* int2_step.sp   A1, C0, B1 to B4 and settling of int2
* ------------------------------------------------------------------------

.include ../spice/int2.sp
.include ../spice/bias.sp
.include ../spice/clockgen.sp
.include ../spice/comparator.sp

.param per=354.31n
.param tc=1.2u
.param t0={tc+16*per}

* clocks fitted by the step fit
.param fit_first=20
.param fit_last=200

* supply, references, bias
VDD    vdd    0  PWL(0 0 1u {vdd})
VBS    vbsup  0  {vdd}
VRP    vrefp  0  0.9
VRN    vrefn  0  0.3
VCMS   vcms   0  0.6
RCM    vcms   vcm  10
IB     vbsup  ibias  10u
XBIAS  ibias  ib1  ib2  vdd  0  bias
RIB1   vdd    ib1  50k

* v1 and x, sines held for a clock
* Each value changes halfway through P2, while the A1 and C0 capacitors are
* shorted, so the charge they take does not depend on when P1 ends. x is
* at -6 dBFS, so w spreads as in the modulator.
.param v1_period=13.7
.param x_period=97
BV1P   v1ps   0  V = 0.6 + 0.045*sin(2*pi*floor((time-{t0})/{per}+1.25)/{v1_period})
BV1N   v1ns   0  V = 0.6 - 0.045*sin(2*pi*floor((time-{t0})/{per}+1.25)/{v1_period})
RV1P   v1ps   v1p  2k
RV1N   v1ns   v1n  2k
BXP    xps    0  V = 0.6 + 0.15*sin(2*pi*floor((time-{t0})/{per}+1.25)/{x_period})
BXN    xns    0  V = 0.6 - 0.15*sin(2*pi*floor((time-{t0})/{per}+1.25)/{x_period})
RXP    xps    xp  200
RXN    xns    xn  200

* clock and phases
* The clock runs from the end of the supply ramp, and RST_N is released
* in the P2 before clock 1, so the CMFB loops settle while the integrators
* are held in reset.
VCLK   clks   0  PULSE(0 {vdd} {tc} 1n 1n {per/2-1n} {per})
RCLK   clks   clk  100
VRST   rsts   0  PWL(0 0 {t0-0.3*per} 0 {t0-0.3*per+1n} {vdd})
RRST   rsts   rst_n  1k
XCLK   clk  rst_n  p1  p1n  p1e  p2  p2n  p2e  p1a  p1an  p1b  p1bn  p2a  p2an  p2b  p2bn  vdd  0  clockgen

* device under test, with the comparator that closes its loop
XDUT   v1p  v1n  xp  xn  vrefp  vrefn  d  rst_n  y  gpp  gpn  gnp  gnn  wp  wn  vcm  ib2
+      p1  p1n  p1e  p2  p2n  p2e  p1a  p1an  p1b  p1bn  p2a  p2an  p2b  p2bn  vdd  0  int2
XCMP   wp  wn  p2  p2n  d  db  vdd  0  comparator

* int1's loads on x and on the DAC gating
CXP    xp     0  1.6p
CXN    xn     0  1.6p
CGPP   gpp    0  20f
CGPN   gpn    0  20f
CGNP   gnp    0  20f
CGNN   gnn    0  20f

.tran 4n {t0+(fit_last+2)*per}
.save v(wp) v(wn) v(v1p) v(v1n) v(xp) v(xn) v(y) v(xdut.lb1p) v(xdut.lb1n)
+     v(xdut.vgp) v(xdut.vgn) v(xdut.bp) v(xdut.bn)

* lowest virtual-ground and bottom-plate voltage after reset
.meas tran vgp_min  min v(xdut.vgp)  from={t0} to={t0+(fit_last+2)*per}
.meas tran vgn_min  min v(xdut.vgn)  from={t0} to={t0+(fit_last+2)*per}
.meas tran bp_min   min v(xdut.bp)   from={t0} to={t0+(fit_last+2)*per}
.meas tran bn_min   min v(xdut.bn)   from={t0} to={t0+(fit_last+2)*per}
.meas tran vg_min_v     param='min(vgp_min, vgn_min)'
.meas tran plate_min_v  param='min(bp_min, bn_min)'

.control
set wr_singlescale
set wr_vecnames
run
wrdata int2_step.dat v(wp) v(wn) v(v1p) v(v1n) v(xp) v(xn) v(y) v(xdut.lb1p) v(xdut.lb1n)
rusage time
quit
.endc
.end
