* ---------------------------------------------------------------------------
* testmux.sp   Test-level string and input selector
* ---------------------------------------------------------------------------

.subckt testmux INP INN VREFP VREFN TEST LEVEL XP XN VDD VSS

* ---------------------------------------------------------------------------
* Reference string
* ---------------------------------------------------------------------------
* Eight 5 kohm segments carry about 15 uA from VREFP to VREFN.
* TAP_HI sits three segments below VREFP (0.675 V), TAP_LO five (0.525 V).
XR1   VREFP   S7      VSS  rsil  w=0.5u  l=29.6u  b=11
XR2   S7      S6      VSS  rsil  w=0.5u  l=29.6u  b=11
XR3   S6      TAP_HI  VSS  rsil  w=0.5u  l=29.6u  b=11
XR4   TAP_HI  S4      VSS  rsil  w=0.5u  l=29.6u  b=11
XR5   S4      TAP_LO  VSS  rsil  w=0.5u  l=29.6u  b=11
XR6   TAP_LO  S2      VSS  rsil  w=0.5u  l=29.6u  b=11
XR7   S2      S1      VSS  rsil  w=0.5u  l=29.6u  b=11
XR8   S1      VREFN   VSS  rsil  w=0.5u  l=29.6u  b=11

* tap decoupling
* Each tap gives 2.7 pF a full sampling step every P1, so the charge is
* taken from 7.5 pF placed at the tap rather than through the string.
XC1   TAP_HI  VSS  cap_cmim  w=50u  l=50u
XC2   TAP_HI  VSS  cap_cmim  w=50u  l=50u
XC3   TAP_LO  VSS  cap_cmim  w=50u  l=50u
XC4   TAP_LO  VSS  cap_cmim  w=50u  l=50u

* ---------------------------------------------------------------------------
* Select decoding
* ---------------------------------------------------------------------------
* TEST and LEVEL are full-swing inputs and drive the PMOS and NMOS gates
* themselves, so only their inverses are made here.
XMI1  TEST_B   TEST   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.25p  as=0.25p  pd=2.16u  ps=2.16u
XMI2  TEST_B   TEST   VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  ad=0.38p  as=0.38p  pd=2.92u  ps=2.92u
XMI3  LEVEL_B  LEVEL  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.25p  as=0.25p  pd=2.16u  ps=2.16u
XMI4  LEVEL_B  LEVEL  VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  ad=0.38p  as=0.38p  pd=2.92u  ps=2.92u

* ---------------------------------------------------------------------------
* Transmission gates
* ---------------------------------------------------------------------------
* At ss, -40 C and 1.08 V the NMOS carries the low tap and the PMOS the
* high one, and near 0.6 V neither is far above threshold. Both are wide
* to hold about 1.7 kohm over 0.3 V to 0.9 V. Drains face XP and XN.

* input path
XM1   XP  TEST_B  INP     VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u  ; ss_m40C_1v08 low side
XM2   XP  TEST    INP     VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u  ; ss_m40C_1v08 high side
XM3   XN  TEST_B  INN     VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u  ; ss_m40C_1v08 low side
XM4   XN  TEST    INN     VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u  ; ss_m40C_1v08 high side

* test level, switched in by TEST
XM5   XP  TEST    LEV_P   VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM6   XP  TEST_B  LEV_P   VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM7   XN  TEST    LEV_N   VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM8   XN  TEST_B  LEV_N   VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u

* tap order, TAP_HI on XP for LEVEL = 1
XM9   LEV_P  LEVEL    TAP_HI  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM10  LEV_P  LEVEL_B  TAP_HI  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM11  LEV_P  LEVEL_B  TAP_LO  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM12  LEV_P  LEVEL    TAP_LO  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM13  LEV_N  LEVEL    TAP_LO  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM14  LEV_N  LEVEL_B  TAP_LO  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM15  LEV_N  LEVEL_B  TAP_HI  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM16  LEV_N  LEVEL    TAP_HI  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
CW1   TAP_HI   VSS  20f
CW2   TAP_LO   VSS  20f
CW3   XP       VSS  30f
CW4   XN       VSS  30f
CW5   TEST_B   VSS  10f
CW6   LEVEL_B  VSS  10f
CW7   LEV_P    VSS  20f
CW8   LEV_N    VSS  20f

.ends testmux
