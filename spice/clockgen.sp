* ------------------------------------------------------------------------
* clockgen.sp   Non-overlapping phases, complements and bank divider
* ------------------------------------------------------------------------

.subckt clockgen CLK RST_N P1 P1N P1E P2 P2N P2E P1A P1AN P1B P1BN P2A P2AN P2B P2BN VDD VSS

* clock input
XM1      clk_n       CLK       VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM2      clk_n       CLK       VDD         VDD  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  ad=0.325p  as=0.325p  pd=2.82u  ps=2.82u

* ========================================================================
* Non-overlap core
* ========================================================================
* Each NOR waits for the far end of the other phase's delay ladder, which
* settles after that phase's main outputs have fallen.
XM3      core1       clk_n     VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM4      core1       hold2     VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM5      core1_stack hold2     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM6      core1       clk_n     core1_stack VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM7      core2       CLK       VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM8      core2       hold1     VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM9      core2_stack hold1     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM10     core2       CLK       core2_stack VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u

* ========================================================================
* Phase 1
* ========================================================================

* early phase
XM11     drive1      core1     VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM12     drive1      core1     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM13     P1E         drive1    VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM14     P1E         drive1    VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u

* delay ladder
* The main phase follows the early phase by the delay to ramp1, and the
* other phase may start once tail1 has crossed. The rsil's own capacitance
* is about half of each node's load. rsil rises by 3100 ppm/K, so the
* ladder spreads over the corners about as much as the logic does.
XR1      drive1      ramp1     VSS  rsil  w=0.5u  l=35.67u  b=19     ; 10 kohm
XC1      ramp1       VSS       cap_cmim  w=4.41u  l=4.41u
XR2      ramp1       tail1     VSS  rsil  w=0.5u  l=97.60u  b=19     ; 27 kohm
XC2      tail1       VSS       cap_cmim  w=4.41u  l=4.41u
XM15     hold1       tail1     VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM16     hold1       tail1     VDD         VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u

* main phase and complement
* high1 drives the complements and low1, one inverter later, the main and
* bank phases. That inverter is sized up to keep each pair within 0.1 ns.
XM17     high1       ramp1     VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM18     high1       ramp1     VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u
XM19     low1        high1     VSS         VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u
XM20     low1        high1     VDD         VDD  sg13_lv_pmos  w=6u     l=0.13u  ng=3  ad=1.74p   as=1.74p   pd=12.6u  ps=12.6u
XM21     P1          low1      VSS         VSS  sg13_lv_nmos  w=3.5u   l=0.13u  ng=2  ad=1.01p   as=1.01p   pd=7.58u  ps=7.58u
XM22     P1          low1      VDD         VDD  sg13_lv_pmos  w=7u     l=0.13u  ng=4  ad=2.03p   as=2.03p   pd=14.6u  ps=14.6u
XM23     P1N         high1     VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM24     P1N         high1     VDD         VDD  sg13_lv_pmos  w=9.5u   l=0.13u  ng=5  ad=2.75p   as=2.75p   pd=19.6u  ps=19.6u

* bank phases
XM25     P1A         low1      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM26     P1A         odd1      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM27     p1a_stack   odd1      VDD         VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM28     P1A         low1      p1a_stack   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM29     P1B         low1      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM30     P1B         even1     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM31     p1b_stack   even1     VDD         VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM32     P1B         low1      p1b_stack   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM33     p1an_stack  even1     VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM34     P1AN        high1     p1an_stack  VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM35     P1AN        high1     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM36     P1AN        even1     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM37     p1bn_stack  odd1      VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM38     P1BN        high1     p1bn_stack  VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM39     P1BN        high1     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM40     P1BN        odd1      VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u

* ========================================================================
* Phase 2
* ========================================================================

* early phase
XM41     drive2      core2     VSS         VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM42     drive2      core2     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM43     P2E         drive2    VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM44     P2E         drive2    VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u

