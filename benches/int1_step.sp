int1_step: first integrator coefficients A0 and B0

* ------------------------------------------------------------------------
* int1_step.sp   A0 and B0 of the first integrator
* ------------------------------------------------------------------------
* int1 runs in a first-order loop of its own (comparator and one register
* flip-flop), so v1 stays small while x and y both move. A0, B0 and the
* offset come from a least-squares fit of one clock's change of v1.

.include ../spice/int1.sp
.include ../spice/bias.sp
.include ../spice/clockgen.sp
.include ../spice/comparator.sp

.param per=354.31n
.param tc=1.2u
.param t0={tc+16*per}

* supply, references, bias
VDD    vdd    0  PWL(0 0 1u {vdd})
VBS    vbsup  0  {vdd}
VRP    vrefp  0  0.9
VRN    vrefn  0  0.3
VCMS   vcms   0  0.6
RCM    vcms   vcm  10
IB     vbsup  ibias  10u
XBIAS  ibias  ib1  ib2  vdd  0  bias
RIB2   vdd    ib2  50k

* x steps between -1/4, 0 and +1/4 full scale on two square waves of six
* and ten clocks, each edge halfway through P2. A single step would let a
* slow drift of the offset pass for a gain error.
VXP1   xps    xpm  PULSE(-0.0375 0.0375 {t0+0.75*per} 1n 1n {3*per-1n} {6*per})
VXP2   xpm    0    PULSE({0.6-0.0375} {0.6+0.0375} {t0+0.75*per} 1n 1n {5*per-1n} {10*per})
VXN1   xns    xnm  PULSE(0.0375 -0.0375 {t0+0.75*per} 1n 1n {3*per-1n} {6*per})
VXN2   xnm    0    PULSE({0.6+0.0375} {0.6-0.0375} {t0+0.75*per} 1n 1n {5*per-1n} {10*per})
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
XCLK   clk  rst_n  p1  p1e  p2  p2e  p1a  p1b  p2a  p2b  strb  cap  vdd  0  clockgen
CP1A   p1a    0  0.8p
CP1B   p1b    0  0.8p
CP2A   p2a    0  0.8p
CP2B   p2b    0  0.8p

* device under test
XDUT   xp  xn  vrefp  vrefn  y  yb  v1p  v1n  vcm  ib1  rst_n  p1  p1e  p2  p2e  vdd  0  int1

* first-order loop closed through the real comparator and register
XCMP   v1p  v1n  strb  d  db  vdd  0  comparator
XREG   y  yb  cap  d  rst_n  vdd  0  sg13g2_dfrbp_1

* next stage: int2's A1 sampling network
XSA1P  v1p  la1p  p1   vdd  0  bootswitch
XSA1N  v1n  la1n  p1   vdd  0  bootswitch
XSA1S  la1p  la1n  p2   vdd  0  bootswitch
XCA1P  ra1p  la1p  cap_cmim  w=34.6u  l=34.6u
XCA1N  ra1n  la1n  cap_cmim  w=34.6u  l=34.6u
XBA1P  ra1p  p1e  0  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XBA1N  ra1n  p1e  0  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XTA1P  ra1p  p2e  0  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XTA1N  ra1n  p2e  0  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.tran 4n {t0+43*per}
.control
set wr_singlescale
set wr_vecnames
run
wrdata int1_step.dat v(v1p) v(v1n) v(xp) v(xn) v(y)
rusage time
.endc
.end
