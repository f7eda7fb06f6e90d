ota2_ac: ota2 loop gain in both phases, DC gain, CMFB and power

* ------------------------------------------------------------------------
* ota2_ac.sp   Differential and common-mode loops of ota2
* ------------------------------------------------------------------------
* XS runs clocked from a supply ramp until its CMFB settles. Each loop
* instance then holds CMC at the output common mode minus the level shift
* that XS settled to, through 10 Meg, which fixes the operating point and
* leaves CMC free in AC. The differential loop is broken by a series
* source between the network's summing node and the OTA input, where a
* few hundred fF of gate face 12 to 42 pF of network, so
* T = -v(network)/v(input) is within a few percent of the return ratio.
* CMC has no series point, so T_cm = A_cm * beta_cm, with A_cm taken with
* CMC driven and beta_cm with the outputs driven.

.include ../spice/ota2.sp

.param per=354.31n
.param gap=5n
.param vcmref=0.6
.param vrefn=0.3
.param shift1=0.2 shift2=0.2

* ------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------
VDDS   vdds   0  PWL(0 0 1u {vdd})
VDDA   vdda   0  {vdd}
VCMS   vcms   0  {vcmref}
RCM    vcms   vcm  10

VP1    p1s    0  PULSE(0 {vdd} {2u}           1n 1n {per/2-gap-1n} {per})
VP2    p2s    0  PULSE(0 {vdd} {2u+per/2}     1n 1n {per/2-gap-1n} {per})
VP1N   p1ns   0  PULSE({vdd} 0 {2u}       1n 1n {per/2-gap-1n} {per})
VP2N   p2ns   0  PULSE({vdd} 0 {2u+per/2} 1n 1n {per/2-gap-1n} {per})
RP1    p1s    p1   200
RP2    p2s    p2   200
RP1N   p1ns   p1n  200
RP2N   p2ns   p2n  200
VRNS   vrns   0  {vrefn}
RRN    vrns   vrefn  10

* static phases of the loop instances
VH1    ph1    0  {vdd}
VH0    ph0    0  0

* ------------------------------------------------------------------------
* Settling instance, P2 load, clocked CMFB
* ------------------------------------------------------------------------
* Each summing node is pulled through 20k to VREFN plus or minus half the
* differential output, which sets the DC point and leaves the loop at beta
* near 1.
XS     sgn  sgp  sop  son  vcm  sib  p1  p1n  p2  p2n  vdds  0  ota2
ISB    sib  0    5u
CSIP   sgp  sop  12p
CSIN   sgn  son  12p
CSGP   sgp  0    0.25p
CSGN   sgn  0    0.25p
CSLP   sop  0    9.3p
CSLN   son  0    9.3p
ESP    sep  0    VOL='vrefn+0.5*(v(sop)-v(son))'
ESN    sen  0    VOL='vrefn-0.5*(v(sop)-v(son))'
RSP    sep  sgp  20k
RSN    sen  sgn  20k

* ------------------------------------------------------------------------
* Differential loop, P1 network
* ------------------------------------------------------------------------
* Ci2 12 pF, summing node 0.25 pF beside the OTA's own 150 fF, output
* drives the B1 bank and one B2 bank (12 pF each) through 100 um
* transmission gates. Their bottom plates share one node, held at VREFN
* through 100 ohm for the bottom-plate switch.
XD1    a1n  a1p  o1p  o1n  vcm  d1ib  ph1  ph0  ph0  ph1  vdda  0  ota2
ID1    d1ib 0    5u
VI1P   a1p  n1p  DC 0 AC 0.5
VI1N   a1n  n1n  DC 0 AC 0.5 180
C1IP   n1p  o1p  12p
C1IN   n1n  o1n  12p
C1GP   n1p  0    0.25p
C1GN   n1n  0    0.25p
X1BPN  o1p  ph1  b1p  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1BPP  o1p  ph0  b1p  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1BNN  o1n  ph1  b1n  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1BNP  o1n  ph0  b1n  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1CPN  o1p  ph1  c1p  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1CPP  o1p  ph0  c1p  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1CNN  o1n  ph1  c1n  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
X1CNP  o1n  ph0  c1n  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=18.7p  pd=106.8u  ps=117.48u
C1BP   b1p  r1p  12p
C1BN   b1n  r1n  12p
C1CP   c1p  r1p  12p
C1CN   c1n  r1n  12p
R1RP   r1p  vrefn  100
R1RN   r1n  vrefn  100
C1KP   o1p  0    10f
C1KN   o1n  0    10f
E1P    e1p  0    VOL='vrefn+0.5*(v(o1p)-v(o1n))'
E1N    e1n  0    VOL='vrefn-0.5*(v(o1p)-v(o1n))'
R1P    e1p  n1p  1G
R1N    e1n  n1n  1G
EC1    vc1  0    VOL='(v(o1p)+v(o1n))/2-shift1'
RC1    vc1  xd1.cmc  10Meg

