* ------------------------------------------------------------------------
* comparator.sp   Double-tail latched comparator with SR output latch
* ------------------------------------------------------------------------

.subckt comparator INP INN P2 P2N Q QB VDD VSS

* ========================================================================
* Input stage
* ========================================================================

* P2N and P2 clock the comparator directly. It evaluates from the end of
* P2 and resets in P2.

* tail
XM1      tail      P2N       VSS       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u

* input pair
XM2      dp        INP       tail      VSS  sg13_lv_nmos  w=4u    l=1u     ng=2  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u   ; 4 um2 for offset at 0.6 V common mode
XM3      dn        INN       tail      VSS  sg13_lv_nmos  w=4u    l=1u     ng=2  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u   ; 4 um2 for offset at 0.6 V common mode

* precharge
XM4      dp        P2N       VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.58u  ps=1.58u
XM5      dn        P2N       VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.58u  ps=1.58u

* ========================================================================
* Latch stage
* ========================================================================

* tail
XM6      head      P2        VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=2  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u

* cross-coupled pair
XM7      outp      outn      head      VDD  sg13_lv_pmos  w=1u    l=0.2u   ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XM8      outn      outp      head      VDD  sg13_lv_pmos  w=1u    l=0.2u   ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XM9      outp      outn      VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.2u   ng=1  ad=0.15p  as=0.15p  pd=1.58u  ps=1.58u
XM10     outn      outp      VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.2u   ng=1  ad=0.15p  as=0.15p  pd=1.58u  ps=1.58u

* release devices
XM11     outp      dp        VSS       VSS  sg13_lv_nmos  w=1u    l=0.2u   ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XM12     outn      dn        VSS       VSS  sg13_lv_nmos  w=1u    l=0.2u   ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ========================================================================
* Output latch
* ========================================================================

* Both latch outputs sit low in reset, so the NOR pair holds the last decision.
XI1      Q         outn      QB        VDD  VSS  sg13g2_nor2_1
XI2      QB        outp      Q         VDD  VSS  sg13g2_nor2_1

* wire loads
C1       dp        VSS  5f
C2       dn        VSS  5f
C3       outp      VSS  5f
C4       outn      VSS  5f
C5       Q         VSS  10f
C6       QB        VSS  10f

.ends comparator
