* ------------------------------------------------------------------------
* ota1.sp   Folded-cascode OTA, switched-capacitor CMFB
* ------------------------------------------------------------------------
* The CMFB reference VREF is a replica of the sink gate voltage, because
* the switched-capacitor loop is proportional. Any difference between VREF
* and the gate voltage the sinks need appears one to one as output common
* mode error.

.subckt ota1 INP INN OUTP OUTN VCM IBIAS P1 P1N P2 P2N VDD VSS

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* IBIAS self-cascode diode, 5 uA in; its gate also biases the PMOS cascodes
XMRA   RA     IBIAS  VDD    VDD    sg13_lv_pmos  w=16u     l=4u    ng=4  ad=2.4p   as=3.2p   pd=21.6u  ps=28.8u   ; long L for flicker and matching
XMRB   IBIAS  IBIAS  RA     RA     sg13_lv_pmos  w=32u     l=0.4u  ng=4  ad=4.8p   as=6.4p   pd=38u    ps=51u     ; 20x the W/L of XMRA, keeps it saturated

* sink replica, sets the CMFB reference
* Run at about the sinks' current density. A 1 uA replica tuned at one
* corner left 15 mV of common-mode spread over the four corners.
XMVP   VREF   IBIAS  VDD    VDD    sg13_lv_pmos  w=9.6u    l=4u    ng=2  ad=1.4p   as=2.1p   pd=11.6u  ps=17.4u   ; 3 uA
XMVN   VREF   VREF   VSS    VSS    sg13_lv_nmos  w=3.7u    l=6u    ng=1  ad=1.2p   as=1.2p   pd=7.9u   ps=7.9u     ; tuned so VREF matches the sink gate

* ------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------
XMT    TAIL   IBIAS  VDD    VDD    sg13_lv_pmos  w=83.2u   l=4u    ng=8  ad=12.5p  as=14.6p  pd=93u    ps=109u    ; 28 uA
* Wells at VDD. The body effect lifts the tail by about 70 mV at 105 C,
* which keeps the pair saturated above the fold nodes when a kick takes the
* inputs to 0.07 V. At -40 C it costs the tail 50 mV of its 0.35 V.
XM1    FN     INP    TAIL   VDD    sg13_lv_pmos  w=180u    l=0.5u  ng=12 ad=32p    as=35p    pd=204u   ps=222u    ; 90 um2 for flicker
XM2    FP     INN    TAIL   VDD    sg13_lv_pmos  w=180u    l=0.5u  ng=12 ad=32p    as=35p    pd=204u   ps=222u

* ------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------
XMSP   FP     CMC    VSS    VSS    sg13_lv_nmos  w=24u     l=6u    ng=4  ad=3.6p   as=4.8p   pd=28u    ps=38u     ; 24 uA, long L for flicker
XMSN   FN     CMC    VSS    VSS    sg13_lv_nmos  w=24u     l=6u    ng=4  ad=3.6p   as=4.8p   pd=28u    ps=38u
XMCNP  OUTP   GP     FP     VSS    sg13_lv_nmos  w=24u     l=0.5u  ng=4  ad=3.6p   as=4.2p   pd=28u    ps=32u  
XMCNN  OUTN   GN     FN     VSS    sg13_lv_nmos  w=24u     l=0.5u  ng=4  ad=3.6p   as=4.2p   pd=28u    ps=32u  
XMCPP  OUTP   IBIAS  SP     SP     sg13_lv_pmos  w=60u     l=0.4u  ng=8  ad=9p     as=10.5p  pd=68u    ps=79u  
XMCPN  OUTN   IBIAS  SN     SN     sg13_lv_pmos  w=60u     l=0.4u  ng=8  ad=9p     as=10.5p  pd=68u    ps=79u  
XMPP   SP     IBIAS  VDD    VDD    sg13_lv_pmos  w=30.4u   l=4u    ng=4  ad=4.6p   as=5.7p   pd=35u    ps=42u     ; 10 uA, sets slew
XMPN   SN     IBIAS  VDD    VDD    sg13_lv_pmos  w=30.4u   l=4u    ng=4  ad=4.6p   as=5.7p   pd=35u    ps=42u

* cascode boosters, 1 uA each
* The sinks have an Early voltage near 2 V, so their cascodes are
* regulated. Each booster holds its fold node at its own VGS, which the
* narrow long device puts near the sink gate voltage. The sinks then see
* the VDS of the diode replica at every corner.
XMBP   GP     FP     VSS    VSS    sg13_lv_nmos  w=1u      l=4u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBN   GN     FN     VSS    VSS    sg13_lv_nmos  w=1u      l=4u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMLP   GP     IBIAS  VDD    VDD    sg13_lv_pmos  w=3.2u    l=4u    ng=1  ad=0.6p   as=0.6p   pd=6.8u   ps=6.8u
XMLN   GN     IBIAS  VDD    VDD    sg13_lv_pmos  w=3.2u    l=4u    ng=1  ad=0.6p   as=0.6p   pd=6.8u   ps=6.8u

* ------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------
* sense capacitors, always on
XCCP   OUTP   CMC    cap_cmim  w=7.3u  l=7.3u
XCCN   OUTN   CMC    cap_cmim  w=7.3u  l=7.3u

* refresh capacitors, VCM to VREF in P1, outputs to CMC in P2
XCSP   CSP    CSB    cap_cmim  w=7.3u  l=7.3u
XCSN   CSN    CSB    cap_cmim  w=7.3u  l=7.3u

* transmission gates; nodes sit mid-rail, but 80 fF needs little
XS1N   CSP    P1     VCM    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS1P   CSP    P1N    VCM    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2N   CSN    P1     VCM    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS2P   CSN    P1N    VCM    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3N   CSB    P1     VREF   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS3P   CSB    P1N    VREF   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4N   CSP    P2     OUTP   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS4P   CSP    P2N    OUTP   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5N   CSN    P2     OUTN   VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS5P   CSN    P2N    OUTN   VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6N   CSB    P2     CMC    VSS    sg13_lv_nmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XS6P   CSB    P2N    CMC    VDD    sg13_lv_pmos  w=0.5u    l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

.ends ota1