* ------------------------------------------------------------------------
* Differential loop, P2 network
* ------------------------------------------------------------------------
* Summing node: B1 and one B2 bank (12 pF each) and A1, C0, B3, B4
* lumped (6 pF), behind their bottom-plate switches. The top plates of
* each bank are shorted side to side in P2 by a 50 um transmission gate,
* so the banks carry no common mode.
XD2    a2n  a2p  o2p  o2n  vcm  d2ib  ph0  ph1  ph1  ph0  vdda  0  ota2
ID2    d2ib 0    5u
VI2P   a2p  n2p  DC 0 AC 0.5
VI2N   a2n  n2n  DC 0 AC 0.5 180
C2IP   n2p  o2p  12p
C2IN   n2n  o2n  12p
C2GP   n2p  0    0.25p
C2GN   n2n  0    0.25p
R2BP   n2p  b2p  500
R2BN   n2n  b2n  500
C2BP   b2p  l2bp 12p
C2BN   b2n  l2bn 12p
X2BN   l2bp ph1  l2bn 0     sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
X2BP   l2bp ph0  l2bn vdda  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
R2CP   n2p  c2p  500
R2CN   n2n  c2n  500
C2CP   c2p  l2cp 12p
C2CN   c2n  l2cn 12p
X2CN   l2cp ph1  l2cn 0     sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
X2CP   l2cp ph0  l2cn vdda  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
R2SP   n2p  s2p  1k
R2SN   n2n  s2n  1k
C2SP   s2p  l2s  6p
C2SN   s2n  l2s  6p
R2LB   l2bp vcm  1G
R2LC   l2cp vcm  1G
R2LS   l2s  0    1G
C2KP   o2p  0    10f
C2KN   o2n  0    10f
E2P    e2p  0    VOL='vrefn+0.5*(v(o2p)-v(o2n))'
E2N    e2n  0    VOL='vrefn-0.5*(v(o2p)-v(o2n))'
R2P    e2p  n2p  1G
R2N    e2n  n2n  1G
EC2    vc2  0    VOL='(v(o2p)+v(o2n))/2-shift2'
RC2    vc2  xd2.cmc  10Meg

* ------------------------------------------------------------------------
* DC gain over the output swing
* ------------------------------------------------------------------------
* Each probe carries XD2's P2 network with its servo offset by VOD, so the
* DC loop holds the differential output at VOD. XD2 gives the 0 V level.
* RC reaches the CMC node of XOTA through the flattened name xota.cmc.
.subckt swing_probe ap an op on vcm ph1 ph0 vdd vod=0
XOTA   an   ap   op   on   vcm  ib  ph0  ph1  ph1  ph0  vdd  0  ota2
IB     ib   0    5u
VIP    ap   np   DC 0 AC 0.5
VIN    an   nn   DC 0 AC 0.5 180
CIP    np   op   12p
CIN    nn   on   12p
CGP    np   0    0.25p
CGN    nn   0    0.25p
RBP    np   bp   500
RBN    nn   bn   500
CBP    bp   lbp  12p
CBN    bn   lbn  12p
XBN    lbp  ph1  lbn  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
XBP    lbp  ph0  lbn  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
RCP    np   cp   500
RCN    nn   cn   500
CCP    cp   lcp  12p
CCN    cn   lcn  12p
XCN    lcp  ph1  lcn  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
XCP    lcp  ph0  lcn  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=67u  ps=84u
RSP    np   sp   1k
RSN    nn   sn   1k
CSP    sp   ls   6p
CSN    sn   ls   6p
RLB    lbp  vcm  1G
RLC    lcp  vcm  1G
RLS    ls   0    1G
CKP    op   0    10f
CKN    on   0    10f
EP     ep   0    VOL='vrefn+0.5*(v(op)-v(on)-vod)'
EN     en   0    VOL='vrefn-0.5*(v(op)-v(on)-vod)'
RP     ep   np   1G
RN     en   nn   1G
EC     vc   0    VOL='(v(op)+v(on))/2-shift2'
RC     vc   xota.cmc  10Meg
.ends swing_probe

