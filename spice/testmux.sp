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
XI1   TEST_B   TEST     VDD  VSS  sg13g2_inv_1
XI2   TEST_T   TEST_B   VDD  VSS  sg13g2_inv_1
XI3   LEVEL_B  LEVEL    VDD  VSS  sg13g2_inv_1

* HIGH puts TAP_HI on XP and TAP_LO on XN, LOW the reverse
XN1   HIGH_B   TEST     LEVEL    VDD  VSS  sg13g2_nand2_1
XI4   HIGH     HIGH_B   VDD      VSS  sg13g2_inv_1
XN2   LOW_B    TEST     LEVEL_B  VDD  VSS  sg13g2_nand2_1
XI5   LOW      LOW_B    VDD      VSS  sg13g2_inv_1

* ---------------------------------------------------------------------------
* Transmission gates
* ---------------------------------------------------------------------------
* At ss, -40 C and 1.08 V the NMOS carries the low tap and the PMOS the
* high one, and near 0.6 V neither is far above threshold. Both are wide
* to hold about 1.7 kohm over 0.3 V to 0.9 V. Drains face XP and XN.

* input path
XM1   XP  TEST_B  INP     VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u  ; ss_m40C_1v08 low side
XM2   XP  TEST_T  INP     VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u  ; ss_m40C_1v08 high side
XM3   XN  TEST_B  INN     VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u  ; ss_m40C_1v08 low side
XM4   XN  TEST_T  INN     VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u  ; ss_m40C_1v08 high side

* positive test level
XM5   XP  HIGH    TAP_HI  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM6   XP  HIGH_B  TAP_HI  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM7   XN  HIGH    TAP_LO  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM8   XN  HIGH_B  TAP_LO  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u

* negative test level
XM9   XP  LOW     TAP_LO  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM10  XP  LOW_B   TAP_LO  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u
XM11  XN  LOW     TAP_HI  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=6  ad=5.7p  as=7.2p  pd=32.28u  ps=42.88u
XM12  XN  LOW_B   TAP_HI  VDD  sg13_lv_pmos  w=40u  l=0.13u  ng=8  ad=7.6p  as=9.1p  pd=43.04u  ps=53.64u

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
CW1   TAP_HI   VSS  20f
CW2   TAP_LO   VSS  20f
CW3   XP       VSS  30f
CW4   XN       VSS  30f
CW5   TEST_B   VSS  10f
CW6   TEST_T   VSS  10f
CW7   LEVEL_B  VSS  5f
CW8   HIGH     VSS  10f
CW9   HIGH_B   VSS  10f
CW10  LOW      VSS  10f
CW11  LOW_B    VSS  10f

.ends testmux
