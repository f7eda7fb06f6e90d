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
XCLK   CLK  RST_N  P1  P1N  P1E  P2  P2N  P2E  P1A  P1AN  P1B  P1BN  P2A  P2AN  P2B  P2BN
+      VDD  VSS  clockgen

* loop
XINT1  XP  XN  VREFP  VREFN  GPP  GPN  GNP  GNN  V1P  V1N  VCM  IB1  RST_N
+      P1  P1N  P1E  P2  P2N  P2E  VDD  VSS  int1
XINT2  V1P  V1N  XP  XN  VREFP  VREFN  D  RST_N  Y  GPP  GPN  GNP  GNN  WP  WN  VCM  IB2
+      P1  P1N  P1E  P2  P2N  P2E  P1A  P1AN  P1B  P1BN  P2A  P2AN  P2B  P2BN  VDD  VSS  int2
XCMP   WP  WN  P2  P2N  D  DB  VDD  VSS  comparator

* output
XOUT   DOUT  Y  VDD  VSS  sg13g2_buf_2

* wire loads
CW1    P1    VSS  100f
CW2    P2    VSS  100f
CW3    P1N   VSS  100f
CW4    P2N   VSS  100f
CW5    P1E   VSS  60f
CW6    P2E   VSS  60f
CW7    XP    VSS  80f
CW8    XN    VSS  80f
CW9    V1P   VSS  60f
CW10   V1N   VSS  60f

.ends semvoicemod
