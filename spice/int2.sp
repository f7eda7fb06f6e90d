* ------------------------------------------------------------------------
* int2.sp   Second integrator, banks, DAC and output register
* ------------------------------------------------------------------------
* Charges into the virtual ground in P2 of clock n, normalised to Ci2:
*   A1 v1[n-1], C0 x[n-1], B1 w[n-1], -B2 w[n-2], -B4 y[n-1] and
*   -B3 (y[n-1] - y[n-2]).
* B1 samples w on every P1. B2 uses two banks that alternate, each sampling
* on its own P1 (crossed, for the sign) and holding for one clock before its
* transfer. The B3 plates follow the register at all times, so the charge
* they move is the change of y between the P1 and P2 samples. Mid-rail
* plates are shorted side to side in P2 in place of a VCM switch, which
* gives the same differential charge and none in common mode.

.include bootswitch.sp
.include ota2.sp

.subckt int2 V1P V1N XP XN VREFP VREFN D CAP RST_N Y YB WP WN VCM IBIAS
+ P1 P1E P2 P2E P1A P1B P2A P2B VDD VSS

* ------------------------------------------------------------------------
* Output register, y[n-1] for the DACs and DOUT
* ------------------------------------------------------------------------
XREG   YQ   YQN  CAP  D    RST_N  VDD  VSS  sg13g2_dfrbp_1
XBY    Y    YQ   VDD  VSS  sg13g2_buf_2
XBYB   YB   YQN  VDD  VSS  sg13g2_buf_2

* ------------------------------------------------------------------------
* Local phase logic
* ------------------------------------------------------------------------
XP1N   P1N  P1   VDD  VSS  sg13g2_inv_1
XGPP   GPP  P2   Y    VDD  VSS  sg13g2_nand2_1
XGPN   GPN  P2   YB   VDD  VSS  sg13g2_and2_1
XGNP   GNP  P2   YB   VDD  VSS  sg13g2_nand2_1
XGNN   GNN  P2   Y    VDD  VSS  sg13g2_and2_1

* ------------------------------------------------------------------------
* A1 path, 1.8 pF, samples v1
* ------------------------------------------------------------------------
XSA1P  V1P   LA1P  P1   VDD  VSS  bootswitch
XSA1N  V1N   LA1N  P1   VDD  VSS  bootswitch
XSA1S  LA1P  LA1N  P2   VDD  VSS  bootswitch
XCA1P  RA1P  LA1P  cap_cmim  w=34.6u  l=34.6u
XCA1N  RA1N  LA1N  cap_cmim  w=34.6u  l=34.6u
XBA1P  RA1P  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBA1N  RA1N  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTA1P  RA1P  P2E   VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTA1N  RA1N  P2E   VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* C0 path, 1.2 pF, delayed feed-forward of x
* ------------------------------------------------------------------------
XSC0P  XP    LC0P  P1   VDD  VSS  bootswitch
XSC0N  XN    LC0N  P1   VDD  VSS  bootswitch
XSC0S  LC0P  LC0N  P2   VDD  VSS  bootswitch
XCC0P  RC0P  LC0P  cap_cmim  w=28.25u  l=28.25u
XCC0N  RC0N  LC0N  cap_cmim  w=28.25u  l=28.25u
XBC0P  RC0P  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBC0N  RC0N  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTC0P  RC0P  P2E   VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTC0N  RC0N  P2E   VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* B1 bank, 12 pF, +w[n-1] on every clock
* ------------------------------------------------------------------------
XSB1P  WP    LB1P  P1   VDD  VSS  bootswitch
XSB1N  WN    LB1N  P1   VDD  VSS  bootswitch
XSB1S  LB1P  LB1N  P2   VDD  VSS  bootswitch
XCB1P1 RB1P  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P2 RB1P  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P3 RB1P  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P4 RB1P  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1N1 RB1N  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N2 RB1N  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N3 RB1N  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N4 RB1N  LB1N  cap_cmim  w=44.68u  l=44.68u
XBB1P  RB1P  P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u   ; 12 pF settles in a few ns
XBB1N  RB1N  P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XTB1P  RB1P  P2E   VGP  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u   ; well below the OTA's own time constant
XTB1N  RB1N  P2E   VGN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u

* ------------------------------------------------------------------------
* B2 bank a, 12 pF, samples -w on even P1, transfers on odd P2
* ------------------------------------------------------------------------
XSB2AP WN    LB2AP  P1A  VDD  VSS  bootswitch
XSB2AN WP    LB2AN  P1A  VDD  VSS  bootswitch
XSB2AS LB2AP LB2AN  P2B  VDD  VSS  bootswitch
XC2AP1 RB2AP LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP2 RB2AP LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP3 RB2AP LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP4 RB2AP LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AN1 RB2AN LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN2 RB2AN LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN3 RB2AN LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN4 RB2AN LB2AN  cap_cmim  w=44.68u  l=44.68u
XBB2AP RB2AP P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u   ; grounds again while holding, a no-op
XBB2AN RB2AN P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XTB2AP RB2AP P2B   VGP  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XTB2AN RB2AN P2B   VGN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u

