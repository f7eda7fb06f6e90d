* ------------------------------------------------------------------------
* ota2.sp   Folded cascode OTA of int2, switched-capacitor CMFB
* ------------------------------------------------------------------------

.subckt ota2 INP INN OUTP OUTN VCM IBIAS P1 P2 VDD VSS

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* reference diode, 5 uA sunk by the bias block
XMB0   IBIAS  IBIAS  VDD   VDD  sg13_lv_pmos  w=4u   l=1u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   ; wide, so the PMOS sources run at low VDSAT

* CMFB reference, scaled replica of a fold sink and its cascode
XMB1   VBN    IBIAS  VDD   VDD  sg13_lv_pmos  w=4u   l=1u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMB7   VBN    VBC    VBX   VSS  sg13_lv_nmos  w=10.8u l=4u   ng=1  ad=3.67p  as=3.67p  pd=22.3u  ps=22.3u   ; cascode gives the sink replica the fold node's VDS
XMB2   VBX    VBN    VSS   VSS  sg13_lv_nmos  w=7.4u l=2.5u  ng=1  ad=2.52p  as=2.52p  pd=15.5u  ps=15.5u   ; replica of the sinks, tuned to the needed CMC over the corners

* replica cascode gate
XMB3   VBC    IBIAS  VDD   VDD  sg13_lv_pmos  w=4u   l=1u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMB4   VBC    VBC    VSS   VSS  sg13_lv_nmos  w=1u   l=4u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; puts the replica drain near the boosted fold nodes

* PMOS cascode gate
XMB5   VBP    VBN    VSS   VSS  sg13_lv_nmos  w=7.4u l=2.5u  ng=1  ad=2.52p  as=2.52p  pd=15.5u  ps=15.5u
XMB6   VBP    VBP    VDD   VDD  sg13_lv_pmos  w=1u   l=1u     ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; keeps the top sources out of triode

* ------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------
* tail, 120 uA
XM0    TAIL   IBIAS  VDD   VDD  sg13_lv_pmos  w=96u  l=1u    ng=16 ad=16.3p  as=17.4p  pd=103u   ps=110u

* input pair, body at VDD, which raises the tail and leaves room for the fold nodes
XM1    FN     INP    TAIL  VDD  sg13_lv_pmos  w=192u l=0.8u  ng=16 ad=32.6p  as=34.7p  pd=206u   ps=220u    ; near weak inversion, 1 mS at 60 uA, long L for the fold node
XM2    FP     INN    TAIL  VDD  sg13_lv_pmos  w=192u l=0.8u  ng=16 ad=32.6p  as=34.7p  pd=206u   ps=220u

* ------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------
* fold sinks, 92 uA, gate driven by the CMFB
XM3    FP     CMC    VSS   VSS  sg13_lv_nmos  w=120u l=2.5u  ng=12 ad=20.4p  as=22.1p  pd=130u   ps=141u    ; long L, the NMOS output conductance limits the DC gain
XM4    FN     CMC    VSS   VSS  sg13_lv_nmos  w=120u l=2.5u  ng=12 ad=20.4p  as=22.1p  pd=130u   ps=141u

* NMOS cascodes
XM5    OUTP   GP     FP    VSS  sg13_lv_nmos  w=16u  l=1u    ng=4  ad=2.72p  as=3.81p  pd=19.4u  ps=27.1u   ; small, so the booster loop stays fast
XM6    OUTN   GN     FN    VSS  sg13_lv_nmos  w=16u  l=1u    ng=4  ad=2.72p  as=3.81p  pd=19.4u  ps=27.1u

* cascode boosters
* The NMOS sinks have an Early voltage near 2 V even at long L, so their
* cascodes are regulated. Each booster also sets its fold node at its own
* VGS, about 0.25 V.
XM11   GP     FP     VSS   VSS  sg13_lv_nmos  w=12u  l=2u    ng=2  ad=2.04p  as=3.06p  pd=15.4u  ps=23.1u
XM12   GN     FN     VSS   VSS  sg13_lv_nmos  w=12u  l=2u    ng=2  ad=2.04p  as=3.06p  pd=15.4u  ps=23.1u
XM13   GP     IBIAS  VDD   VDD  sg13_lv_pmos  w=2u   l=1u    ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; 2.5 uA
XM14   GN     IBIAS  VDD   VDD  sg13_lv_pmos  w=2u   l=1u    ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* PMOS cascodes
XM7    OUTP   VBP    SP    VDD  sg13_lv_pmos  w=64u  l=1u    ng=8  ad=10.9p  as=12.2p  pd=72.6u  ps=81.6u   ; low VDSAT, 0.48 V shared with the source at 1.08 V
XM8    OUTN   VBP    SN    VDD  sg13_lv_pmos  w=64u  l=1u    ng=8  ad=10.9p  as=12.2p  pd=72.6u  ps=81.6u

* top sources, 33 uA
XM9    SP     IBIAS  VDD   VDD  sg13_lv_pmos  w=28u  l=1u    ng=4  ad=4.76p  as=5.95p  pd=32.7u  ps=40.9u
XM10   SN     IBIAS  VDD   VDD  sg13_lv_pmos  w=28u  l=1u    ng=4  ad=4.76p  as=5.95p  pd=32.7u  ps=40.9u

* ------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------
* Cc senses the output common mode onto CMC at all times. Cs is charged
* to VCM - VBN in P2 and joins Cc in P1, so CMC settles at VBN with the
* outputs at VCM. Every switch is a small transmission gate, which is
* enough for 100 fF even at ss and -40 C because the refresh needs no
* full settling in one clock.
XIP1   P1B    P1     VDD   VSS  sg13g2_inv_1
XIP2   P2B    P2     VDD   VSS  sg13g2_inv_1

XCCP   OUTP   CMC    cap_cmim  w=11.5u  l=11.5u
XCCN   OUTN   CMC    cap_cmim  w=11.5u  l=11.5u
XCSP   CSTP   CSBP   cap_cmim  w=8.2u   l=8.2u
XCSN   CSTN   CSBN   cap_cmim  w=8.2u   l=8.2u

* Cs to the outputs and CMC in P1
XS1N   OUTP   P1     CSTP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS1P   OUTP   P1B    CSTP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2N   OUTN   P1     CSTN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2P   OUTN   P1B    CSTN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3N   CMC    P1     CSBP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3P   CMC    P1B    CSBP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4N   CMC    P1     CSBN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4P   CMC    P1B    CSBN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* Cs to VCM and VBN in P2
XS5N   VCM    P2     CSTP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5P   VCM    P2B    CSTP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6N   VCM    P2     CSTN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6P   VCM    P2B    CSTN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS7N   VBN    P2     CSBP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS7P   VBN    P2B    CSBP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS8N   VBN    P2     CSBN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS8P   VBN    P2B    CSBN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* wire loads
CW1    INP    VSS  150f
CW2    INN    VSS  150f
CW3    OUTP   VSS  150f
CW4    OUTN   VSS  150f
CW5    CMC    VSS  10f
CW6    FP     VSS  10f
CW7    FN     VSS  10f

.ends ota2
