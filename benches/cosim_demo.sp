cosim_demo: ones counter in d_cosim driven from analog sources

* ---------------------------------------------------------------------------
* cosim_demo.sp   Ones counter through d_cosim, no transistors
* ---------------------------------------------------------------------------

.param vdd    = 1.2
.param period = 354.31n
.param edge   = 1n

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* clock
vclk    clk_src    0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk    clk_src    clk    1k
cclk    clk        0      10f

* reset released in the low phase of the fourth clock, so clock 1 is at 4T
vrst    rst_src    0  pwl(0 0 {3.75*period} 0 {3.75*period+edge} {vdd})
rrst    rst_src    rst_n  1k
crst    rst_n      0      10f

* Five ones in every eight clocks give exactly 160 ones in any 256 clocks.
* DOUT changes 20 ns after CLK falls, as the modulator's register does.
vdout   dout_src   0  pulse(0 {vdd} {period/2+20n} {edge} {edge} {5*period-edge} {8*period})
rdout   dout_src   dout   1k
cdout   dout       0      10f

vlevel  level_src  0  {vdd}
rlevel  level_src  level  1k
clevel  level      0      10f

* ---------------------------------------------------------------------------
* Counter in Icarus
* ---------------------------------------------------------------------------
ain     [clk rst_n dout level]  [clk_d rst_d dout_d level_d]  to_logic
.model  to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2}

acount  [clk_d rst_d dout_d level_d]
+       [pass_d done_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]  counter
.model  counter  d_cosim  simulation="ivlng" sim_args=["$ROOT/build/counter/ones_counter_cosim.vvp"]

* outputs as 0 or 1 V
aout    [pass_d done_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+       [pass done c8 c7 c6 c5 c4 c3 c2 c1 c0]  to_analog
.model  to_analog  dac_bridge  out_low=0 out_high=1

* count decode
* The count reads -1 until DONE is asserted, so a counter that never
* finishes cannot print a count inside the window.
bcount  count  0  v=v(done) > 0.5 ? v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7)+256*v(c8) : -1
rcount  count  0  1meg

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* Clock 300 is at 303T, and the count is read half a clock later.
.tran 5n {304*period}

.meas tran count  find v(count)  at={303.5*period}
.meas tran pass   find v(pass)   at={303.5*period}

.end
