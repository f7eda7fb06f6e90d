ota1_ac: first OTA loop gain, common-mode loop, gain, noise, slew and power

* ------------------------------------------------------------------------
* ota1_ac.sp   Loop gains and figures of the first OTA
* ------------------------------------------------------------------------
* XT runs clocked from a supply ramp with int1's networks until the CMFB
* settles. The voltage across its sense capacitors (output common mode less
* CMC) at the end of P1 and of P2 is then held on the CMC node of XA1 and
* XA2, copies with the P1 and the P2 network, through a 2 Mohm bench
* element. CMC itself is not forced, because the output common mode moves
* by volts per mV of CMC and would then follow tran tolerance and gate
* leakage rather than the CMFB.
*
* Loop gains: a series source in the INP lead (Middlebrook voltage
* injection) keeps every capacitor in place, T = -v(fb)/v(pin)
* differentially. The OTA input is a gate of under 1 pF against about
* 16.6 pF at the feedback node, so the error is a few % of T. The
* common-mode loop is driven at CMC through 1 F, and the source current
* is taken with the outputs free (iA) and shorted in AC (iB), T = iA/iB - 1.

.include ../spice/ota1.sp
.include ../spice/bias.sp

.param per=354.31n
.param t0=2u
.param vrefn=0.3
.param tstep={t0+40*per+per/2+20n}
.param tend={tstep+per/2-30n}

* ------------------------------------------------------------------------
* Supplies, references, bias
* ------------------------------------------------------------------------
VDDT   vddt   0  PWL(0 0 1u {vdd})
VDD    vdd    0  {vdd}
VCMS   vcms   0  0.6
RCM    vcms   vcm  10
VRNS   vrns   0  {vrefn}
RRN    vrns   vrefn  10

IB1    vdd    ibt  10u
XB1    ibt    ib1  ib2  vdd  0  bias
IB2    vdd    iba  10u
XB2    iba    ib3  ib4  vdd  0  bias
RIB4   vdd    ib4  50k
VIBT   ib1    ibx  0

* ------------------------------------------------------------------------
* Clocked copy
* ------------------------------------------------------------------------
* clock phases, 165 ns each, finite edges, 100 ohm source
VP1    p1s    0  PULSE(0 {vdd} {t0} 1n 1n 165n {per})
VP2    p2s    0  PULSE(0 {vdd} {t0+per/2} 1n 1n 165n {per})
VP1N   p1ns   0  PULSE({vdd} 0 {t0} 1n 1n 165n {per})
VP2N   p2ns   0  PULSE({vdd} 0 {t0+per/2} 1n 1n 165n {per})
RP1    p1s    p1  100
RP2    p2s    p2  100
RP1N   p1ns   p1n  100
RP2N   p2ns   p2n  100
VRST   rsts   0  PWL(0 {vdd} 3u {vdd} 3.01u 0)
RRST   rsts   rst  1k

XT     inp  inn  outp  outn  vcm  ibx  p1  p1n  p2  p2n  vddt  0  ota1

* integrating capacitors, 15 pF
XCIP   inn    outp   cap_cmim  w=100u  l=100u
XCIN   inp    outn   cap_cmim  w=100u  l=100u

* inputs held at VREFN while the supply ramps
XRP    inp    rst  vrefn  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XRN    inn    rst  vrefn  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* sampling capacitors 1.5 pF, on the inputs in P2, low-impedance drive
VLP    lp     0  PWL(0 0.6 {tstep} 0.6 {tstep+2n} 1.1)
VLN    ln     0  PWL(0 0.6 {tstep} 0.6 {tstep+2n} 0.1)
XCSP   rp     lp     cap_cmim  w=31.6u  l=31.6u
XCSN   rn     ln     cap_cmim  w=31.6u  l=31.6u
XBP    rp     p1  vrefn  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBN    rn     p1  vrefn  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTP    rp     p2  inn  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTN    rn     p2  inp  0  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
CIP    inp    0  40f
CIN    inn    0  40f

* int2's A1 sampling network, 1.8 pF, on the outputs in P1
XSAPN  outp   p1   lap   0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XSAPP  outp   p1n  lap   vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XSANN  outn   p1   lan   0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XSANP  outn   p1n  lan   vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XSASN  lap    p2   lan   0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XSASP  lap    p2n  lan   vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XCAP   rap    lap    cap_cmim  w=34.6u  l=34.6u
XCAN   ran    lan    cap_cmim  w=34.6u  l=34.6u
XBAP   rap    p1  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XBAN   ran    p1  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XTAP   rap    p2  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XTAN   ran    p2  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
COP    outp   0  140f
CON    outn   0  140f