XM300  am300p  am300n  om300p  om300n  vcm  ph1  ph0  vdda  swing_probe  vod=-0.3
XM150  am150p  am150n  om150p  om150n  vcm  ph1  ph0  vdda  swing_probe  vod=-0.15
XP150  ap150p  ap150n  op150p  op150n  vcm  ph1  ph0  vdda  swing_probe  vod=0.15
XP300  ap300p  ap300n  op300p  op300n  vcm  ph1  ph0  vdda  swing_probe  vod=0.3

* ------------------------------------------------------------------------
* Common-mode loop, A_cm with CMC driven
* ------------------------------------------------------------------------
XA1    g3n  g3p  o3p  o3n  vcm  a1ib  ph1  ph0  ph0  ph1  vdda  0  ota2
IA1    a1ib 0    5u
C3IP   g3p  o3p  12p
C3IN   g3n  o3n  12p
C3GP   g3p  0    0.25p
C3GN   g3n  0    0.25p
X3BPN  o3p  ph1  b3p  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=20.4p  pd=134u ps=168u
X3BPP  o3p  ph0  b3p  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=20.4p  pd=134u ps=168u
X3BNN  o3n  ph1  b3n  0     sg13_lv_nmos  w=100u l=0.13u  ng=20  ad=17p   as=20.4p  pd=134u ps=168u
X3BNP  o3n  ph0  b3n  vdda  sg13_lv_pmos  w=100u l=0.13u  ng=20  ad=17p   as=20.4p  pd=134u ps=168u
C3BP   b3p  r3   24p
C3BN   b3n  r3   24p
R3R    r3   vrefn  50
E3P    e3p  0    VOL='vrefn+0.5*(v(o3p)-v(o3n))'
E3N    e3n  0    VOL='vrefn-0.5*(v(o3p)-v(o3n))'
R3P    e3p  g3p  1G
R3N    e3n  g3n  1G
EC3    vc3  0    VOL='(v(o3p)+v(o3n))/2-shift1'
VX3    vc3  xa1.cmc  DC 0 AC 1

XA2    g4n  g4p  o4p  o4n  vcm  a2ib  ph0  ph1  ph1  ph0  vdda  0  ota2
IA2    a2ib 0    5u
C4IP   g4p  o4p  12p
C4IN   g4n  o4n  12p
C4GP   g4p  0    30p
C4GN   g4n  0    30p
C4KP   o4p  0    10f
C4KN   o4n  0    10f
E4P    e4p  0    VOL='vrefn+0.5*(v(o4p)-v(o4n))'
E4N    e4n  0    VOL='vrefn-0.5*(v(o4p)-v(o4n))'
R4P    e4p  g4p  1G
R4N    e4n  g4n  1G
EC4    vc4  0    VOL='(v(o4p)+v(o4n))/2-shift2'
VX4    vc4  xa2.cmc  DC 0 AC 1

* ------------------------------------------------------------------------
* Common-mode loop, beta_cm with the outputs driven
* ------------------------------------------------------------------------
XB1    vrefn  vrefn  o5p  o5n  vcm  b1ib  ph1  ph0  ph0  ph1  vdda  0  ota2
IB1    b1ib 0    5u
VO5P   o5p  0    DC {vcmref} AC 1
VO5N   o5n  0    DC {vcmref} AC 1
VC5    vc5  0    {vcmref-shift1}
RC5    vc5  xb1.cmc  10Meg

