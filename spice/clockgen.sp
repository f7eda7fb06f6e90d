* ------------------------------------------------------------------------
* clockgen.sp   Non-overlapping phases, early phases and bank divider
* ------------------------------------------------------------------------

.subckt clockgen CLK RST_N P1 P1E P2 P2E P1A P1B P2A P2B STRB CAP VDD VSS

* clock input
XI1      clk_n     CLK       VDD  VSS  sg13g2_inv_1
XI2      clk_p     clk_n     VDD  VSS  sg13g2_inv_1

* ========================================================================
* Non-overlap core
* ========================================================================

* Each NOR waits for the other phase's loaded output, so the gap covers
* the output buffers and the 1.5 pF phase nets.
XI3      core1     clk_n     hold2     VDD  VSS  sg13g2_nor2_1
XI4      core2     clk_p     hold1     VDD  VSS  sg13g2_nor2_1

* ========================================================================
* Delays
* ========================================================================

* Each delay is one starved inverter into a MOS gate load, then a kit
* inverter. A gate load tracks the logic over the corners as the kit's
* delay cells do (ss_105C_1v08 about 2.3 times ff_m40C_1v32), with six
* devices in place of a chain of delay cells that dominated run time.

* feedback delay of P1 and P2, 2.8 ns at ff_m40C_1v32 for the 3 ns gap
XN1      slow1     P1        VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.3u   ps=1.3u    ; starved, sets the delay with the load
XP1      slow1     P1        VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.2p   as=0.2p   pd=1.9u   ps=1.9u    ; matches the fall to the rise
XL1      VSS       slow1     VSS  VSS  sg13_lv_nmos  w=6u    l=6u     ng=1  ad=1.2p   as=1.2p   pd=6.8u   ps=6.8u    ; gate load, about 0.4 pF
XL2      VDD       slow1     VDD  VDD  sg13_lv_pmos  w=6u    l=6u     ng=1  ad=1.2p   as=1.2p   pd=6.8u   ps=6.8u    ; gate load for the other half of the swing
XI5      hold1     slow1     VDD  VSS  sg13g2_inv_1

XN2      slow2     P2        VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.3u   ps=1.3u
XP2      slow2     P2        VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.2p   as=0.2p   pd=1.9u   ps=1.9u
XL3      VSS       slow2     VSS  VSS  sg13_lv_nmos  w=6u    l=6u     ng=1  ad=1.2p   as=1.2p   pd=6.8u   ps=6.8u
XL4      VDD       slow2     VDD  VDD  sg13_lv_pmos  w=6u    l=6u     ng=1  ad=1.2p   as=1.2p   pd=6.8u   ps=6.8u
XI6      hold2     slow2     VDD  VSS  sg13g2_inv_1

* early-phase lead, 1.3 ns at ff_m40C_1v32
XN3      slow3     core1     VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.3u   ps=1.3u
XP3      slow3     core1     VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.2p   as=0.2p   pd=1.9u   ps=1.9u
XL5      VSS       slow3     VSS  VSS  sg13_lv_nmos  w=4u    l=4u     ng=1  ad=0.8p   as=0.8p   pd=4.8u   ps=4.8u    ; two thirds of the feedback delay
XL6      VDD       slow3     VDD  VDD  sg13_lv_pmos  w=4u    l=4u     ng=1  ad=0.8p   as=0.8p   pd=4.8u   ps=4.8u
XI7      late1     slow3     VDD  VSS  sg13g2_inv_1

XN4      slow4     core2     VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.3u   ps=1.3u
XP4      slow4     core2     VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.2p   as=0.2p   pd=1.9u   ps=1.9u
XL7      VSS       slow4     VSS  VSS  sg13_lv_nmos  w=4u    l=4u     ng=1  ad=0.8p   as=0.8p   pd=4.8u   ps=4.8u
XL8      VDD       slow4     VDD  VDD  sg13_lv_pmos  w=4u    l=4u     ng=1  ad=0.8p   as=0.8p   pd=4.8u   ps=4.8u
XI8      late2     slow4     VDD  VSS  sg13g2_inv_1

* ========================================================================
* Early and main phases
* ========================================================================

* The main phase falls one lead delay after its early copy.
* phase 1
XI9      main1     core1     late1     VDD  VSS  sg13g2_or2_1
XI10     early1    core1     late1     VDD  VSS  sg13g2_and2_1
XI11     P1        main1     VDD  VSS  sg13g2_buf_16
XI12     P1E       early1    VDD  VSS  sg13g2_buf_16

* phase 2
XI13     main2     core2     late2     VDD  VSS  sg13g2_or2_1
XI14     early2    core2     late2     VDD  VSS  sg13g2_and2_1
XI15     P2        main2     VDD  VSS  sg13g2_buf_16
XI16     P2E       early2    VDD  VSS  sg13g2_buf_16

* ========================================================================
* Bank divider
* ========================================================================

* The flip-flop is clocked as P2 ends, just after CLK rises, so the bank
* select settles inside the non-overlap gap and never cuts a bank phase.
* Reset clears it and the first clock after release sets it, so that
* clock counts as even and runs on P1A and P2A.
XI17     end2      main2     VDD  VSS  sg13g2_inv_1
XI18     even      odd       end2      odd       RST_N  VDD  VSS  sg13g2_dfrbp_1

* bank phases
XI19     gate1a    main1     even      VDD  VSS  sg13g2_and2_1
XI20     gate1b    main1     odd       VDD  VSS  sg13g2_and2_1
XI21     gate2a    main2     even      VDD  VSS  sg13g2_and2_1
XI22     gate2b    main2     odd       VDD  VSS  sg13g2_and2_1
XI23     P1A       gate1a    VDD  VSS  sg13g2_buf_8
XI24     P1B       gate1b    VDD  VSS  sg13g2_buf_8
XI25     P2A       gate2a    VDD  VSS  sg13g2_buf_8
XI26     P2B       gate2b    VDD  VSS  sg13g2_buf_8

* ========================================================================
* Strobe and capture
* ========================================================================

XI27     STRB      end2      VDD  VSS  sg13g2_buf_1

* The register captures once P2E has joined the bottom plates to the
* virtual grounds, so the B3 plates, which follow the register, move while
* their bottom plates are held and never float below VSS.
XI28     CAP       P2E       VDD  VSS  sg13g2_buf_1

* wire loads
C1       clk_n     VSS  5f
C2       clk_p     VSS  5f
C3       core1     VSS  10f
C4       core2     VSS  10f
C5       hold1     VSS  5f
C6       hold2     VSS  5f
C21      slow1     VSS  5f
C22      slow2     VSS  5f
C23      slow3     VSS  5f
C24      slow4     VSS  5f
C7       late1     VSS  5f
C8       late2     VSS  5f
C9       main1     VSS  20f
C10      main2     VSS  20f
C11      early1    VSS  5f
C12      early2    VSS  5f
C13      end2      VSS  10f
C14      even      VSS  10f
C15      odd       VSS  10f
C16      gate1a    VSS  5f
C17      gate1b    VSS  5f
C18      gate2a    VSS  5f
C19      gate2b    VSS  5f

.ends clockgen
