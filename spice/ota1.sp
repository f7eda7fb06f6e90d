* ------------------------------------------------------------------------
* ota1.sp   Folded-cascode OTA, switched-capacitor CMFB
* ------------------------------------------------------------------------
* The CMFB reference VREF is a replica of the sink gate voltage, because
* the switched-capacitor loop is proportional. Any difference between VREF
* and the gate voltage the sinks need appears one to one as output common
* mode error.

.subckt ota1 INP INN OUTP OUTN VCM IBIAS P1 P2 VDD VSS

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* IBIAS self-cascode diode, 5 uA in; its gate also biases the cascodes
XMRA   RA     IBIAS  VDD    VDD    sg13_lv_pmos  w=16u     l=4u    ng=4  ad=2.4p   as=3.2p   pd=21.6u  ps=28.8u   ; long L for flicker and matching
XMRB   IBIAS  IBIAS  RA     RA     sg13_lv_pmos  w=32u     l=0.4u  ng=4  ad=4.8p   as=6.4p   pd=38u    ps=51u     ; 20x the W/L of XMRA, keeps it saturated

* sink replica, sets the CMFB reference
XMVP   VREF   IBIAS  VDD    VDD    sg13_lv_pmos  w=3.2u    l=4u    ng=1  ad=0.6p   as=0.6p   pd=6.8u   ps=6.8u    ; 1 uA
XMVN   VREF   VREF   VSS    VSS    sg13_lv_nmos  w=1.5u    l=6u    ng=1  ad=0.4p   as=0.4p   pd=3.6u   ps=3.6u    ; tuned so VREF matches the sink gate

* NMOS cascode gate
XMZP   BCN    IBIAS  VDD    VDD    sg13_lv_pmos  w=3.2u    l=4u    ng=1  ad=0.6p   as=0.6p   pd=6.8u   ps=6.8u    ; 1 uA
XMZN   BCN    BCN    VSS    VSS    sg13_lv_nmos  w=0.5u    l=6u    ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; high Vgs, leaves about 0.2 V on the sinks

* ------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------
XMT    TAIL   IBIAS  VDD    VDD    sg13_lv_pmos  w=76.8u   l=4u    ng=8  ad=11.5p  as=13.4p  pd=86u    ps=101u    ; 26 uA
XM1    FN     INP    TAIL   VDD    sg13_lv_pmos  w=120u    l=0.75u ng=8  ad=24p    as=27p    pd=138u   ps=156u    ; 90 um2 for flicker, well at VDD raises Vsg for headroom
XM2    FP     INN    TAIL   VDD    sg13_lv_pmos  w=120u    l=0.75u ng=8  ad=24p    as=27p    pd=138u   ps=156u

* ------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------
XMSP   FP     CMC    VSS    VSS    sg13_lv_nmos  w=24u     l=6u    ng=4  ad=3.6p   as=4.8p   pd=28u    ps=38u     ; 21 uA, long L for flicker
XMSN   FN     CMC    VSS    VSS    sg13_lv_nmos  w=24u     l=6u    ng=4  ad=3.6p   as=4.8p   pd=28u    ps=38u
XMCNP  OUTP   BCN    FP     VSS    sg13_lv_nmos  w=40u     l=2u    ng=8  ad=6p     as=7p     pd=46u    ps=53u  
XMCNN  OUTN   BCN    FN     VSS    sg13_lv_nmos  w=40u     l=2u    ng=8  ad=6p     as=7p     pd=46u    ps=53u  
XMCPP  OUTP   IBIAS  SP     SP     sg13_lv_pmos  w=60u     l=0.4u  ng=8  ad=9p     as=10.5p  pd=68u    ps=79u  
XMCPN  OUTN   IBIAS  SN     SN     sg13_lv_pmos  w=60u     l=0.4u  ng=8  ad=9p     as=10.5p  pd=68u    ps=79u  
XMPP   SP     IBIAS  VDD    VDD    sg13_lv_pmos  w=30.4u   l=4u    ng=4  ad=4.6p   as=5.7p   pd=35u    ps=42u     ; 10 uA, sets slew
XMPN   SN     IBIAS  VDD    VDD    sg13_lv_pmos  w=30.4u   l=4u    ng=4  ad=4.6p   as=5.7p   pd=35u    ps=42u

* ------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------
* sense capacitors, always on
XCCP   OUTP   CMC    cap_cmim  w=7.3u  l=7.3u
XCCN   OUTN   CMC    cap_cmim  w=7.3u  l=7.3u

* refresh capacitors, VCM to VREF in P1, outputs to CMC in P2
XCSP   CSP    CSB    cap_cmim  w=7.3u  l=7.3u
XCSN   CSN    CSB    cap_cmim  w=7.3u  l=7.3u

* clock inverses
XI1    P1B    P1     VDD    VSS    sg13g2_inv_1
XI2    P2B    P2     VDD    VSS    sg13g2_inv_1

* transmission gates; nodes sit mid-rail, but 80 fF needs little
XS1N   CSP    P1     VCM    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS1P   CSP    P1B    VCM    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2N   CSN    P1     VCM    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2P   CSN    P1B    VCM    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3N   CSB    P1     VREF   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3P   CSB    P1B    VREF   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4N   CSP    P2     OUTP   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4P   CSP    P2B    OUTP   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5N   CSN    P2     OUTN   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5P   CSN    P2B    OUTN   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6N   CSB    P2     CMC    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6P   CSB    P2B    CMC    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* wire loads
CW1    INP    VSS  60f
CW2    INN    VSS  60f
CW3    OUTP   VSS  80f
CW4    OUTN   VSS  80f

.ends ota1
