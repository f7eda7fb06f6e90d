* ------------------------------------------------------------------------
* semvoicemod.sp   Third-order delta-sigma modulator, top level
* ------------------------------------------------------------------------

.include bias.sp
.include testmux.sp
.include clockgen.sp
.include comparator.sp
.include int1.sp
.include int2.sp

.subckt semvoicemod VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST_N TEST LEVEL DOUT

XBIAS  IBIAS  IB1  IB2  VDD  VSS  bias
XMUX   INP  INN  VREFP  VREFN  TEST  LEVEL  XP  XN  VDD  VSS  testmux
XCLK   CLK  RST_N  P1  P1E  P2  P2E  P1A  P1B  P2A  P2B  STRB  CAP  VDD  VSS  clockgen

* loop
XINT1  XP  XN  VREFP  VREFN  Y  YB  V1P  V1N  VCM  IB1  RST_N  P1  P1E  P2  P2E  VDD  VSS  int1
XINT2  V1P  V1N  XP  XN  VREFP  VREFN  D  CAP  RST_N  Y  YB  WP  WN  VCM  IB2
+      P1  P1E  P2  P2E  P1A  P1B  P2A  P2B  VDD  VSS  int2
XCMP   WP  WN  STRB  D  DB  VDD  VSS  comparator

* output
XOUT   DOUT  Y  VDD  VSS  sg13g2_buf_2

* wire loads
CW1    P1    VSS  100f
CW2    P2    VSS  100f
CW3    P1E   VSS  60f
CW4    P2E   VSS  60f
CW5    XP    VSS  80f
CW6    XN    VSS  80f
CW7    V1P   VSS  60f
CW8    V1N   VSS  60f

.ends semvoicemod
