* ------------------------------------------------------------------------
* bias.sp   Bias mirror from the bench current
* ------------------------------------------------------------------------

.subckt bias IBIAS IB1 IB2 VDD VSS

* reference diode, 10 uA in
XMD    IBIAS  IBIAS  VSS  VSS  sg13_lv_nmos  w=4u  l=2u  ng=2  ad=0.64p  as=0.96p  pd=4.64u  ps=7u     ; long L for output resistance

* 5 uA sinks for ota1 and ota2
XM1    IB1    IBIAS  VSS  VSS  sg13_lv_nmos  w=2u  l=2u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XM2    IB2    IBIAS  VSS  VSS  sg13_lv_nmos  w=2u  l=2u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u

* wire loads
CW1    IBIAS  VSS  20f
CW2    IB1    VSS  30f
CW3    IB2    VSS  30f

.ends bias
