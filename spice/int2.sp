* ------------------------------------------------------------------------
* int2.sp   Second integrator, banks, DAC and output register
* ------------------------------------------------------------------------

.include ota2.sp
.include register.sp

.subckt int2 V1P V1N XP XN VREFP VREFN D RST_N Y GPP GPN GNP GNN WP WN VCM IBIAS
+ P1 P1N P1E P2 P2N P2E P1A P1AN P1B P1BN P2A P2AN P2B P2BN VDD VSS

* ------------------------------------------------------------------------
* Output register, takes D at the end of P1, shows it as P2 rises
* ------------------------------------------------------------------------
XREG  D  P1  P1N  P2  P2N  RST_N  Y  YB  VDD  VSS  register

* ------------------------------------------------------------------------
* DAC gating, read by int1 and B4
* ------------------------------------------------------------------------
* GPP = NAND(P2, Y), GPN = NOR(P2N, Y), GNP = NAND(P2, YB), GNN = NOR(P2N, YB)
XGPPN1  GPP      P2   GPP_MID  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGPPN2  GPP_MID  Y    VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGPPP1  GPP      P2   VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGPPP2  GPP      Y    VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGNPN1  GNP      P2   GNP_MID  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGNPN2  GNP_MID  YB   VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGNPP1  GNP      P2   VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGNPP2  GNP      YB   VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGPNP1  GPN_MID  P2N  VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGPNP2  GPN      Y    GPN_MID  VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGPNN1  GPN      P2N  VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGPNN2  GPN      Y    VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGNNP1  GNN_MID  P2N  VDD      VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGNNP2  GNN      YB   GNN_MID  VDD  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XGNNN1  GNN      P2N  VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XGNNN2  GNN      YB   VSS      VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------
* Shared bottom plates
* ------------------------------------------------------------------------
* Every capacitor of a side shares BP or BN. P1E joins them to VREFN and
* P2E to the virtual ground. A bank that holds has both plates floating,
* so its charge stays put while the shared node moves.
XBP  BP  P1E  VREFN  VSS  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u
XBN  BN  P1E  VREFN  VSS  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u
XTP  BP  P2E  VGP    VSS  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u
XTN  BN  P2E  VGN    VSS  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u

* ------------------------------------------------------------------------
* A1, 1.8 pF, samples v1
* ------------------------------------------------------------------------
XSA1PN  V1P   P1   LA1P  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSA1PP  V1P   P1N  LA1P  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSA1NN  V1N   P1   LA1N  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSA1NP  V1N   P1N  LA1N  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSA1SN  LA1P  P2   LA1N  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSA1SP  LA1P  P2N  LA1N  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XCA1P  BP  LA1P  cap_cmim  w=34.6u  l=34.6u
XCA1N  BN  LA1N  cap_cmim  w=34.6u  l=34.6u

* ------------------------------------------------------------------------
* C0, 1.2 pF, delayed feed-forward of x
* ------------------------------------------------------------------------
XSC0PN  XP    P1   LC0P  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSC0PP  XP    P1N  LC0P  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSC0NN  XN    P1   LC0N  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSC0NP  XN    P1N  LC0N  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSC0SN  LC0P  P2   LC0N  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XSC0SP  LC0P  P2N  LC0N  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XCC0P  BP  LC0P  cap_cmim  w=28.25u  l=28.25u
XCC0N  BN  LC0N  cap_cmim  w=28.25u  l=28.25u

* ------------------------------------------------------------------------
* B1 bank, 11.99 pF, +w[n-1] on every clock
* ------------------------------------------------------------------------
* One unit a side is 0.26 um narrower, 17.4 fF of area and perimeter, so
* that B1 sits about 0.15% under B2 and the zero pair lies near 18.5 kHz.
* Every bank's P1 gates are 100 um, because both devices run near threshold
* at ss_m40C_1v08 and 50 um gates left the plates 6e-4 of full scale behind
* w. Wider P2 shorts moved the step record away from its equation.
XSB1PN  WP    P1   LB1P  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB1PP  WP    P1N  LB1P  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB1NN  WN    P1   LB1N  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB1NP  WN    P1N  LB1N  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB1SN  LB1P  P2   LB1N  VSS  sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XSB1SP  LB1P  P2N  LB1N  VDD  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XCB1P1  BP  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P2  BP  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P3  BP  LB1P  cap_cmim  w=44.68u  l=44.68u
XCB1P4  BP  LB1P  cap_cmim  w=44.42u  l=44.68u
XCB1N1  BN  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N2  BN  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N3  BN  LB1N  cap_cmim  w=44.68u  l=44.68u
XCB1N4  BN  LB1N  cap_cmim  w=44.42u  l=44.68u

