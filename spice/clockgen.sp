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

* feedback delay, twelve gates for 3 ns at the fast corner
XD1      hold1_1   P1        VDD  VSS  sg13g2_dlygate4sd3_1
XD2      hold1_2   hold1_1   VDD  VSS  sg13g2_dlygate4sd3_1
XD3      hold1_3   hold1_2   VDD  VSS  sg13g2_dlygate4sd3_1
XD4      hold1_4   hold1_3   VDD  VSS  sg13g2_dlygate4sd3_1
XD5      hold1_5   hold1_4   VDD  VSS  sg13g2_dlygate4sd3_1
XD6      hold1_6   hold1_5   VDD  VSS  sg13g2_dlygate4sd3_1
XD7      hold1_7   hold1_6   VDD  VSS  sg13g2_dlygate4sd3_1
XD8      hold1_8   hold1_7   VDD  VSS  sg13g2_dlygate4sd3_1
XD9      hold1_9   hold1_8   VDD  VSS  sg13g2_dlygate4sd3_1
XD10     hold1_10  hold1_9   VDD  VSS  sg13g2_dlygate4sd3_1
XD11     hold1_11  hold1_10  VDD  VSS  sg13g2_dlygate4sd3_1
XD12     hold1     hold1_11  VDD  VSS  sg13g2_dlygate4sd3_1

XD13     hold2_1   P2        VDD  VSS  sg13g2_dlygate4sd3_1
XD14     hold2_2   hold2_1   VDD  VSS  sg13g2_dlygate4sd3_1
XD15     hold2_3   hold2_2   VDD  VSS  sg13g2_dlygate4sd3_1
XD16     hold2_4   hold2_3   VDD  VSS  sg13g2_dlygate4sd3_1
XD17     hold2_5   hold2_4   VDD  VSS  sg13g2_dlygate4sd3_1
XD18     hold2_6   hold2_5   VDD  VSS  sg13g2_dlygate4sd3_1
XD19     hold2_7   hold2_6   VDD  VSS  sg13g2_dlygate4sd3_1
XD20     hold2_8   hold2_7   VDD  VSS  sg13g2_dlygate4sd3_1
XD21     hold2_9   hold2_8   VDD  VSS  sg13g2_dlygate4sd3_1
XD22     hold2_10  hold2_9   VDD  VSS  sg13g2_dlygate4sd3_1
XD23     hold2_11  hold2_10  VDD  VSS  sg13g2_dlygate4sd3_1
XD24     hold2     hold2_11  VDD  VSS  sg13g2_dlygate4sd3_1

* ========================================================================
* Early and main phases
* ========================================================================

* The main phase stays high for five delay gates after its early copy
* falls, to keep 1 ns at the fast corner.
XD25     late1_1   core1     VDD  VSS  sg13g2_dlygate4sd3_1
XD26     late1_2   late1_1   VDD  VSS  sg13g2_dlygate4sd3_1
XD27     late1_3   late1_2   VDD  VSS  sg13g2_dlygate4sd3_1
XD28     late1_4   late1_3   VDD  VSS  sg13g2_dlygate4sd3_1
XD29     late1     late1_4   VDD  VSS  sg13g2_dlygate4sd3_1

XD30     late2_1   core2     VDD  VSS  sg13g2_dlygate4sd3_1
XD31     late2_2   late2_1   VDD  VSS  sg13g2_dlygate4sd3_1
XD32     late2_3   late2_2   VDD  VSS  sg13g2_dlygate4sd3_1
XD33     late2_4   late2_3   VDD  VSS  sg13g2_dlygate4sd3_1
XD34     late2     late2_4   VDD  VSS  sg13g2_dlygate4sd3_1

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
XI28     done1     core1     VDD  VSS  sg13g2_inv_1
XI29     CAP       done1     VDD  VSS  sg13g2_buf_1

* wire loads
C1       clk_n     VSS  5f
C2       clk_p     VSS  5f
C3       core1     VSS  10f
C4       core2     VSS  10f
C5       hold1     VSS  5f
C6       hold2     VSS  5f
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
C20      done1     VSS  5f

.ends clockgen