XB2    vrefn  vrefn  o6p  o6n  vcm  b2ib  ph0  ph1  ph1  ph0  vdda  0  ota2
IB2    b2ib 0    5u
VO6P   o6p  0    DC {vcmref} AC 1
VO6N   o6n  0    DC {vcmref} AC 1
VC6    vc6  0    {vcmref-shift2}
RC6    vc6  xb2.cmc  10Meg

* The held instances have cap-only nodes, and without a shunt the
* operating point fails at -40 C and falls back to a transient op.
.option rshunt=1e12

.control
set units=degrees

* CMFB settling
tran 1n 14u
meas tran cmc_p1 avg v(xs.cmc) from=13.291u to=13.448u
meas tran cmc_p2 avg v(xs.cmc) from=13.468u to=13.625u
let socm = (v(sop)+v(son))/2
let vsup = 0
let vref = 0
meas tran ocm avg socm from=13.291u to=13.646u
meas tran ivdd avg i(vdds) from=13.291u to=13.646u
meas tran vsup avg v(vdds) from=13.291u to=13.646u
meas tran vref avg v(vcms) from=13.291u to=13.646u
if vsup < 0.9 | vref < 0.5
  echo "ota2_ac: settling measures failed"
  quit 1
end
let cm_tran_mv = 1000*abs(ocm - vref)
let power_uw = -1e6*vsup*(ivdd + 5u)
let shift_p1 = ocm - cmc_p1
let shift_p2 = ocm - cmc_p2
set sh1 = $&shift_p1
set sh2 = $&shift_p2
set cmtran = $&cm_tran_mv
set power = $&power_uw
set vcmref = $&vref

* hold CMC at the settled values
alterparam shift1 = $sh1
alterparam shift2 = $sh2
reset

* operating point, input and common-mode checks
* A failed operating point falls back to a transient op, which leaves the
* servos unsettled and the inputs far from VREFN. Input leakage into the
* 1G feeds lifts them by about 0.1 V at ff_m40C_1v32.
op
let inerr = vector(4)
let inerr[0] = abs((v(a1p)+v(a1n))/2 - v(vrefn))
let inerr[1] = abs((v(a2p)+v(a2n))/2 - v(vrefn))
let inerr[2] = abs((v(g3p)+v(g3n))/2 - v(vrefn))
let inerr[3] = abs((v(g4p)+v(g4n))/2 - v(vrefn))
if vecmax(inerr) > 0.15
  echo "ota2_ac: held inputs more than 150 mV from VREFN"
  quit 1
end
let errs = vector(5)
let errs[0] = $cmtran
let errs[1] = 1000*abs((v(o1p)+v(o1n))/2 - $vcmref)
let errs[2] = 1000*abs((v(o2p)+v(o2n))/2 - $vcmref)
let errs[3] = 1000*abs((v(o3p)+v(o3n))/2 - $vcmref)
let errs[4] = 1000*abs((v(o4p)+v(o4n))/2 - $vcmref)
let cm_err_mv = vecmax(errs)
print cm_err_mv
if cm_err_mv > 10
  echo "ota2_ac: output common mode off VCM by more than 10 mV"
  quit 1
end

* output levels of the swing probes
let voderr = vector(5)
let voderr[0] = 1000*abs(v(om300p)-v(om300n)+0.3)
let voderr[1] = 1000*abs(v(om150p)-v(om150n)+0.15)
let voderr[2] = 1000*abs(v(o2p)-v(o2n))
let voderr[3] = 1000*abs(v(op150p)-v(op150n)-0.15)
let voderr[4] = 1000*abs(v(op300p)-v(op300n)-0.3)
let vod_err_mv = vecmax(voderr)
let swcm = vector(4)
let swcm[0] = 1000*abs((v(om300p)+v(om300n))/2 - $vcmref)
let swcm[1] = 1000*abs((v(om150p)+v(om150n))/2 - $vcmref)
let swcm[2] = 1000*abs((v(op150p)+v(op150n))/2 - $vcmref)
let swcm[3] = 1000*abs((v(op300p)+v(op300n))/2 - $vcmref)
let swing_cm_mv = vecmax(swcm)
print vod_err_mv swing_cm_mv
if vod_err_mv > 3
  print voderr
  echo "ota2_ac: a swing probe output more than 3 mV off its level"
  quit 1
