* ------------------------------------------------------------------------
* ota2.sp   Folded cascode OTA of int2, switched-capacitor CMFB
* ------------------------------------------------------------------------

.subckt ota2 INP INN OUTP OUTN VCM IBIAS P1 P1N P2 P2N VDD VSS

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* reference diode, 5 uA sunk by the bias block
XMB0   IBIAS  IBIAS  VDD   VDD  sg13_lv_pmos  w=12u  l=1u    ng=1  ad=4.08p  as=4.08p  pd=24.7u  ps=24.7u   ; wide, so the PMOS sources run near weak inversion

* CMFB reference, scaled replica of a fold sink and its cascode, 5 uA
* At half this current the common-mode error spread over 16 mV across the
* corners, against 10 mV here.
XMB1   VBN    IBIAS  VDD   VDD  sg13_lv_pmos  w=12u  l=1u    ng=1  ad=4.08p  as=4.08p  pd=24.7u  ps=24.7u
XMB7   VBN    VBC    VBX   VSS  sg13_lv_nmos  w=10.8u l=4u   ng=2  ad=1.84p  as=2.75p  pd=12.2u  ps=18.3u   ; cascode gives the sink replica the fold node's VDS
XMB2   VBX    VBN    VSS   VSS  sg13_lv_nmos  w=8.1u  l=2.5u ng=1  ad=2.75p  as=2.75p  pd=16.9u  ps=16.9u   ; replica of the sinks, tuned to the needed CMC over the corners

* replica cascode gate, 1.25 uA
XMB3   VBC    IBIAS  VDD   VDD  sg13_lv_pmos  w=3u   l=1u    ng=1  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMB4   VBC    VBC    VSS   VSS  sg13_lv_nmos  w=0.5u l=8u    ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; puts the replica drain near the boosted fold nodes

* PMOS cascode gate
XMB5   VBP    VBN    VSS   VSS  sg13_lv_nmos  w=4.1u l=2.5u  ng=1  ad=1.39p  as=1.39p  pd=8.8u   ps=8.8u
XMB6   VBP    VBP    VDD   VDD  sg13_lv_pmos  w=0.8u l=1u    ng=1  ad=0.27p  as=0.27p  pd=2.28u  ps=2.28u   ; top sources 20 to 30 mV over VDSAT, the rest of the headroom goes to the cascodes

* ------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------
* tail, 120 uA
* The pair's gm sets int2's settling in P2, so the tail takes 20 uA from
* the top sources. The sinks keep 80 uA, and ota2's power rises by about 1%.
XM0    TAIL   IBIAS  VDD   VDD  sg13_lv_pmos  w=288u l=1u    ng=24 ad=49p    as=51p    pd=296u   ps=321u    ; fingers as wide as XMB0, 18 um fingers mirrored 12% low

* input pair, near weak inversion for a high gm/Id at 105 C
* The wells sit on the tail, which lowers the threshold and leaves the
* tail room at the 0.3 V input common mode and at ss_m40C_1v08.
XM1    FN     INP    TAIL  TAIL sg13_lv_pmos  w=320u l=0.4u  ng=32 ad=27.2p  as=28.9p  pd=337u   ps=358u
XM2    FP     INN    TAIL  TAIL sg13_lv_pmos  w=320u l=0.4u  ng=32 ad=27.2p  as=28.9p  pd=337u   ps=358u

* ------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------
* fold sinks, 80 uA, gate driven by the CMFB
XM3    FP     CMC    VSS   VSS  sg13_lv_nmos  w=104u l=2.5u  ng=8  ad=17.7p  as=19.8p  pd=113u   ps=126u    ; long L, the NMOS output conductance limits the DC gain
XM4    FN     CMC    VSS   VSS  sg13_lv_nmos  w=104u l=2.5u  ng=8  ad=17.7p  as=19.8p  pd=113u   ps=126u