* ------------------------------------------------------------------------
* B2 bank a, 12 pF, samples -w on even P1, transfers on odd P2
* ------------------------------------------------------------------------
* P1A gates 100 um, as the B1 bank's
XSB2APN  WN     P1A   LB2AP  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2APP  WN     P1AN  LB2AP  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2ANN  WP     P1A   LB2AN  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2ANP  WP     P1AN  LB2AN  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2ASN  LB2AP  P2B   LB2AN  VSS  sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XSB2ASP  LB2AP  P2BN  LB2AN  VDD  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XC2AP1  BP  LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP2  BP  LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP3  BP  LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AP4  BP  LB2AP  cap_cmim  w=44.68u  l=44.68u
XC2AN1  BN  LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN2  BN  LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN3  BN  LB2AN  cap_cmim  w=44.68u  l=44.68u
XC2AN4  BN  LB2AN  cap_cmim  w=44.68u  l=44.68u

* ------------------------------------------------------------------------
* B2 bank b, 12 pF, samples -w on odd P1, transfers on even P2
* ------------------------------------------------------------------------
XSB2BPN  WN     P1B   LB2BP  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2BPP  WN     P1BN  LB2BP  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2BNN  WP     P1B   LB2BN  VSS  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2BNP  WP     P1BN  LB2BN  VDD  sg13_lv_pmos  w=100u  l=0.13u  ng=20  ad=17p  as=18.7p  pd=106.8u  ps=117.48u
XSB2BSN  LB2BP  P2A   LB2BN  VSS  sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XSB2BSP  LB2BP  P2AN  LB2BN  VDD  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XC2BP1  BP  LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP2  BP  LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP3  BP  LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BP4  BP  LB2BP  cap_cmim  w=44.68u  l=44.68u
XC2BN1  BN  LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN2  BN  LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN3  BN  LB2BN  cap_cmim  w=44.68u  l=44.68u
XC2BN4  BN  LB2BN  cap_cmim  w=44.68u  l=44.68u

* ------------------------------------------------------------------------
* B3, 1.8 pF, plates follow the register
* ------------------------------------------------------------------------
XD3PP  LB3P  YB  VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD3PN  LB3P  YB  VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD3NP  LB3N  Y   VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XD3NN  LB3N  Y   VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XCB3P  BP  LB3P  cap_cmim  w=34.6u  l=34.6u
XCB3N  BN  LB3N  cap_cmim  w=34.6u  l=34.6u

* ------------------------------------------------------------------------
* B4, 1.2 pF, shorted in P1, DAC level in P2
* ------------------------------------------------------------------------
* The plates sit at VREFP and VREFN after each P2, so the P1 short
* leaves both exactly at VCM without a VCM switch.
XSB4SN  LB4P  P1   LB4N   VSS  sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XSB4SP  LB4P  P1N  LB4N   VDD  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XD4PP   LB4P  GPP  VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
XD4PN   LB4P  GPN  VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
XD4NP   LB4N  GNP  VREFP  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
XD4NN   LB4N  GNN  VREFN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
XCB4P  BP  LB4P  cap_cmim  w=28.25u  l=28.25u
XCB4N  BN  LB4N  cap_cmim  w=28.25u  l=28.25u

* ------------------------------------------------------------------------
* Integrating capacitors, 12 pF a side
* ------------------------------------------------------------------------
XIP1  VGP  WP  cap_cmim  w=44.68u  l=44.68u
XIP2  VGP  WP  cap_cmim  w=44.68u  l=44.68u
XIP3  VGP  WP  cap_cmim  w=44.68u  l=44.68u
XIP4  VGP  WP  cap_cmim  w=44.68u  l=44.68u
XIN1  VGN  WN  cap_cmim  w=44.68u  l=44.68u
XIN2  VGN  WN  cap_cmim  w=44.68u  l=44.68u
XIN3  VGN  WN  cap_cmim  w=44.68u  l=44.68u
XIN4  VGN  WN  cap_cmim  w=44.68u  l=44.68u

* ------------------------------------------------------------------------
* Virtual-ground and output reset, as in int1
* ------------------------------------------------------------------------
XRSIN  RSTB  RST_N  VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
XRSIP  RSTB  RST_N  VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
XRSP   VGP   RSTB   VREFN  VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSN   VGN   RSTB   VREFN  VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSON  WP    RSTB   WN     VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u
XRSOP  WP    RST_N  WN     VDD  sg13_lv_pmos  w=10u   l=0.13u  ng=2  ad=1.7p   as=3.4p   pd=10.68u  ps=21.36u

* ------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------
XOTA  VGN  VGP  WP  WN  VCM  IBIAS  P1  P1N  P2  P2N  VDD  VSS  ota2

* wire loads
CW1   BP     VSS  150f
CW2   BN     VSS  150f
CW3   LB1P   VSS  40f
CW4   LB1N   VSS  40f
CW5   LB2AP  VSS  40f
CW6   LB2AN  VSS  40f
CW7   LB2BP  VSS  40f
CW8   LB2BN  VSS  40f
CW9   Y      VSS  30f
CW10  YB     VSS  30f
CW11  GPP    VSS  20f
CW12  GPN    VSS  20f
CW13  GNP    VSS  20f
CW14  GNN    VSS  20f

.ends int2