* delay ladder
XR3      drive2      ramp2     VSS  rsil  w=0.5u  l=35.67u  b=19     ; 10 kohm
XC3      ramp2       VSS       cap_cmim  w=4.41u  l=4.41u
XR4      ramp2       tail2     VSS  rsil  w=0.5u  l=97.60u  b=19     ; 27 kohm
XC4      tail2       VSS       cap_cmim  w=4.41u  l=4.41u
XM45     hold2       tail2     VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM46     hold2       tail2     VDD         VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u

* main phase and complement
XM47     high2       ramp2     VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
XM48     high2       ramp2     VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u
XM49     low2        high2     VSS         VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u
XM50     low2        high2     VDD         VDD  sg13_lv_pmos  w=6u     l=0.13u  ng=3  ad=1.74p   as=1.74p   pd=12.6u  ps=12.6u
XM51     P2          low2      VSS         VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=2  ad=0.696p  as=0.696p  pd=5.38u  ps=5.38u
XM52     P2          low2      VDD         VDD  sg13_lv_pmos  w=4.8u   l=0.13u  ng=3  ad=1.39p   as=1.39p   pd=10.2u  ps=10.2u
XM53     P2N         high2     VSS         VSS  sg13_lv_nmos  w=2.8u   l=0.13u  ng=2  ad=0.812p  as=0.812p  pd=6.18u  ps=6.18u
XM54     P2N         high2     VDD         VDD  sg13_lv_pmos  w=6.5u   l=0.13u  ng=4  ad=1.88p   as=1.88p   pd=13.6u  ps=13.6u

* bank phases
XM55     P2A         low2      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM56     P2A         odd2      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM57     p2a_stack   odd2      VDD         VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM58     P2A         low2      p2a_stack   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM59     P2B         low2      VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM60     P2B         even2     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
XM61     p2b_stack   even2     VDD         VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM62     P2B         low2      p2b_stack   VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ad=2.32p   as=2.32p   pd=16.6u  ps=16.6u
XM63     p2an_stack  even2     VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM64     P2AN        high2     p2an_stack  VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM65     P2AN        high2     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM66     P2AN        even2     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM67     p2bn_stack  odd2      VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM68     P2BN        high2     p2bn_stack  VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u
XM69     P2BN        high2     VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u
XM70     P2BN        odd2      VDD         VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=3  ad=1.45p   as=1.45p   pd=10.6u  ps=10.6u

* ========================================================================
* Bank divider
* ========================================================================
* Two latches clocked by the phases themselves. The master takes odd2 in P2
* and the slave takes odd1 in P1, so odd1 changes just after P2 rises and
* odd2 just after P1 rises, each while its own bank phases are low. master
* and slave are held dynamically for at most half a clock.
* Reset forces odd1 and even2 high. With the clock running in reset, the
* first clock that starts after RST_N rises is an A clock.

* master, read in P1
XM71     odd1_stack  RST_N     VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM72     odd1        master    odd1_stack  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM73     odd1        master    VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM74     odd1        RST_N     VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM75     even1       odd1      VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM76     even1       odd1      VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM77     master      P2        odd2        VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM78     master      P2N       odd2        VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u

* slave, read in P2
XM79     slave       P1        odd1        VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM80     slave       P1N       odd1        VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM81     even2_stack RST_N     VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM82     even2       slave     even2_stack VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM83     even2       slave     VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM84     even2       RST_N     VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u
XM85     odd2        even2     VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XM86     odd2        even2     VDD         VDD  sg13_lv_pmos  w=0.74u  l=0.13u  ng=1  ad=0.215p  as=0.215p  pd=2.06u  ps=2.06u

* wire loads
C1       clk_n       VSS  5f
C2       core1       VSS  5f
C3       core2       VSS  5f
C4       drive1      VSS  5f
C5       drive2      VSS  5f
C6       high1       VSS  15f
C7       high2       VSS  15f
C8       low1        VSS  15f
C9       low2        VSS  15f
C10      odd1        VSS  10f
C11      even1       VSS  10f
C12      odd2        VSS  10f
C13      even2       VSS  10f
C14      master      VSS  3f
C15      slave       VSS  3f

.ends clockgen