* ------------------------------------------------------------------------
* Held copies, P1 network (XA1) and P2 network (XA2)
* ------------------------------------------------------------------------
* held copies stay unpowered during the transient, which they would only slow down
VDDH   vddh   0  0
VCMH   vcmh   0  0
VHI    hi     vddh  0
VLO    lo     0  0
RHI    hi     hic  100
RLO    lo     loc  100

* CMC hold: the sense capacitor voltage settled in XT
VCC1   vcc1   0  0.2
VCC2   vcc2   0  0.2
BH1    h1     0  V = 0.5*(v(o1p)+v(o1n)) - v(vcc1)
BH2    h2     0  V = 0.5*(v(o2p)+v(o2n)) - v(vcc2)
RH1    h1     xa1.cmc  2e6
RH2    h2     xa2.cmc  2e6

* common-mode injection, connected by 1 F only for that analysis
VX1    x1     0  DC 0 AC 0
VX2    x2     0  DC 0 AC 0
CX1    x1     xa1.cmc  1e-18
CX2    x2     xa2.cmc  1e-18

* DC servo holding the differential output at vtarget, negligible above 1 kHz
VTGT   tgt    0  0
BSV1P  s1p    0  V = {vrefn} - 0.5*(v(o1p)-v(o1n)-v(tgt))
BSV1N  s1n    0  V = {vrefn} + 0.5*(v(o1p)-v(o1n)-v(tgt))
BSV2P  s2p    0  V = {vrefn} - 0.5*(v(o2p)-v(o2n)-v(tgt))
BSV2N  s2n    0  V = {vrefn} + 0.5*(v(o2p)-v(o2n)-v(tgt))
RS1P   s1p    f1p  1e8  noisy=0
RS1N   s1n    f1n  1e8  noisy=0
RS2P   s2p    f2p  1e8  noisy=0
RS2N   s2n    f2n  1e8  noisy=0

* loop injection, INP lead
VJ1    g1p    f1p  DC 0 AC 0
VJ2    g2p    f2p  DC 0 AC 0

XA1    g1p  f1n  o1p  o1n  vcmh  ib2  hic  loc  loc  hic  vddh  0  ota1
XA2    g2p  f2n  o2p  o2n  vcmh  ib3  loc  hic  hic  loc  vddh  0  ota1

* P1: wiring on the inputs, A1 capacitor through its transmission gate on the outputs
XCI1P  f1n    o1p    cap_cmim  w=100u  l=100u
XCI1N  f1p    o1n    cap_cmim  w=100u  l=100u
C1FP   f1p    0  40f
C1FN   f1n    0  40f
X1APN  o1p    hic  a1p   0     sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
X1APP  o1p    loc  a1p   vddh  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
X1ANN  o1n    hic  a1n   0     sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
X1ANP  o1n    loc  a1n   vddh  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=2.4p  pd=13.4u  ps=20.1u
XC1AP  r1p    a1p    cap_cmim  w=34.6u  l=34.6u
XC1AN  r1n    a1n    cap_cmim  w=34.6u  l=34.6u
X1BP   r1p    hic  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
X1BN   r1n    hic  vrefn  0  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
C1OP   o1p    0  140f
C1ON   o1n    0  140f
C1BP   o1p    0  1e-18
C1BN   o1n    0  1e-18

* P2: sampling capacitor on the inputs, wiring and open switch on the outputs
XCI2P  f2n    o2p    cap_cmim  w=100u  l=100u
XCI2N  f2p    o2n    cap_cmim  w=100u  l=100u
XC2SP  f2p    0      cap_cmim  w=31.6u  l=31.6u
XC2SN  f2n    0      cap_cmim  w=31.6u  l=31.6u

* switched-capacitor resistance 1/(fs Cs) of int1's input, noiseless, in the noise analysis only
RSC1P  f1p    vrefn  1e15  noisy=0
RSC1N  f1n    vrefn  1e15  noisy=0
C2FP   f2p    0  40f
C2FN   f2n    0  40f
C2OP   o2p    0  150f
C2ON   o2n    0  150f
C2BP   o2p    0  1e-18
C2BN   o2n    0  1e-18