* ------------------------------------------------------------------------
* B2 bank b, 12 pF, samples -w on odd P1, transfers on even P2
* ------------------------------------------------------------------------
XSB2BP WN    LB2BP  P1B  VDD  VSS  bootswitch
XSB2BN WP    LB2BN  P1B  VDD  VSS  bootswitch
XSB2BS LB2BP LB2BN  P2A  VDD  VSS  bootswitch
XC2BP1 RB2BP LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP2 RB2BP LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP3 RB2BP LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP4 RB2BP LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BN1 RB2BN LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN2 RB2BN LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN3 RB2BN LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN4 RB2BN LB2BN  cap_cmim  w=44.68u  l=44.68u
XBB2BP RB2BP P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XBB2BN RB2BN P1E   VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XTB2BP RB2BP P2A   VGP  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u
XTB2BN RB2BN P2A   VGN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.58p  as=0.96p  pd=4.58u  ps=7.16u

* ------------------------------------------------------------------------
* B3, 1.8 pF, plates follow the register
* ------------------------------------------------------------------------
XD3PP  LB3P  YB   VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD3PN  LB3P  YB   VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD3NP  LB3N  Y    VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD3NN  LB3N  Y    VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XCB3P  RB3P  LB3P  cap_cmim  w=34.6u  l=34.6u
XCB3N  RB3N  LB3N  cap_cmim  w=34.6u  l=34.6u
XBB3P  RB3P  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XBB3N  RB3N  P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTB3P  RB3P  P2E   VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XTB3N  RB3N  P2E   VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* B4, two 0.6 pF halves with opposite P1 levels, DAC level in P2
* ------------------------------------------------------------------------
* The opposite P1 levels cancel the constant charge that either half alone
* would add, and neither half needs a mid-rail switch.
XD4APH LB4AP P1N  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4APP LB4AP GPP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4APN LB4AP GPN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4BPL LB4BP P1   VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4BPP LB4BP GPP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4BPN LB4BP GPN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4ANL LB4AN P1   VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4ANP LB4AN GNP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4ANN LB4AN GNN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XD4BNH LB4BN P1N  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4BNP LB4BN GNP  VREFP  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XD4BNN LB4BN GNN  VREFN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XC4AP  RB4AP LB4AP  cap_cmim  w=19.95u  l=19.95u
XC4BP  RB4BP LB4BP  cap_cmim  w=19.95u  l=19.95u
XC4AN  RB4AN LB4AN  cap_cmim  w=19.95u  l=19.95u
XC4BN  RB4BN LB4BN  cap_cmim  w=19.95u  l=19.95u
XB4AP  RB4AP P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB4BP  RB4BP P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB4AN  RB4AN P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB4BN  RB4BN P1E   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XT4AP  RB4AP P2E   VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XT4BP  RB4BP P2E   VGP  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XT4AN  RB4AN P2E   VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XT4BN  RB4BN P2E   VGN  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* Integrating capacitors, 12 pF a side
* ------------------------------------------------------------------------
XIP1   VGP  WP   cap_cmim  w=44.68u  l=44.68u
XIP2   VGP  WP   cap_cmim  w=44.68u  l=44.68u
XIP3   VGP  WP   cap_cmim  w=44.68u  l=44.68u
XIP4   VGP  WP   cap_cmim  w=44.68u  l=44.68u
XIN1   VGN  WN   cap_cmim  w=44.68u  l=44.68u
XIN2   VGN  WN   cap_cmim  w=44.68u  l=44.68u
XIN3   VGN  WN   cap_cmim  w=44.68u  l=44.68u
XIN4   VGN  WN   cap_cmim  w=44.68u  l=44.68u

* ------------------------------------------------------------------------
* Virtual-ground and output reset, as in int1
* ------------------------------------------------------------------------
XRSI   RSTB  RST_N  VDD  VSS  sg13g2_inv_1
XRSP   VGP   RSTB   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XRSN   VGN   RSTB   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XRSO   WP   WN    RSTB  VDD  VSS  bootswitch

* ------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------
XOTA   VGN  VGP  WP   WN   VCM  IBIAS  P1  P2  VDD  VSS  ota2

* wire loads
* Virtual-ground and output wiring is counted in the amplifier file.
CW1    LB1P  VSS  40f
CW2    LB1N  VSS  40f
CW3    LB2AP VSS  40f
CW4    LB2AN VSS  40f
CW5    LB2BP VSS  40f
CW6    LB2BN VSS  40f
CW7    Y     VSS  60f
CW8    YB    VSS  60f

.ends int2