* NMOS cascodes
XM5    OUTP   GP     FP    VSS  sg13_lv_nmos  w=16u  l=1u    ng=4  ad=2.72p  as=3.81p  pd=19.4u  ps=27.1u   ; small, so the booster loop stays fast
XM6    OUTN   GN     FN    VSS  sg13_lv_nmos  w=16u  l=1u    ng=4  ad=2.72p  as=3.81p  pd=19.4u  ps=27.1u

* cascode boosters
* The NMOS sinks have an Early voltage near 2 V even at long L, so their
* cascodes are regulated. Each booster also sets its fold node at its own
* VGS, 0.2 to 0.3 V over the corners.
XM11   GP     FP     VSS   VSS  sg13_lv_nmos  w=12u  l=2u    ng=2  ad=2.04p  as=3.06p  pd=15.4u  ps=23.1u
XM12   GN     FN     VSS   VSS  sg13_lv_nmos  w=12u  l=2u    ng=2  ad=2.04p  as=3.06p  pd=15.4u  ps=23.1u
XM13   GP     IBIAS  VDD   VDD  sg13_lv_pmos  w=3.6u l=1u    ng=1  ad=1.22p  as=1.22p  pd=7.88u  ps=7.88u   ; 1.5 uA
XM14   GN     IBIAS  VDD   VDD  sg13_lv_pmos  w=3.6u l=1u    ng=1  ad=1.22p  as=1.22p  pd=7.88u  ps=7.88u

* PMOS cascodes
XM7    OUTP   VBP    SP    VDD  sg13_lv_pmos  w=80u  l=1u    ng=8  ad=13.6p  as=15.3p  pd=82.7u  ps=103u    ; low VDSAT, the output at 0.75 V leaves 0.33 V for it and the source at 1.08 V
XM8    OUTN   VBP    SN    VDD  sg13_lv_pmos  w=80u  l=1u    ng=8  ad=13.6p  as=15.3p  pd=82.7u  ps=103u

* top sources, 20 uA
XM9    SP     IBIAS  VDD   VDD  sg13_lv_pmos  w=48u  l=1u    ng=4  ad=8.16p  as=10.2p  pd=49.4u  ps=73.7u   ; wide for a VDSAT of 0.17 V at ss and 105 C
XM10   SN     IBIAS  VDD   VDD  sg13_lv_pmos  w=48u  l=1u    ng=4  ad=8.16p  as=10.2p  pd=49.4u  ps=73.7u

* ------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------
* Cc senses the output common mode onto CMC at all times. Cs is charged
* to VCM - VBN in P2 and joins Cc in P1, so CMC settles at VBN with the
* outputs at VCM. Both Cs share one bottom plate. Every switch is a small
* transmission gate, which is enough for 100 fF even at ss and -40 C
* because the refresh needs no full settling in one clock.
XCCP   OUTP   CMC    cap_cmim  w=11.5u  l=11.5u
XCCN   OUTN   CMC    cap_cmim  w=11.5u  l=11.5u
XCSP   CSTP   CSB    cap_cmim  w=8.2u   l=8.2u
XCSN   CSTN   CSB    cap_cmim  w=8.2u   l=8.2u

* Cs to the outputs and CMC in P1
XS1N   OUTP   P1     CSTP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS1P   OUTP   P1N    CSTP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2N   OUTN   P1     CSTN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2P   OUTN   P1N    CSTN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3N   CMC    P1     CSB   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3P   CMC    P1N    CSB   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* Cs to VCM and VBN in P2
XS5N   VCM    P2     CSTP  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5P   VCM    P2N    CSTP  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6N   VCM    P2     CSTN  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6P   VCM    P2N    CSTN  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS7N   VBN    P2     CSB   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS7P   VBN    P2N    CSB   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* wire loads
CW1    INP    VSS  150f
CW2    INN    VSS  150f
CW3    OUTP   VSS  150f
CW4    OUTN   VSS  150f
CW5    CMC    VSS  10f
CW6    FP     VSS  10f
CW7    FN     VSS  10f

.ends ota2
