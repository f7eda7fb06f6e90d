* ------------------------------------------------------------------------
* bootswitch.sp   Bootstrapped NMOS sampling switch, constant Vgs
* ------------------------------------------------------------------------
* A is the tracked terminal. While CK is high the gate sits at V(A) + VDD,
* so the switch passes mid-rail levels at ss and -40 C. Every device sees
* at most VDD between its terminals once the boost capacitor is charged.

.subckt bootswitch A B CK VDD VSS

* clock inverse
XINV   CKB  CK   VDD  VSS  sg13g2_inv_1

* main switch
XMS    A    G    B    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; 12 pF to 0.1% in 70 ns at ss_m40C_1v08, and a small turn-off kick

* boost capacitor, charged to VDD while off
XCB    TOP  BOT  cap_cmim  w=14u  l=14u                                                               ; 0.3 pF against about 60 fF of gate load
XMBOT  BOT  CKB  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMTOP  TOP  G    VDD  TOP  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; well tied to TOP, which rises above VDD

* gate discharge, cascoded against 2 VDD
XMGC   G    VDD  GMID VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMGD   GMID CKB  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* boost path while on
XMIN   A    G    BOT  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMTG   G    Z    TOP  TOP  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* control of the boost path gate
XMZU   Z    CK   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMZC   Z    CK   BOT  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; pulls Z low first, as BOT starts at VSS
XMZG   Z    G    BOT  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; then Z tracks A in full

* wire loads
CW1    G    VSS  8f
CW2    TOP  VSS  6f
CW3    BOT  VSS  6f
CW4    Z    VSS  2f
CW5    CKB  VSS  2f

.ends bootswitch
