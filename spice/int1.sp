* ------------------------------------------------------------------------
* int1.sp   First integrator, split sampling capacitor
* ------------------------------------------------------------------------

.include ota1.sp

.subckt int1 XP XN VREFP VREFN GPP GPN GNP GNN V1P V1N VCM IBIAS RST_N
+ P1 P1N P1E P2 P2N P2E VDD VSS

* ------------------------------------------------------------------------
* Input sampling, P1
* ------------------------------------------------------------------------
XSPN  XP  P1   LP  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSPP  XP  P1N  LP  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSNN  XN  P1   LN  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSNP  XN  P1N  LN  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u

* ------------------------------------------------------------------------
* DAC levels, P2, gated in int2
* ------------------------------------------------------------------------
XDPP  LP  GPP  VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XDPN  LP  GPN  VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XDNP  LN  GNP  VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XDNN  LN  GNN  VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ------------------------------------------------------------------------
* Sampling halves, 0.75 pF each
* ------------------------------------------------------------------------
XCP1  BP  LP  cap_cmim  w=22.3u  l=22.3u
XCP2  BP  LP  cap_cmim  w=22.3u  l=22.3u
XCN1  BN  LN  cap_cmim  w=22.3u  l=22.3u
XCN2  BN  LN  cap_cmim  w=22.3u  l=22.3u

* shared bottom plates
XBP  BP  P1E  VREFN  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XBN  BN  P1E  VREFN  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XTP  BP  P2E  VGP    VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XTN  BN  P2E  VGN    VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u

* ------------------------------------------------------------------------
* Integrating capacitors, 15 pF a side
* ------------------------------------------------------------------------
XIP1  VGP  V1P  cap_cmim  w=50u  l=50u
XIP2  VGP  V1P  cap_cmim  w=50u  l=50u
XIP3  VGP  V1P  cap_cmim  w=50u  l=50u
XIP4  VGP  V1P  cap_cmim  w=50u  l=50u
XIN1  VGN  V1N  cap_cmim  w=50u  l=50u
XIN2  VGN  V1N  cap_cmim  w=50u  l=50u
XIN3  VGN  V1N  cap_cmim  w=50u  l=50u
XIN4  VGN  V1N  cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------
* Virtual-ground and output reset
* ------------------------------------------------------------------------
* While RST_N is low the virtual grounds are held at VREFN, their operating
* common mode, and the outputs are shorted, so the CMFB settles before the
* clock runs and the integrator starts from zero.
XRSIN  RSTB  RST_N  VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
XRSIP  RSTB  RST_N  VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
XRSP   VGP   RSTB   VREFN  VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSN   VGN   RSTB   VREFN  VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSON  V1P   RSTB   V1N    VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSOP  V1P   RST_N  V1N    VDD  sg13_lv_pmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u

* ------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------
XOTA  VGN  VGP  V1P  V1N  VCM  IBIAS  P1  P1N  P2  P2N  VDD  VSS  ota1

* wire loads
CW1  LP  VSS  30f
CW2  LN  VSS  30f
CW3  BP  VSS  30f
CW4  BN  VSS  30f

.ends int1
