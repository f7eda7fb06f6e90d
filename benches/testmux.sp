testmux: tap levels, test selection, on-resistance and sampled level
* ---------------------------------------------------------------------------
* testmux.sp   Test-level mux levels, resistance and settling
* ---------------------------------------------------------------------------

.param period = 354.31n
.param start  = 3u
.param clocks = 40
.param tstop  = {start+clocks*period}
.param tdc    = {start-0.1u}
.param tavg   = {start+(clocks-20)*period}
.param boost  = {vdd+0.6}
.param itest  = 10u

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The mux holds no state, so the supply is applied at once. A supply
* ramped under live references forward-biases the PMOS wells and stops
* the operating point.
* X1 has supply and references of its own for its power and string current
vdd1    vdd1    0  {vdd}
vdd     vdd     0  {vdd}
vrefp1  vrefp1  0  0.9
vrefp   vrefp   0  0.9
vrefn   vrefn   0  0.3
vcm     vcm     0  0.6

* ---------------------------------------------------------------------------
* Test mode, LEVEL = 1, inputs at the opposite rails
* ---------------------------------------------------------------------------
vinp1   inp1_s  0       0.9
vileak  inp1_s  inp1_m  0
rinp1   inp1_m  inp1    1k
vinn1   inn1_s  0       0.3
rinn1   inn1_s  inn1    1k
rtest1  vdd1    test1   1k
rlevel1 vdd1    level1  1k
X1      inp1  inn1  vrefp1  vrefn  test1  level1  xp1  xn1  vdd1  0  testmux

* ---------------------------------------------------------------------------
* Test mode, LEVEL = 0
* ---------------------------------------------------------------------------
vinp2   inp2_s  0       0.3
rinp2   inp2_s  inp2    1k
vinn2   inn2_s  0       0.9
rinn2   inn2_s  inn2    1k
rtest2  vdd     test2   1k
rlevel2 0       level2  1k
X2      inp2  inn2  vrefp  vrefn  test2  level2  xp2  xn2  vdd  0  testmux

* ---------------------------------------------------------------------------
* Input path on-resistance at 0.525 V and 0.675 V
* ---------------------------------------------------------------------------
* The inputs are ideal so that the drop from INP to XP is the switch alone
vinp3   inp3    0       0.525
vinn3   inn3    0       0.6
rtest3  0       test3   1k
rlevel3 0       level3  1k
itest3  xp3     0       {itest}
itest3n xn3     0       {itest}
X3      inp3  inn3  vrefp  vrefn  test3  level3  xp3  xn3  vdd  0  testmux

vinp4   inp4    0       0.675
vinn4   inn4    0       0.6
rtest4  0       test4   1k
rlevel4 0       level4  1k
itest4  xp4     0       {itest}
itest4n xn4     0       {itest}
X4      inp4  inn4  vrefp  vrefn  test4  level4  xp4  xn4  vdd  0  testmux

* ---------------------------------------------------------------------------
* Sampling load
* ---------------------------------------------------------------------------
* 2.7 pF a side (1.5 + 1.2 pF) samples XP or XN in P1 against VCM and is
* driven to a DAC level in P2. The bench drives both switch gates to
* vdd + 0.6 V in place of the bootstrap. The DAC pattern holds five ones in
* eight clocks for LEVEL = 1 and three for LEVEL = 0, the modulator's own
* density at +/-1/4 full scale, and changes in mid-P1 while its switch is open.
* The 1 Gohm bleeds give the held nodes a DC path, without which the
* operating point fails and the run starts from a transient one.
vp1     p1_s    0  pulse(0 {boost} {start+2n} 1n 1n {period/2-7n} {period})
rp1     p1_s    p1      1k
vp2     p2_s    0  pulse(0 {boost} {start+period/2+2n} 1n 1n {period/2-7n} {period})
rp2     p2_s    p2      1k

vdaca   daca    0  pwl(0 0.9 {1.25*period-0.5n} 0.9 {1.25*period+0.5n} 0.3 {2.25*period-0.5n} 0.3
+                      {2.25*period+0.5n} 0.9 {4.25*period-0.5n} 0.9 {4.25*period+0.5n} 0.3
+                      {5.25*period-0.5n} 0.3 {5.25*period+0.5n} 0.9 {6.25*period-0.5n} 0.9
+                      {6.25*period+0.5n} 0.3 {7.25*period-0.5n} 0.3 {7.25*period+0.5n} 0.9
+                      {8*period} 0.9) r=0 td={start}
vdacb   dacb    0  pwl(0 0.3 {1.25*period-0.5n} 0.3 {1.25*period+0.5n} 0.9 {2.25*period-0.5n} 0.9
+                      {2.25*period+0.5n} 0.3 {4.25*period-0.5n} 0.3 {4.25*period+0.5n} 0.9
+                      {5.25*period-0.5n} 0.9 {5.25*period+0.5n} 0.3 {6.25*period-0.5n} 0.3
+                      {6.25*period+0.5n} 0.9 {7.25*period-0.5n} 0.9 {7.25*period+0.5n} 0.3
+                      {8*period} 0.3) r=0 td={start}

