selftest_lo: self-test at -1/4 full scale, ones counter in d_cosim

* ---------------------------------------------------------------------------
* selftest_lo.sp   Test level -1/4 full scale through the ones counter
* ---------------------------------------------------------------------------

.include ../spice/semvoicemod.sp

.param per=354.31n
.param tc=1.2u
.param t0={tc+16*per}

* ---------------------------------------------------------------------------
* Modulator and stimulus
* ---------------------------------------------------------------------------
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

* analog input at common mode, unused in test mode
VIP    inps   0  0.6
VIN    inns   0  0.6
RIP    inps   inp  200
RIN    inns   inn  200

* clock and reset
* The clock runs from the end of the supply ramp, and RST_N is released
* in the P2 before clock 1, so the CMFB loops settle while the integrators
* are held in reset.
VCLK   clks   0  PULSE(0 {vdd} {tc} 1n 1n {per/2-1n} {per})
RCLK   clks   clk  100
VRST   rsts   0  PWL(0 0 {t0-0.3*per} 0 {t0-0.3*per+1n} {vdd})
RRST   rsts   rst_n  1k

* test mode, TEST pulled to the supply, LEVEL = 0
RTST   vdd    test   1k
RLVL   level  0      1k

XDUT   vdd  0  inp  inn  vrefp  vrefn  vcm  ibias  clk  rst_n  test  level  dout  semvoicemod
CLD    dout   0  50f

* ---------------------------------------------------------------------------
* Ones counter in Icarus
* ---------------------------------------------------------------------------
ACIN   [clk rst_n dout level]  [clk_d rst_d dout_d level_d]  to_logic
.model to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2}

ACNT   [clk_d rst_d dout_d level_d]
+      [pass_d done_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]  counter
.model counter  d_cosim  simulation="ivlng" sim_args=["$ROOT/build/counter/ones_counter_cosim.vvp"]

ACOUT  [done_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+      [done c8 c7 c6 c5 c4 c3 c2 c1 c0]  to_analog
.model to_analog  dac_bridge  out_low=0 out_high=1

* count decode
* The count reads -1 until DONE is asserted, so a run in which the counter
* never finishes cannot print a count inside the window.
BCNT   count  0  v=v(done) > 0.5 ? v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7)+256*v(c8) : -1
RCNT   count  0  1meg

* ---------------------------------------------------------------------------
* Run and measure
* ---------------------------------------------------------------------------
* Clock 1 is the CLK rise at t0 and clock 300 the rise at t0+299*per.
.option acct
.save v(count)
* The whole-modulator runs take a truncation tolerance of 30. This deck
* holds code models, in which ngspice takes xtrtol in place of trtol and
* keeps the first xtrtol it reads, so the configuration sets it (design
* notes).
.tran 4n {t0+301*per}
.meas tran count find v(count) at={t0+300.5*per}
.end