* ------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------
* The plates and the held copies have nodes reached only through
* capacitors or off switches. Without a shunt the operating point fails at
* -40 C and silently falls back to a transient op.
.option rshunt=1e12
.tran 1n {tend} 0 2n
.control
run
let vsup = v(vddt)[length(v(vddt))-1]

* settled CMC at the end of P1 of clock 40 and of P2 of clock 39
let per = 354.31e-9
let tp1 = 2e-6 + 40*per + 160e-9
let tp2 = tp1 - per/2
let ta = tp1 - per
let tb = tp1 + 180e-9
let vc1 = -1
let vc2 = -1
let cmt1 = -1
let cmt2 = -1
meas tran vc1 find v(xt.cmc) at=$&tp1
meas tran vc2 find v(xt.cmc) at=$&tp2
let cmo = (v(outp) + v(outn))/2
meas tran cmt1 find cmo at=$&tp1
meas tran cmt2 find cmo at=$&tp2

* supply power over one settled clock, IBIAS excluded
let iavg = -1
let ibavg = -1
meas tran iavg avg i(vddt) from=$&ta to=$&tp1
meas tran ibavg avg i(vibt) from=$&ta to=$&tp1

* slew, steepest differential slope back towards the final value
let vod = v(outp) - v(outn)
let dvod = deriv(vod)
let tpk = -1
let vodpk = -1
let srmin = 1
meas tran vodpk max vod from=$&tp1 to=$&tb
let v98 = 0.98*vodpk
meas tran tpk when vod=$&v98 fall=1 td=$&tp1
meas tran srmin min dvod from=$&tpk to=$&tb
if vc1 < 0 | vc2 < 0 | iavg = -1 | tpk < 0 | srmin > 0
  echo "ERROR: transient measures failed"
  quit 1
end
let power = 1e6*vsup*(ibavg - iavg)
let slew = -srmin/1e6
set power = "$&power"
set slew = "$&slew"

* hold the sense capacitors of the copies at their settled voltage
let vcc1 = cmt1 - vc1
let vcc2 = cmt2 - vc2
alter vcc1 dc = $&vcc1
alter vcc2 dc = $&vcc2
alter vddh dc = $&vsup
alter vcmh dc = 0.6
* The held copies' servo loops can take more than the default 100 DC
* iterations. Without more, the extracted ota1 at ff_m40C_1v32 failed gmin
* and source stepping under the modulator's tolerances and fell back to a
* transient op that left the held inputs off VREFN.
option itl1=1000
op

* A failed operating point falls back to a transient op, which leaves the
* servo unsettled and the inputs far from VREFN.
let inerr = vector(4)
let inerr[0] = abs(v(f1p) - v(vrefn))
let inerr[1] = abs(v(f1n) - v(vrefn))
let inerr[2] = abs(v(f2p) - v(vrefn))
let inerr[3] = abs(v(f2n) - v(vrefn))
if vecmax(inerr) > 0.05
  echo "ERROR: held inputs more than 50 mV from VREFN"
  quit 1
end

let cm1 = (v(o1p) + v(o1n))/2 - v(vcmh)
let cm2 = (v(o2p) + v(o2n))/2 - v(vcmh)
let cmerr = 1000*max(abs(cm1), abs(cm2))
if abs(cm1) > abs(cm2)
  let cmerr = 1000*cm1
else
  let cmerr = 1000*cm2
end
set cmerr = "$&cmerr"
echo "cm_err_mv = $&cmerr"

if abs(cmerr) > 10
  echo "ERROR: output common mode more than 10 mV from VCM"
  quit 1
end