* X1 positive side
XMS1    xp1   p1  sp1  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XMD1    daca  p2  sp1  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XCA1    sp1   vcm  cap_cmim  w=31.6u  l=31.6u
XCB1    sp1   vcm  cap_cmim  w=28.3u  l=28.3u
RB1     sp1   vcm  1g

* X1 negative side
XMS2    xn1   p1  sn1  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XMD2    dacb  p2  sn1  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XCA2    sn1   vcm  cap_cmim  w=31.6u  l=31.6u
XCB2    sn1   vcm  cap_cmim  w=28.3u  l=28.3u
RB2     sn1   vcm  1g

* X2 positive side
XMS3    xp2   p1  sp2  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XMD3    dacb  p2  sp2  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XCA3    sp2   vcm  cap_cmim  w=31.6u  l=31.6u
XCB3    sp2   vcm  cap_cmim  w=28.3u  l=28.3u
RB3     sp2   vcm  1g

* X2 negative side
XMS4    xn2   p1  sn2  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XMD4    daca  p2  sn2  0  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XCA4    sn2   vcm  cap_cmim  w=31.6u  l=31.6u
XCB4    sn2   vcm  cap_cmim  w=28.3u  l=28.3u
RB4     sn2   vcm  1g

* ---------------------------------------------------------------------------
* Sampled level
* ---------------------------------------------------------------------------
* The window opens for 3 ns after each P1 switch is off and before P2 starts,
* while the capacitors hold their sample.
vwin    win     0  pulse(0 1 {tavg+period/2-2n} 0.1n 0.1n 3n {period})
bhold1  held1   0  v=(v(sp1)-v(sn1))*v(win)
bhold2  held2   0  v=(v(sp2)-v(sn2))*v(win)
bdev1   dev1    0  v=(v(sp1)-v(sn1)-0.15)*v(win)
bdev2   dev2    0  v=(v(sp2)-v(sn2)+0.15)*v(win)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
.tran 2n {tstop}
.save v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3) v(xp4) v(xn4) v(inp3) v(inp4)
+     v(x1.tap_hi) v(x1.tap_lo) v(held1) v(held2) v(dev1) v(dev2) v(win) i(vdd1) i(vrefp1) i(vileak)

* static levels before the clocks start
.meas tran tap_hi    find v(x1.tap_hi)         at={tdc}
.meas tran tap_lo    find v(x1.tap_lo)         at={tdc}
.meas tran static_hi find par('v(xp1)-v(xn1)')  at={tdc}
.meas tran static_lo find par('v(xp2)-v(xn2)')  at={tdc}
.meas tran v_hi_mv     param='tap_hi*1000'
.meas tran v_lo_mv     param='tap_lo*1000'
.meas tran level_hi_fs param='static_hi/0.6'
.meas tran level_lo_fs param='static_lo/0.6'

* input path
.meas tran drop_525  find par('v(inp3)-v(xp3)')  at={tdc}
.meas tran drop_675  find par('v(inp4)-v(xp4)')  at={tdc}
.meas tran ron_525_kohm param='drop_525/itest/1000'
.meas tran ron_675_kohm param='drop_675/itest/1000'
.meas tran ron_kohm     param='max(ron_525_kohm,ron_675_kohm)'

* leakage, supply and string current
.meas tran ileak     avg i(vileak)  from={tdc-0.5u} to={tdc}
.meas tran istring   avg i(vrefp1)  from={tdc-0.5u} to={tdc}
.meas tran isupply   avg i(vdd1)    from={tdc-0.5u} to={tdc}
.meas tran leak_na   param='abs(ileak)*1e9'
.meas tran string_ua param='-istring*1e6'
.meas tran power_uw  param='-isupply*vdd*1e6'

* sampled level over the last 20 clocks
.meas tran area_hi   integ v(held1)  from={tavg} to={tstop}
.meas tran area_lo   integ v(held2)  from={tavg} to={tstop}
.meas tran area_win  integ v(win)    from={tavg} to={tstop}
.meas tran settle_hi_mv param='(area_hi/area_win-static_hi)*1000'
.meas tran settle_lo_mv param='(area_lo/area_win-static_lo)*1000'
.meas tran settle_error_mv param='max(abs(settle_hi_mv),abs(settle_lo_mv))'

* worst single sample against the ideal 0.15 V
.meas tran dev_hi_max  max v(dev1)  from={tavg} to={tstop}
.meas tran dev_hi_min  min v(dev1)  from={tavg} to={tstop}
.meas tran dev_lo_max  max v(dev2)  from={tavg} to={tstop}
.meas tran dev_lo_min  min v(dev2)  from={tavg} to={tstop}
.meas tran sample_peak_mv param='max(max(abs(dev_hi_max),abs(dev_hi_min)),max(abs(dev_lo_max),abs(dev_lo_min)))*1000'

.end
