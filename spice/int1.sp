* ------------------------------------------------------------------------
* int1.sp   First integrator, split sampling capacitor
* ------------------------------------------------------------------------
* Each side samples the input on two 0.75 pF halves in parallel and
* transfers the whole 1.5 pF against the DAC level into Ci1 = 15 pF, so
* A0 = B0 = 0.1 are set by one capacitor pair. The series (half-charge)
* connection was not used because it halves the DAC weight, see the design
* notes.

.include bootswitch.sp
.include ota1.sp

.subckt int1 XP XN VREFP VREFN Y YB V1P V1N VCM IBIAS RST_N P1 P1E P2 P2E VDD VSS

* ------------------------------------------------------------------------
* Input sampling, P1
* ------------------------------------------------------------------------
XSIP   XP   LP   P1   VDD  VSS  bootswitch
XSIN   XN   LN   P1   VDD  VSS  bootswitch

* ------------------------------------------------------------------------
* DAC levels, P2, from the output register
* ------------------------------------------------------------------------
XGPP   GPP  P2   Y    VDD  VSS  sg13g2_nand2_1
XGPN   GPN  P2   YB   VDD  VSS  sg13g2_and2_1
XGNP   GNP  P2   YB   VDD  VSS  sg13g2_nand2_1
XGNN   GNN  P2   Y    VDD  VSS  sg13g2_and2_1

XDPP   LP   GPP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XDPN   LP   GPN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XDNP   LN   GNP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XDNN   LN   GNN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* Sampling halves, 0.75 pF each, top plate towards the OTA
* ------------------------------------------------------------------------
XCP1   RP1  LP   cap_cmim  w=22.3u  l=22.3u
XCP2   RP2  LP   cap_cmim  w=22.3u  l=22.3u
XCN1   RN1  LN   cap_cmim  w=22.3u  l=22.3u
XCN2   RN2  LN   cap_cmim  w=22.3u  l=22.3u

* bottom-plate switches: VSS on P1E, virtual ground on P2E
XBP1   RP1  P1E  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBP2   RP2  P1E  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBN1   RN1  P1E  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBN2   RN2  P1E  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTP1   RP1  P2E  VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTP2   RP2  P2E  VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTN1   RN1  P2E  VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTN2   RN2  P2E  VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* Integrating capacitors, 15 pF a side
* ------------------------------------------------------------------------
XIP1   VGP  V1P  cap_cmim  w=50u  l=50u
XIP2   VGP  V1P  cap_cmim  w=50u  l=50u
XIP3   VGP  V1P  cap_cmim  w=50u  l=50u
XIP4   VGP  V1P  cap_cmim  w=50u  l=50u
XIN1   VGN  V1N  cap_cmim  w=50u  l=50u
XIN2   VGN  V1N  cap_cmim  w=50u  l=50u
XIN3   VGN  V1N  cap_cmim  w=50u  l=50u
XIN4   VGN  V1N  cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------
* Virtual-ground and output reset
* ------------------------------------------------------------------------
* The outputs rise to VCM with the supply and lift the floating virtual
* grounds with them through the integrating capacitors. While RST_N is low
* the virtual grounds are held at VSS, where their common mode settles in
* operation, and the outputs are shorted together, so the amplifier, open
* loop with both inputs grounded, cannot charge its capacitors to a rail.
XRSI   RSTB  RST_N  VDD  VSS  sg13g2_inv_1
XRSP   VGP   RSTB   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XRSN   VGN   RSTB   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XRSO   V1P  V1N   RSTB  VDD  VSS  bootswitch

* ------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------
XOTA   VGN  VGP  V1P  V1N  VCM  IBIAS  P1  P2  VDD  VSS  ota1

* wire loads
* Virtual-ground and output wiring is counted in the amplifier file.
CW1    LP   VSS  30f
CW2    LN   VSS  30f
CW3    RP1  VSS  15f
CW4    RP2  VSS  15f
CW5    RN1  VSS  15f
CW6    RN2  VSS  15f

.ends int1