* differential loop, injection in the INP lead
alter vj1 acmag = 1
alter vj2 acmag = 1
ac dec 40 1 1e9
let t1 = -(v(f1p) - v(f1n))/(v(g1p) - v(f1n))
let a1 = (v(o1p) - v(o1n))/(v(g1p) - v(f1n))
let t2 = -(v(f2p) - v(f2n))/(v(g2p) - v(f2n))
let a2 = (v(o2p) - v(o2n))/(v(g2p) - v(f2n))
let t1db = db(t1)
let t2db = db(t2)
let a1db = db(a1)
let a2db = db(a2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let fu1 = -1
let fu2 = -1
let fa1 = -1
let fa2 = -1
meas ac fu1 when t1db=0
meas ac fu2 when t2db=0
meas ac fa1 when a1db=0
meas ac fa2 when a2db=0
if fu1 < 0 | fu2 < 0 | fa1 < 0 | fa2 < 0
  echo "ERROR: differential crossover not found"
  quit 1
end
meas ac ph1 find t1ph at=$&fu1
meas ac ph2 find t2ph at=$&fu2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let gain = a1db[0]
let ugf = fa1/1e6
if fa2 < fa1
  let ugf = fa2/1e6
end
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
set ugf = "$&ugf"
set fa1 = "$&fa1"
set fa2 = "$&fa2"
set fu1 = "$&fu1"
set fu2 = "$&fu2"
set pm1 = "$&pm1"
set pm2 = "$&pm2"
set pm = "$&pm"
set gain = "$&gain"
set acplot = "$curplot"

* common-mode loop, outputs free then shorted
alter vj1 acmag = 0
alter vj2 acmag = 0
alter cx1 = 1
alter cx2 = 1
alter vx1 acmag = 1
alter vx2 acmag = 1
ac dec 40 1 1e9
let ia1 = i(vx1)
let ia2 = i(vx2)
set iaplot = "$curplot"
alter c1bp = 1
alter c1bn = 1
alter c2bp = 1
alter c2bn = 1
ac dec 40 1 1e9
let tc1 = {$iaplot}.ia1/i(vx1) - 1
let tc2 = {$iaplot}.ia2/i(vx2) - 1
let tc1db = db(tc1)
let tc2db = db(tc2)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
let fc1 = -1
let fc2 = -1
meas ac fc1 when tc1db=0
meas ac fc2 when tc2db=0
if fc1 < 0 | fc2 < 0
  echo "ERROR: common-mode crossover not found"
  quit 1
end
meas ac phc1 find tc1ph at=$&fc1
meas ac phc2 find tc2ph at=$&fc2
let cmpm1 = 180 + phc1
let cmpm2 = 180 + phc2
let cmpm = cmpm1
if cmpm2 < cmpm1
  let cmpm = cmpm2
end
let cmdc1 = tc1db[0]
set cmpm1 = "$&cmpm1"
set cmpm2 = "$&cmpm2"
set cmpm = "$&cmpm"
set fc1 = "$&fc1"
set fc2 = "$&fc2"
set cmdc1 = "$&cmdc1"
alter c1bp = 1e-18
alter c1bn = 1e-18
alter c2bp = 1e-18
alter c2bn = 1e-18
alter vx1 acmag = 0
alter vx2 acmag = 0
alter cx1 = 1e-18
alter cx2 = 1e-18

* gain at the ends of the output swing
alter vj1 acmag = 1
alter vtgt dc = 0.3
ac dec 10 1 10
let gp = db((v(o1p) - v(o1n))/(v(g1p) - v(f1n)))
let gsp = gp[0]
set gsp = "$&gsp"
alter vtgt dc = -0.3
ac dec 10 1 10
let gn = db((v(o1p) - v(o1n))/(v(g1p) - v(f1n)))
let gsn = gn[0]
alter vtgt dc = 0
let gsw = $gsp
if gsn < $gsp
  let gsw = gsn
end
set gsw = "$&gsw"

* input noise, 20 Hz to 24 kHz, first with capacitors alone
noise v(o1p, o1n) vj1 dec 40 20 24k
let noisecap = 1e6*inoise_total
set noisecap = "$&noisecap"
alter rsc1p = 236e3
alter rsc1n = 236e3
noise v(o1p, o1n) vj1 dec 40 20 24k

let noise = 1e6*inoise_total
set noise = "$&noise"

echo "ugf_mhz = $ugf"
echo "ugf_p1_hz = $fa1"
echo "ugf_p2_hz = $fa2"
echo "loop_ugf_p1_hz = $fu1"
echo "loop_ugf_p2_hz = $fu2"
echo "pm_p1 = $pm1"
echo "pm_p2 = $pm2"
echo "pm_deg = $pm"
echo "cm_ugf_p1_hz = $fc1"
echo "cm_ugf_p2_hz = $fc2"
echo "cm_loop_dc_db = $cmdc1"
echo "cm_pm_p1 = $cmpm1"
echo "cm_pm_p2 = $cmpm2"
echo "cm_pm_deg = $cmpm"
echo "dc_gain_db = $gain"
echo "dc_gain_swing_db = $gsw"
echo "slew_v_per_us = $slew"
echo "power_uw = $power"
echo "noise_uv = $noise"
echo "noise_cap_only_uv = $noisecap"
rusage time
.endc
.end