end
if swing_cm_mv > 10
  print swcm
  echo "ota2_ac: a swing probe common mode off VCM by more than 10 mV"
  quit 1
end

* loop gains
ac dec 40 10 10g
let t1 = -(v(n1p)-v(n1n))/(v(a1p)-v(a1n))
let t2 = -(v(n2p)-v(n2n))/(v(a2p)-v(a2n))
let a2 = (v(o2p)-v(o2n))/(v(a2p)-v(a2n))
let a1 = (v(o1p)-v(o1n))/(v(a1p)-v(a1n))
let tc1 = -((v(o3p)+v(o3n))/2)/v(xa1.cmc)*(v(xb1.cmc)/((v(o5p)+v(o5n))/2))
let tc2 = -((v(o4p)+v(o4n))/2)/v(xa2.cmc)*(v(xb2.cmc)/((v(o6p)+v(o6n))/2))
let mt1 = mag(t1)
let mt2 = mag(t2)
let ma2 = mag(a2)
let ma1 = mag(a1)
let mc1 = mag(tc1)
let mc2 = mag(tc2)
let pt1 = 180 + cph(t1)
let pt2 = 180 + cph(t2)
let pc1 = 180 + cph(tc1)
let pc2 = 180 + cph(tc2)

let f_p1 = 0
let f_p2 = 0
let f_c1 = 0
let f_c2 = 0
let f_u1 = 0
let f_u2 = 0
meas ac f_p1 when mt1=1 fall=1
meas ac f_p2 when mt2=1 fall=1
meas ac f_c1 when mc1=1 fall=1
meas ac f_c2 when mc2=1 fall=1
meas ac f_u2 when ma2=1 fall=1
meas ac f_u1 when ma1=1 fall=1
if f_p1 = 0 | f_p2 = 0 | f_c1 = 0 | f_c2 = 0 | f_u1 = 0 | f_u2 = 0
  echo "ota2_ac: a crossover was not found"
  quit 1
end
set fp1 = $&f_p1
set fp2 = $&f_p2
set fc1 = $&f_c1
set fc2 = $&f_c2
meas ac pm_p1 find pt1 at=$fp1
meas ac pm_p2 find pt2 at=$fp2
meas ac cm_pm_p1 find pc1 at=$fc1
meas ac cm_pm_p2 find pc2 at=$fc2
let dc_gain_db = db(ma2[0])

* DC gain over the output swing, first AC point
let am300 = mag((v(om300p)-v(om300n))/(v(am300p)-v(am300n)))
let am150 = mag((v(om150p)-v(om150n))/(v(am150p)-v(am150n)))
let ap150 = mag((v(op150p)-v(op150n))/(v(ap150p)-v(ap150n)))
let ap300 = mag((v(op300p)-v(op300n))/(v(ap300p)-v(ap300n)))
let gain_m300_db = db(am300[0])
let gain_m150_db = db(am150[0])
let gain_p150_db = db(ap150[0])
let gain_p300_db = db(ap300[0])
let gains = vector(5)
let gains[0] = gain_m300_db
let gains[1] = gain_m150_db
let gains[2] = dc_gain_db
let gains[3] = gain_p150_db
let gains[4] = gain_p300_db
let gain_swing_db = vecmin(gains)

let ugf_mhz = f_u2/1e6
let ugf_p1_mhz = f_u1/1e6
* single-pole estimates from the loop crossovers, 150 ns of each phase
let settle_p2_pct = 100*exp(-2*pi*f_p2*150n)
let settle_p1_pct = 100*exp(-2*pi*f_p1*150n)
let pm_deg = min(pm_p1, pm_p2)
let cm_pm_deg = min(cm_pm_p1, cm_pm_p2)
let power_uw = $power
print pm_p1 pm_p2 pm_deg
print cm_pm_p1 cm_pm_p2 cm_pm_deg
print dc_gain_db ugf_mhz ugf_p1_mhz settle_p2_pct settle_p1_pct
print gain_m300_db gain_m150_db gain_p150_db gain_p300_db gain_swing_db
print power_uw
rusage time
.endc
.end
