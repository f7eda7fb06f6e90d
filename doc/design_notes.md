# semvoicemod design notes

Each design failure met while building the first cut is kept here with its cause and fix. Figures name the run that gave them and come from schematic transistors unless stated.

## 1. Series split of Cs1 halved the DAC weight

The first int1 connected the two 0.75 pF halves of each side in series during P2, after the low-power integrator of Wang and Temes (reference paper, Section III.4). Worked charge by charge, that transfer delivers C (x - (VREFa + VREFb + D)/2), so the DAC step is half the input weight when both halves carry the DAC. With 0.6 V references B0 would be half of A0. Fix: the halves sample and transfer in parallel, and Ci1 is 15 pF, the plan's fallback. A0 and B0 are measured by the int1 step bench.

## 2. One B1/B2 bank per P2 could not form 2w[n-1] - w[n-2]

A capacitor gives up its charge when transferred, so one bank cannot deliver w[n-1] and -w[n-2] in the same P2. Fix: one B1 bank samples w on every P1, and two B2 banks sample -w (crossed) on alternate P1s (P1A, P1B), hold for one clock and transfer on the opposite P2 (P2B, P2A). int2 then switches 30 pF into ota2's virtual ground in P2 (feedback factor about 0.28) and 24 pF onto its output in P1, and ota2 is sized for those loads.

## 3. Benches overrode the corner supply

The first comparator and clockgen benches set `.param vdd=1.2` after the corner's own value, so a run at 1.08 V could be simulated at 1.2 V. Fix: benches define no supply and take `{vdd}` from the corner.

## 4. The DC bench drove half the intended input

mod_dc applied 0.15 x per side, which is x/2 of full scale differential (full scale is 0.6 V differential). Fix: 0.3 x per side, so +1/4 full scale is 0.15 V differential, the same as the test levels.

## 5. Counter ports and the d_cosim image

The first counter used lower-case ports unlike the modulator's pins, and its demonstration deck pointed at an image outside build/counter. ngspice lowers the case of a `sim_args` path, so from a folder with capitals the counter never ran and printed `count = -1` without an error. Fix: ports CLK, RST_N, DOUT and LEVEL, the image under build/counter, and a relative path in the hand-run demonstration. The count reads -1 until DONE, so a counter that never finishes cannot land in the window. Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits, so the testbench tests for unknowns with a reduction XOR.

## 6. The clock generator's delay chains set the run time

The first clockgen made its non-overlap and early-phase delays from 34 of the kit's delay cells, 272 of its 410 transistors. A profile of the int1 step bench at tt_27C_1v20 showed 87% of the run time in the clock generator: eight clocks took 88 s with it and 11 s with ideal phases. Fix: each delay is one starved inverter into a MOS gate load and one kit inverter. A gate load tracks the logic over the corners as the delay cells did, so the clockgen bench still gives a non-overlap of 3.4 ns at ff_m40C_1v32 and 8.1 ns at ss_105C_1v08, and early phases that lead by 1.5 ns and 3.4 ns. The int1 step bench went from about 27 s to 6 s a clock.

## 7. A single input step let an offset drift pass for a gain error

The first int1 step bench held x at +1/8 of full scale and stepped it once to -1/8. Its fit gave A0 = 0.117 with a residual of 1.6% of full scale, because the first clocks, in which the virtual-ground common mode is still settling, were fitted, and because any slow drift of the offset correlates with a single step. Fix: x follows the sum of two square waves of six and ten clocks (-1/4, 0 and +1/4 of full scale), and the fit starts at clock 10. The same record then gives A0 = 0.0987 and B0 = 0.0994 with a residual of 0.02% (int1_step, tt_27C_1v20, schematic).

## 8. Floating bottom plates were kicked below VSS

The int2 step bench at tt_27C_1v20 gave B1 = 0.991 and B2 = 0.993 but A1 = 0.143, C0 = 0.094, B3 = 0.141 and B4 = 0.091, all low. A record of the bottom plates showed why. A bottom plate floats from P1E falling to P2E rising. The turn-off of a bootstrapped top-plate switch, then sized for the 12 pF banks, kicked the floating pair down by 0.38 V on the 1.8 pF A1 capacitor and by 0.14 V on a bank. The B3 plates moved in the same gap, when the register captured at the end of P1, and took their bottom plates to -0.53 V. Below VSS the off bottom-plate switch and its junction conduct, and the charge lost is a larger share of a small capacitor's charge.

Fixes in the design:
- The register captures once P2E has risen, so the B3 plates, which follow the register, move while their bottom plates are held. B3 then read 0.151 (int2_step, tt_27C_1v20, schematic).
- The bootstrapped switch is 2 um wide instead of 8 um (534 to 749 ohm at ss_m40C_1v08, 12 pF to 0.1% in 62 ns), which cuts its turn-off charge by four.

Tried and withdrawn: every top-plate switch on the early phases and every bottom-plate switch on the main phases, so that a bottom plate is held whenever its top plate moves. The whole-modulator transient then stopped with "timestep too small" within the first clocks (note 12), so the textbook order was restored. A1, C0 and B4 therefore remain about 5 to 9% low and B1, B2 about 1% low, which is listed in signoff/pending. Sampling switches sized for their own capacitor, or bottom plates sampled above VSS, are the next steps.

## 9. ota1 gain below 60 dB

ota1's first cut had 47 dB because its NMOS sinks sat in triode and its 0.5 um NMOS cascodes had an intrinsic gain near 20. Longer cascodes (40/2 um) and sinks (24/6 um) gave 55 dB, and the input well tied to VDD, which lifts the fold node's headroom at ss_105C_1v08, kept the pair in saturation. The cut still gives 58.8 dB at tt_27C_1v20 and 54.7 dB at ss_105C_1v08 (ota1_ac, schematic), against the 60 dB of the amplifier budget. The NMOS cascode's intrinsic gain of about 23 at 10 uA sets it. A 3 um cascode reached 59.3 dB at tt but stopped the ss_105C_1v08 run with "timestep too small". Gain boosting or a cascode bias that tracks the sink's saturation voltage is the next step, and the gap is listed in signoff/pending.

The ota1_ac run at ss_m40C_1v08 stopped on its own check with an output common mode 10.1 mV from VCM. ota1's CMFB is proportional, so its reference replica sets the common-mode error. Widening the replica diode from 1.45 um to 1.5 um moved the errors to between -7.2 mV and +6.9 mV over the four corners (ota1_ac, schematic), and every ota1 row is now met there. The margin is small, and the mismatch of the replica is not yet simulated.

## 10. ota2 gain, common-mode reference and power

The sg13_lv NMOS has an Early voltage near 2 V even at L = 2.5 um, so ota2's first cuts gave 44 to 55 dB. Regulated NMOS cascodes, the input well tied to VDD and a wider PMOS reference took it to 70 to 81 dB over the corners. Its switched-capacitor CMFB is proportional, so the reference that it compares against must equal the gate voltage that the fold sinks need. A cascoded replica of a sink, tuned over the corners, brought the output common-mode error from 19 to 32 mV down to 1.6 to 4.7 mV. Holding the CMFB's control node at an absolute voltage in the AC bench put the output common mode 0.3 V off, because the common-mode gain is about 60 dB. The bench therefore holds the settled voltage across the sense capacitors, as the CMFB does at DC. ota2 draws 247 uW at tt_27C_1v20, above the 150 uW of the power budget, because the corrected banks load it with a feedback factor of 0.28 and 9.3 pF in P2 (ota2_ac, schematic).

## 11. Start-up

At power-up the amplifier outputs rise towards VCM and lift the floating virtual grounds with them through the integrating capacitors (0.64 V on int1's at the first clock), and the switched-capacitor CMFB cannot settle before the clock runs. Both integrators therefore hold their virtual grounds at VSS and short their outputs together while RST_N is low, and the benches run the clock from the end of the supply ramp and release RST_N 16 clocks later, in the P2 before clock 1. The CMFB loops settle during reset while the integrators hold zero.

## 12. Looser tolerances stop the whole-modulator transient

At the project's tolerances (reltol 1e-4) the whole modulator ran to the end once: 76.6 CPU minutes for 317 clocks at tt_27C_1v20, with a density of 0.6249 and 356.4 uW (mod_dc, schematic, 2026-12-22). Every looser setting tried stopped with "timestep too small" a few nanoseconds after a clock edge, at a time that moved with each change. The runs below are 20-clock runs of the mod_dc deck at tt_27C_1v20 (the first 13.96 us) unless stated.

| setting | result |
|---|---|
| reltol 1e-4 | ran; 600 CPU s, 41625 timepoints, 3.6 Newton iterations a point |
| reltol 2e-4 | ran; 551 CPU s |
| reltol 1e-4 with trtol 30, chgtol 1e-13 or chgtol 1e-12 | stopped at 1.2 us, 5.8 us and 2.1 us |
| reltol 1e-4 with trapezoidal integration | stopped at 6.9 us |
| reltol 1e-3, alone or with rshunt 1e10 or 1e12, cshunt 1, 2, 5 or 10 fF, itl4 50, or trapezoidal integration with rshunt 1e10 | stopped between 1.2 us and 13.8 us |
| reltol 1e-3 or 2e-3 with chgtol 1e-12 or 1e-11, run for 317 clocks | stopped between 1.7 us and 10 us |
| reltol 1e-3 with a breakpoint every 0.5 ns or 1 ns through the 15 to 20 ns after each clock edge | ran 20 clocks at 315 to 348 CPU s; run for 317 clocks, stopped at 8.6 us at ff_m40C_1v32 and at 28 us at tt_27C_1v20 |
| reltol 1e-3, pad capacitance on every bench pin (100 pF on the references, 1 pF elsewhere) | stopped at 3.5 us |

Smaller benches narrowed the cause. The clock generator alone stopped at 12.7 us at reltol 1e-3, and ran 43 clocks both with its MOS gate loads replaced by linear capacitors and with its divider flip-flop replaced by a source. One bootstrapped switch with ideal clocks, run for 282 clocks at 13 tolerances from 5e-4 to 5e-3, stopped in 4 of the 13 runs. Variants without XMZG, XMIN or the main switch, without the wire loads, with other bulk ties or without the discharge cascode also had runs that stopped. The same 13 runs with a copy of the kit's models made outside the project, with PSP's gate-current switch (swigate) set to 0, all ran to the end. That points to the PSP gate current as the trigger: a Newton step across a fast edge, on a node with a large gate area (the gate loads) or a gate held above VDD (the bootstrapped gates), is the likely step that diverges. A public copy of ngspice's OSDI load routine was read: it evaluates the devices at the last Newton iterate and has no predictor, so after a rejected step every retry starts from the iterate that diverged, and the step shrinks to its floor without converging. That copy was not checked against the source of the installed ngspice 45. The copied models were used for this diagnosis only; no project run uses them.

The cost of a run at reltol 1e-4 is about 850 accepted timepoints a clock, 85% of them in the 20 ns after each clock edge (the bootstrapped-switch transitions, the register capture and the phase logic), at 3.6 Newton iterations a point and about 2.5 ms an iteration for the 677 PSP transistors; device evaluation takes 90% of the time. With the gate current off (the copied models), reltol 1e-3 ran all 317 clocks in 58 CPU minutes with a density of 0.6228 and 356.3 uW, at about 500 timepoints a clock and 6.3 iterations a point; so a cure of the stops alone would take T down by a quarter, not to 6 minutes. reltol 1e-2 ran in 21.4 CPU minutes at 7.8 iterations a point, but gave a density of 0.542, too loose a tolerance for the figure. The comparator bench stops the same way now and then: one of 30 mismatch samples at tt_27C_1v20 stopped at reltol 1e-4.

A linear load in the clock generator was tried as well: MIM capacitors in place of the MOS gate loads gave a non-overlap of 3.55 ns at ff_m40C_1v32 but 10.8 ns at ss_105C_1v08 and 11.2 ns at ss_m40C_1v08, over the 10 ns limit, because a linear load lets the delay spread with the drive current over the corners. The gate loads were kept.

No fix is in place: the whole-modulator benches keep the project's tolerances, and T stays at 76.6 CPU minutes against the 6-minute aim (signoff/pending).

## 13. The whole-modulator runs do not fit CI

A sign-off run holds 18 whole-modulator transients (mod_dc at four corners and six mismatch samples, and both self-tests at four corners). At 77 CPU minutes each that is about 23 CPU hours, or three hours on eight cores, and CI stops at two: the last CI run ran out of its time. Each whole-modulator bench is therefore cut at 3 minutes in the configuration, so that every run ends as a time-out. The rows they judge (density_typ, density, density_mismatch, power, selftest_hi and selftest_lo) are listed in signoff/pending with the figures of the runs made outside CI, until T comes down (section 12).

## 14. make check misread the verdict

The first whole CI run that ended (2026-12-23, 22.5 minutes on eight cores) reached SIGNOFF OPEN, yet make check failed: it matched the last line of the log against `SIGNOFF PASS` or `SIGNOFF OPEN` alone, and signoff writes the verdict followed by its summary on the same line. Fix: the match takes the verdict word followed by a space or the end of the line.

## 15. The run-time redesign

The whole modulator was redesigned for run time (section 12 showed that speed is bound by transistors and clock-edge events, not by the tolerance). The cost of a transient is transistors times timepoints times Newton iterations, and nearly every timepoint falls in the few nanoseconds after a clock edge. The changes below took the top level from 677 to 317 transistors (make transistors) and from 12 to 8 distinct edge events a clock.

| change | transistors saved |
|---|---|
| transmission gates in place of the 19 bootstrapped switches | about 190 |
| one shared bottom-plate node a side in each integrator, switched to VREFN on P1E and to the virtual ground on P2E | about 50 |
| DAC gating made once in int2 and read by int1, custom NAND and NOR gates on P2 and P2N | 20 |
| clock generator with RC delay ladders, custom gates and a two-latch divider | 74 |
| complements of the phases made once in the clock generator, comparator strobed by P2 and P2N | 12 |
| lean test-mux decoding | 10 |

A B2 bank that holds its sample shares the bottom-plate node with the banks that transfer. Its top plates float while it holds, so its charge cannot move when the shared node is switched, and only the small parasitic charge of its top plates moves, returning every clock.

## 16. Virtual grounds at VSS were kicked below it

With the bottom plates sampled at VSS the charge balance put the virtual-ground common mode at VSS, so every differential transfer kick took one side below VSS (design review, finding 15). The bottom plates are now sampled at VREFN (0.3 V), which moves the common mode of both virtual grounds to 0.3 V. Reset holds the virtual grounds at VREFN. Both amplifiers were resized for an input common mode of 0.3 V. The lowest virtual ground is now +0.012 V in int1 (ss_105C_1v08) and +0.062 V in int2 (ss_m40C_1v08) (int1_step and int2_step, schematic). int1's margin is smaller than the 0.07 V estimated, because its kick is taken on 2.9 pF of effective virtual-ground capacitance at the largest input steps of the seven-level stimulus.

## 17. The RC delays spread as much as the logic

The new clock generator's delays were planned as rsil and cap_cmim ladders, on the idea that a linear RC hardly moves over the corners. rsil rises by about 3100 ppm/K in the kit's model and moves between its bcs and wcs corners, so the ladder delay spreads by about 2.5 times from ff_m40C_1v32 to ss_105C_1v08, as much as the logic does. The 3 to 10 ns window still closes, at 3.80 ns (ff_m40C_1v32) and 8.58 ns (ss_105C_1v08) (clockgen, schematic). The first ladders were too slow because the rsil's own capacitance, about 6.8 fF a kilohm at 0.5 um width, had been left out; they were recalibrated to 10 kohm and 27 kohm with 30 fF.

## 18. Step benches simulated twice

A deck holding a `.tran` line and a `.control` block that calls `run` simulates the transient twice under `ngspice -b`, and the second run's parameter measures read as failed. The int1 step bench took 377 CPU s in place of 179 s and its minimum voltages came out empty. Fix: the control blocks of int1_step and int2_step end with `quit`.

## 19. AC benches lost their operating point at -40 C

With transmission-gate loads some nodes of the AC benches are reached only through capacitors or off switches. At -40 C the operating point failed and fell back silently to a transient one, which left ota1's held tail at VDD and a common-mode error of -66 mV. Node sets and 1 Gohm paths to VREFN did not cure it. Fix: `.option rshunt=1e12` in both AC benches, and each bench now stops with an error when its held inputs lie far from VREFN.

## 20. T is still over its budget

The redesign cut the 36-clock int2 step bench from 654 to 166 CPU s (28,107 to 21,034 accepted timepoints, 146,850 to 102,635 Newton iterations, tt_27C_1v20, int2_step with `.option acct`) and the clock generator bench from 62.3 to 27.2 CPU s. The whole modulator shrank from 677 to 317 transistors at 8 edge events a clock, about 2,540 transistor-events, close to the 2,500 of the run-time budget. A run of the sign-off configuration without its time cut (2026-12-23, eight runs in parallel on eight cores) nevertheless gave T = 59.0 CPU minutes at tt_27C_1v20, with 202,258 accepted timepoints (638 a clock) and 988,009 Newton iterations (4.9 a timepoint), against the 20 minutes of the budget; the other corners took 55 to 62 minutes. The scaling of about 7.6e-3 CPU minutes a transistor-event, taken from the first landing, was optimistic by about three times for this netlist. The same run met every whole-modulator row it finished: a density of 0.6249 at all four corners and in mismatch samples 1 to 4, and 306.8 uW at tt_27C_1v20.

At this T the 18 whole-modulator runs of a sign-off run take three waves of about an hour on eight cores, and CI stops at two hours. Each is therefore still cut at one minute in the sign-off configuration, and their rows stand in signoff/pending with the figures above; make typ and make selftest run them uncut from benches/uncut.toml. Where the 638 timepoints of a clock now fall, and fewer transistors in the amplifiers' CMFB networks and in int2's register and gating, are the next steps.

## 21. int2 settled 2.2% short in P2 at ss_105C_1v08

int2_step at ss_105C_1v08 left 2.19% of each P2 step at its end, against the 1.5% budget, and every coefficient about 2% low, which put B3 at 0.1454 (3.1% low). B4 read 0.0962 at ff_m40C_1v32 (3.8% low). ota2_ac's single-pole estimate at that corner was 0.80%, so the circuit settled slower than the open-loop figures predicted.

The last 66 ns of each P2 step in int2_step at ss_105C_1v08 decay as one exponential of 38 ns, with no slow second component, and ota2's fold nodes settle within 1 mV by 70 ns into the step. The loop is simply slower in place than on the AC bench: about 16.0 MHz of unity-gain frequency against ota2_ac's 17.7 MHz. Most of the gap is the AC bench's ideal capacitors, which stay at their nominal values while int2's MIM capacitors are 10% larger at the slow corner; with every bench capacitor scaled by 1.1 the P2 estimate becomes 1.22%. The bench is left as it is and listed in signoff/pending, so int2_step's in-circuit residual is the binding figure.

| attempt (int2_step, ss_105C_1v08, schematic) | settle_p2_pct | B3 |
|---|---|---|
| as built | 2.19 | 0.1454 |
| transfer switches doubled (banks 100 um, A1 and C0 20 um) | 2.15 | |
| ota2 folded branches 10% stronger (216.5 uW at tt_27C_1v20) | 2.22 | 0.1463 |
| cascode boosters at 3 uA and 4.5 uA | 2.27, 2.31 | 0.1470 |
| tail 110 uA, top sources 25 uA | 1.53 | 0.1477 |
| tail 120 uA, top sources 20 uA | 1.12 | 0.1487 |
| tail 120 uA, top sources 20 uA, B4 3.2% larger (built) | 1.13 | 0.1481 |

Fix: ota2's tail takes 120 uA and its top sources 20 uA each, so the input pair's gm rises by about 20% while the sinks keep 80 uA and ota2's power rises by about 1% (201.6 uW at tt_27C_1v20, against 199.7 uW). B4 is 1.24 pF a side, 3.2% over its ratio, because it read 2 to 4% low at every corner; B4 now spans 0.1010 to 0.1021 and B3 0.1481 to 0.1523 over the four corners, and the P2 residual is 1.13% at ss_105C_1v08 (int2_step, schematic, four corners). A low B4 had also pulled A1 and C0 down through the fit, since the fit's regressors are correlated; A1 moved between 0.1432 and 0.1475 over the attempts above.

The cascode boosters still collapse for a moment at the start of each transfer: the fold node jumps about 150 mV, the booster pulls one cascode gate down to about 0.02 V, and its 1.5 uA load takes about 27 ns to bring it back. Tripling the booster current removed the collapse but left the 38 ns tail unchanged, so the boosters were kept.


## 22. A looser charge tolerance stops where a latch regenerates

T depends strongly on the load on the machine. The 317-clock mod_dc at tt_27C_1v20 takes 988,009 Newton iterations (202,258 accepted and 79,990 rejected timepoints) in every run. Those iterations took 59.0 CPU minutes in the first uncut run of the sign-off configuration (section 20, eight runs and more on eight cores) and 30.3 CPU minutes in a run beside four to five other simulations (signoff sim, benches/uncut.toml, 2026-12-23). A 27-clock cut of the same deck (16 reset clocks) took 112 CPU s alone, 1.59 ms an iteration, and 124 to 157 s as eight copies in parallel, so T alone is about 26 minutes, an estimate scaled from the cut. Device evaluation is 90% of it.

Where the timepoints fall was read from a dump of every node over two running clocks. About 460 of the 638 accepted timepoints a clock fall in eight clusters of 35 to 80 points, one for each edge event of the clock generator: the early phase, its delay ladder, the main phase, the strobe and the register capture each add a cluster of transitions, and the rest follow the 4 ns step limit and the amplifiers' settling. Fewer transistors can still cut T, but each cluster holds the edges that the non-overlap and early-phase rows demand, so no circuit change in reach takes T from about 26 to 20 minutes at the project's tolerances.

The tolerances were therefore measured on the 27-clock cut at tt_27C_1v20 (Newton iterations, default 70,777):

| setting | iterations | end-of-P2 error in v1, w against reltol 2e-5 |
|---|---|---|
| reltol 1e-4 (project) | 70,777 | 0.002 mV, 0.025 mV |
| reltol 2e-4, 5e-4, 1e-3 | 59,158, 46,159, 37,148 | |
| trtol 14 | 60,084 | |
| trapezoidal integration | 56,200 | |
| 20 ns step limit in place of 4 ns | 68,244 | |
| itl4 5 or 20, bypass, xmu | 70,777 (no change) | |
| chgtol 1e-13 | 45,752 | 0.007 mV, 0.028 mV |
| chgtol 3e-13 | 36,408 | 0.022 mV, 0.104 mV |
| chgtol 1e-12 | 28,638 | a comparator decision flipped in P1, bits differ |

The charge tolerance is the lever: the logic, the switches and the phase lines carry charges below the default chgtol of 1e-14, and their steps follow it. At chgtol 3e-13 the whole 317-clock run took 11.7 CPU minutes at tt_27C_1v20 with a density of 0.62493 and 306.7 uW, within 0.0001 of the default run, and ran to its end at ss_m40C_1v08 (0.62491). It stopped with "timestep too small" at ff_m40C_1v32 (3.683 us, a reset clock) and at ss_105C_1v08 (95.81 us); chgtol 1e-13 stopped at tt_27C_1v20 (46.74 us) and ran at ff_m40C_1v32 (0.62497). A stop once in three runs cannot pass a sign-off of 18 runs, so the tolerance stays at its default.

Node dumps up to the stops show two places. At the ff_m40C_1v32 stop the comparator latch is regenerating from a balanced start (the reset clocks strobe it at zero input), and the ss_105C_1v08 stop falls 4.1 ns into a clock, at the strobe. In the reproducer below the step doubles at each point through the regeneration (26, 47, 93, 187 ps at ss_105C_1v08), because the truncation error of a small difference stays under the loose tolerance, until it is about 1.5 times the latch's time constant (108 ps), where the second-order Gear step of a growing mode is singular. Newton fails there and never recovers: the retries shrink the step to 5e-21 s, and 100 iterations a point in place of 10 end the run at the same instant. The tt_27C_1v20 stop lies in the clock generator, where high2 rises on the slow ramp of its delay ladder with a 277 ps step; its mechanism was not found. tests/cases/comparator_stop.sp reproduces the first kind with the comparator and the kit's flip-flop, which was the register then (54 transistors), strobed at zero input: at chgtol 3e-13 it stops at 17.50 us at ss_105C_1v08, and at the default it runs its 300 strobes to the end at all four corners (`signoff sim tests/cases/comparator_stop.toml comparator_stop --corner ss_105C_1v08`).

Three comparator changes were run on that reproducer, at chgtol 3e-13 and 1e-12, zero and +/-0.5 mV inputs and three corners (12 runs each). The comparator as built stopped in 2 of 12 runs. 73 fF and 150 fF MIM capacitors on the latch outputs stopped in 5 and 4 of 12, and 600 fF with inverters and a NAND latch in place of the NOR latch in 5 of 12. Larger latch nodes lengthen the regeneration and give the step more room to reach the singular point, so none was kept.

Four more reproducer runs at chgtol 3e-13 show that a balanced start is not needed. With a standing input of -2 mV the reproducer ran to its end at ss_105C_1v08 and ff_m40C_1v32, but with -10 mV it stopped at ff_m40C_1v32 at 105.72 us, in the 295th strobe. A node dump up to that stop shows steps of 220 to 260 ps through the strobe, in which the first-stage outputs fell from 1.26 V to 0.40 V and a latch output rose from 0.02 V to 0.46 V within one step, and Newton failed just after the latch began to part, at a 59 ps step. 250 fF on each latch output let every run finish, because the latch then never regenerated far enough to set the NOR latch (Q stayed low at both inputs), and 500 fF stopped in the first strobe. No latch load makes the loose tolerance safe, so the whole-modulator runs keep the project's tolerances.

The self-test decks cost more than mod_dc for the same 317 clocks: 373,269 and 374,842 accepted timepoints and about 1.62 million Newton iterations each, 52.3 and 52.6 CPU minutes at tt_27C_1v20 against mod_dc's 204,488 and 31.1 minutes in the same wave of runs (signoff sim, benches/uncut.toml, 2026-12-23). They count 160 and 96. On a 27-clock cut of selftest_hi at tt_27C_1v20 the count is 26,454 accepted timepoints against mod_dc's 14,769, spread evenly over the clock. Without the counter and its bridges the cut gives 14,832, and with the input adc_bridge alone (no d_cosim and no dac_bridge) 26,454 again, so the one input bridge doubles the timepoints of the whole analog circuit. The cause is in section 23.

## 23. The self-test bridge tightened the truncation tolerance

The input adc_bridge of the self-test decks doubled the timepoints of the whole analog circuit (section 22). Cause: when a circuit holds any XSPICE code model, ngspice replaces trtol by the option xtrtol, whose default is 1, against trtol's default of 7, and a trtol given in .option is overridden. A pulse source into an RC and diode load shows it alone: 6,733 accepted timepoints without a code model, 8,146 with an adc_bridge on an unconnected DC node or with an analog gain block, and 8,146, 7,297 and 6,733 at xtrtol 1, 3 and 7. Fix: the sign-off configuration sets xtrtol together with trtol (both 14 since section 25), so the self-tests run at the truncation tolerance of mod_dc. With xtrtol=7 the 27-clock cut of selftest_hi at tt_27C_1v20 gives 14,822 accepted timepoints and 71,021 Newton iterations against 26,454 and 113,969 before, and 14,832 and 71,194 without the counter and its bridges.

## 24. Output register from the phases

The kit's dfrbp_1 took 34 transistors and buffered P2 inside itself. It is replaced by a two-phase register of 14 transistors (spice/register.sp): a master transmission gate open in P1 and a slave open in P2, each holding its node dynamically for half a clock, as the bank divider does. The decision is taken at the end of P1 and appears on Y as P2 rises, as before.

The first cut gated the reset after the master, so a release of RST_N in the middle of P2 passed straight through the open slave. Y stepped while B3's bottom plates sat on the virtual grounds, and int2 took a kick that left w at -288 mV at the first strobe, against -0.5 mV with the flip-flop (10-clock cut of mod_dc, tt_27C_1v20). Fix: the reset NAND gates D ahead of the master, so Y changes only as P2 rises. The 10-clock cut then gives the same bits as the flip-flop, with w within 0.1 mV at every strobe and Y 0.2 ns later, in 77,262 Newton iterations against 77,945. The top level has 297 transistors, against 317.

## 25. Truncation tolerance 14

With the self-tests mended (section 23) and the register (section 24), T was still 22.5 CPU minutes (mod_dc at tt_27C_1v20 beside two to six other runs, 205,000 accepted timepoints and 1,003,488 Newton iterations, signoff sim, 2026-12-24), over its 20-minute budget. The charge tolerance cannot be loosened (section 22), and the truncation tolerance is the next lever: trtol 14 gave 15% fewer iterations on the 27-clock cut. It loosens only the step control, not Newton's convergence.

The comparator reproducer was run first at trtol 14, with zero and -10 mV inputs at the four corners: all eight runs ended, with Q low at every strobe at -10 mV, as at the default tolerances. At chgtol 3e-13, by contrast, the reproducer at -2 mV and -10 mV had given Q high at ss_105C_1v08, the wrong decision, so that tolerance is also inaccurate and not only fragile. The sign-off configuration then set trtol=14 with xtrtol=14, so that the self-tests follow it, and a whole sign-off run on eight cores ended every whole-modulator run. At tt_27C_1v20 mod_dc gave a density of 0.624921 against 0.624920 at trtol 7, with 165,166 accepted timepoints and 846,271 Newton iterations in 20.0 CPU minutes among eight runs in parallel. Every run of the 18 took 18.7 to 20.9 CPU minutes, and the whole sign-off run took 64 minutes on eight cores (`make check`, 2026-12-24).


## 26. The int2 step record did not follow the int2 equation

A whole-record fit of the linear int2 equation (section 29 has the fit) to the int2 step records of the run-time design gave d = B2 - B1 of -0.0011 over clocks 20 to 80 at tt_27C_1v20, but +0.0017 over clocks 20 to 50 and +0.0001 over clocks 50 to 80, and the whole window's residual (4.0e-4 of full scale) was four times either half's (int2_step, four corners, schematic). The same held at every corner. The equation missed three effects, found one after the other from the records and the waveforms.

The first was the bench. v1 and x were continuous sines, and the fit read them at 0.48 of the clock while the A1 and C0 capacitors take them when P1E falls, a few nanoseconds later and at a time that moves with the corner. Cosine terms of the two stimulus frequencies took the tt_27C_1v20 residual from 2.8e-4 to 0.9e-4. Fix: the bench holds v1 and x for each clock and changes them halfway through P2, while A1 and C0 are shorted. x is now at -6 dBFS (0.5 of full scale) and v1 at 0.15, so w spreads to 0.39 of full scale as in the modulator. The held stimulus costs nothing in run time: a 30-clock cut gave 21,972 accepted timepoints and 109,858 Newton iterations against 21,987 and 110,258 with the sines (`.option acct`, tt_27C_1v20).

The second was the banks' recharge in P1. Each P1 joins the emptied B1 bank and one B2 bank, 24 pF a side, to ota2's output, which dips by 80 to 90% of w within 15 ns and climbs back over the rest of P1. At ss_105C_1v08 w still moved by 1.4e-3 of full scale between 0.42 of the clock, where the fit read it, and the end of P1, where the banks take it. The shortfall grows faster than w, so the banks take s = q + c q^3 of the settled value q. Fix: the fit reads w just before P1E falls and carries c (about -0.05 at ss_105C_1v08 and under 0.01 elsewhere). ota2's gain at the edge of the swing, which also fell with w at that corner, was mended in the amplifier (section 27).

The third was a weight of the bit two clocks back, -2.2e-4 of full scale at tt_27C_1v20 and -4.0e-4 at ff_m40C_1v32, which took the one-clock residual from 1.8e-4 to 0.6e-4 and from 3.0e-4 to 0.4e-4 at those corners. No circuit path for it was isolated. The fit takes it as a drive, so that d does not bend to absorb it.

The attempts below were judged on the rows of section 29 (int2_step, four corners, schematic).

| attempt | halves apart, tt / ss_105C / ss_m40C / ff | whole residual over a half's, tt / ss_105C / ss_m40C / ff |
|---|---|---|
| sines, clocks 10 to 80, w as the banks take it, recharge cubic | 0.00000 / 0.00055 / 0.00098 / 0.00053 | 4.35 / 10.3 / 2.59 / 2.99 |
| held stimulus at -6 dBFS, clocks 20 to 200, w as the banks take it, recharge cubic | 0.00054 / 0.00030 / 0.00002 / 0.00115 | 1.13 / 2.70 / 1.40 / 1.22 |
| the same with the bit two clocks back as a drive | 0.00027 / 0.00032 / 0.00005 / 0.00052 | 1.22 / 3.02 / 1.43 / 1.17 |
| the same, with ota2 mended, B4 at 1.2 pF and the B1 bank resized (section 29) | 0.00011 / 0.00000 / 0.00052 / 0.00009 | 1.19 / 2.25 / 1.51 / 1.13 |
| the same, with every bank's P1 gates 100 um (section 30) | 0.00016 / 0.00003 / 0.00004 / 0.00006 | 1.21 / 1.57 / 1.32 / 1.12 |
| the same, with the P2 shorts also 100 um (withdrawn) | 0.00014 / 0.00000 / 0.00019 / 0.00028 | 1.21 / 2.03 / 1.58 / 1.11 |
| the same, with the P1 gates 150 um (withdrawn) | 0.00057 / 0.00013 / 0.00080 / 0.00046 | 1.48 / 2.00 / 1.27 / 1.09 |

Within the record, d still drifts with the window: four windows of 60 clocks at tt_27C_1v20 gave -0.0001 to +0.0006. At ss_m40C_1v08 the one-clock residual stays at 3.5e-4 with every term tried, and the B1 bank's plate lags w by about 6e-4 of full scale at the end of P1, because its 50 um transmission gates run with both devices near threshold there (1.4 kohm a gate against 0.1 kohm at tt_27C_1v20, ota2_ac operating point). Wider bank switches are the next step there.

## 27. ota2 lost its gain at the edge of the swing at ss_105C_1v08

ota2's incremental DC gain over +/-0.3 V of differential output, which the ota2_ac bench now measures with four extra instances held at -0.3, -0.15, +0.15 and +0.3 V, was 81.6 dB at tt_27C_1v20 but 61.4 dB at ss_105C_1v08, against 66 dB. At +0.3 V the high output sat at 0.757 V, which left 0.32 V at 1.08 V for the PMOS cascode and its top source, and the pair needed about 0.38 V, so the cascode XM7 ran in triode (VDS 0.100 V, VDSAT 0.166 V). With the CMFB closed, the differential gain follows the weaker side's output impedance.

Fix: every PMOS device mirrored from IBIAS is three times wider at the same length, so the top sources run near weak inversion (VDSAT 0.17 V in place of 0.21 V) at unchanged currents. The cascode bias diode XMB6 is wider, so the freed headroom goes to the cascodes, which are 80 um wide in place of 58 um. The gain over the swing is now 70.7 dB at ss_105C_1v08 and 81.9 to 86.9 dB elsewhere (ota2_ac, four corners, schematic).

Two failures followed. The tail, drawn in 18 um fingers against a 12 um reference, mirrored 106 uA in place of 120 uA, so it is now drawn in 12 um fingers and gives 119.7 uA. The sinks then carried 1.6 uA more, the output common mode moved to 7.9 mV from VCM at ss_105C_1v08, and the CMFB's replica sink was trimmed from 8.25 um to 8.1 um, which gives +6.1 mV there and -6.5 mV at ss_m40C_1v08. ota2 draws 205.8 uW at tt_27C_1v20, against 201.6 uW, because its tail no longer mirrors 3% short.

## 28. B4's trim followed the fit

B4 was drawn 3% over its 1.2 pF ratio because the one-clock fit read it 2 to 4% low (section 21). With the held stimulus the same capacitor read 0.1014 to 0.1027, and 0.1023 to 0.1030 with the bit two clocks back in the fit, close to the row's 0.103 (int2_step, four corners, schematic). Which of the two changes removed the low reading was not isolated. Fix: B4 is 1.2 pF again.

## 29. The B1 bank places the zero pair

The double integrator's zeros are the roots of z^2 - (1 + B1) z + B2, so they rest on d = B2 - B1, and the SNDR is best with d near 0.0017 (zero pair near 18.5 kHz). step_fit measures d by running the int2 equation of section 26 from two fitted starting states over clocks 20 to 200, driven only by the recorded v1, x and bits, and fitting every parameter to every sample of w by Gauss-Newton. The same fit over each half of the record gives zero_d_first and zero_d_second, and d counts where they agree within 4e-4 and the whole residual is at most 1.5 times the smaller half's.

The run-time design gave d of 0.0001 to 0.0006 over the four corners with the fit of section 26. Each side's B1 bank was then made 17.4 fF smaller by drawing one of its four units 0.26 um narrower (cap_cmim's area and perimeter terms, 67.1 fF a micrometre of width), which lowers B1 by 0.145%. With B4 back at 1.2 pF (section 28) and ota2 mended (section 27), int2_step gives the figures below (four corners, schematic). ota2's gain adds about 2.5/A to d, 0.0004 at ss_105C_1v08 against 0.0002 at tt_27C_1v20.

| corner | d | standard error | first half | second half | whole residual over a half's | recharge cubic |
|---|---|---|---|---|---|---|
| tt_27C_1v20 | 0.00168 | 0.000013 | 0.00178 | 0.00168 | 1.19 | -0.008 |
| ss_105C_1v08 | 0.00179 | 0.000010 | 0.00155 | 0.00155 | 2.25 | -0.054 |
| ss_m40C_1v08 | 0.00140 | 0.000012 | 0.00141 | 0.00089 | 1.51 | -0.010 |
| ff_m40C_1v32 | 0.00155 | 0.000011 | 0.00145 | 0.00136 | 1.13 | -0.007 |

d lies between 0.0014 and 0.0018 at every corner, inside the 0.0008 to 0.0026 of the zero-pair row. At ss_105C_1v08 the whole record's residual is still 2.25 times a half's, and at ss_m40C_1v08 the halves lie 0.00052 apart with a ratio of 1.51, so d is not yet established at those two corners and both rows stand in signoff/pending. ota2's redesign also brought int2's P2 residual at ss_105C_1v08 from 1.14% to 0.93%.

## 30. The banks' P1 gates ran near threshold at ss_m40C_1v08

At ss_m40C_1v08 the 50 um transmission gates that join the banks to ota2's output in P1 ran with both devices near threshold at w's common mode (1.4 kohm a gate, ota2_ac operating point). The B1 bank's plate still lagged w by about 6e-4 of full scale when P1 ended, the one-clock residual stayed at 3.5e-4, and the two halves of the step record gave d 0.00052 apart (section 26).

Fix: the P1 gates of the B1 bank and of both B2 banks are 100 um, twice as wide. The P2 shorts stay at 50 um. int2_step then gives the figures below (four corners, schematic, 2026-12-24):

| corner | d | standard error | first half | second half | whole residual over a half's | recharge cubic | P2 residual | P1 recharge residual |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 0.00160 | 0.000007 | 0.00156 | 0.00140 | 1.21 | -0.014 | 0.08% | 0.008% |
| ss_105C_1v08 | 0.00165 | 0.000016 | 0.00153 | 0.00155 | 1.57 | -0.043 | 1.01% | 0.17% |
| ss_m40C_1v08 | 0.00156 | 0.000028 | 0.00148 | 0.00151 | 1.32 | -0.017 | 0.42% | 0.11% |
| ff_m40C_1v32 | 0.00158 | 0.000009 | 0.00139 | 0.00145 | 1.12 | -0.007 | 0.00% | 0.00% |

The halves now agree within 0.00016 at every corner, and the P1 recharge residual at ss_m40C_1v08 fell from 0.73% to 0.11%. d lies between 0.00156 and 0.00165, so the B1 bank was not resized. Only the ratio at ss_105C_1v08 (1.57 against 1.5) still misses; the banks' recharge slews there (cubic -0.043), and a term in q abs(q) or a slow drift of the offset, each tried in the fit on this record, took it only to 1.53 or 1.54.

Two further trials were withdrawn. With the P2 shorts also 100 um, the ratio rose to 2.03 at ss_105C_1v08 and 1.58 at ss_m40C_1v08. With the P1 gates 150 um, the halves moved 0.00057 apart at tt_27C_1v20 and 0.00080 at ss_m40C_1v08. The fit's figures move by more than their standard errors between sizes that change the circuit little, so the 100 um gates are taken for their settling, not for the fit's figures alone.

The wider gates load P1, P1N and the four P1 bank phases with about 0.1 pF more each (48 fF of gate charge a volt for each 50 um device, tt_27C_1v20), so the clockgen bench's loads are now 0.7 pF on P1 and P1N and 0.4 pF on the P1 bank phases. The clock rows are met at the four corners (non-overlap 3.77 ns at ff_m40C_1v32), and the clock generator draws 22.2 uW at tt_27C_1v20, against 20.5 uW (clockgen, four corners, schematic). ota2_ac's P1 network carries the same gates.


## 31. T over its budget again, with the circuit's cost unchanged

The fresh-clone CI runs after the zero pair was placed gave T of 26.3 CPU minutes and, after the banks' P1 gates were widened, 25.1 and 24.1 minutes, against the 20 minutes of the budget. The solver work did not grow: 164,511 and 162,436 accepted timepoints and 842,970 and 825,307 Newton iterations, against 165,166 and 846,271 at the landing that met the budget. The time per iteration rose from 1.42 ms to 1.8 to 1.9 ms. Two pairs of 30-clock mod_dc cuts at tt_27C_1v20, run side by side on the circuits before and after the zero-pair change, took 201 and 207 s against 218 and 188 s for 119,100 and 119,192 iterations, so the cause is the machine's speed, not the circuit. No fix is made yet: meeting the budget on this machine needs about a fifth fewer transistor-events, from the places named in section 20, and T stands in signoff/pending.

## 32. The kit's via procedures refused every via

layout/ota1.tcl draws in microns, but the kit's Magic procedures for Via1 to Via4 read the box in internal units. Under `units microns` each call stopped with "Via1 width must be at least 0.2um", and the first extraction found 216 nets against the schematic's 25. Fix: the script's via helper switches to internal units around each call.

## 33. LVS refused ota1's wire loads

The estimated wire loads CW1 to CW4 in spice/ota1.sp are ideal capacitors, which the LVS check refuses. Fix: they are deleted. The extracted netlist carries the drawn wiring (819 fF in all), and ota1 has its layout key in the modulator's configuration, so every whole-modulator run simulates the extracted ota1.

## 34. Diffusion more than 20 um from a tie

With one 1 um tap at the left end of each row, 22 places broke the latch-up rules LU.a and LU.b. Fix: each tap continues as a strip along the bottom of its row. The strips first reached under the separate wells of XMRB, XMCPP and XMCPN (NW.d, NW.e, LU.b), which were then extended by 0.8 um.

## 35. Metal spacing at the 0.13 um switches

At the CMFB switches the gate via's Metal2 came within 0.155 um of the device's drain and source vias (M2.b, 48 places), and a Metal1 bridge narrower than the via pad left 0.015 um notches (M1.b, 86 places). Fix: the gate via sits 0.2 um above the poly contact bar, joined to it by a Metal1 bridge as wide as the pad (0.3 um).

## 36. ota1's gain and ota2's P2 settling against the amplifier budget

Section 9 left ota1 at 54.7 dB at ss_105C_1v08 against the 60 dB of the amplifier budget. The regulated NMOS cascodes of the run-time redesign (XMBP, XMBN with their loads XMLP, XMLN) closed it. The lowest incremental gain over the output swing is now 63.1 dB at ss_m40C_1v08 and 63.3 dB at ss_105C_1v08, and 72.0 and 73.5 dB at tt_27C_1v20 and ff_m40C_1v32 (ota1_ac, four corners, extracted layout, 2026-12-24).

ota2's P2 settling was estimated at 1.33% at ss_105C_1v08 in the first landing, against an aim of 1%. In circuit the int2 step bench now leaves 1.01% at the end of P2 at ss_105C_1v08 and at most 0.42% at the other corners (section 30), against the own row's 1.5%. The plan's difference-equation runs put the cost of a P2 residual with the zeros placed below 0.4 dB of SNDR at 1% and leave 74.7 dB at 3%, so the 0.01% over the aim costs nothing that those runs resolve. The model of the next stage takes the measured residual at each corner and gives the figure that confirms this.

## 37. Comparator offset from 30 samples

30 fixed-seed mismatch samples of the comparator, which now strobes on P2 and P2N, gave a mean offset of -0.02 mV and a sigma of 4.22 mV, so mean and 3 sigma lie within -12.7 and +12.6 mV against 20 mV (comparator, tt_27C_1v20, 30 samples, schematic, 2026-12-24). Every sample finished. The row comparator_offset holds this in sign-off.

In sample 7 (offset -8.25 mV, hysteresis 0.60 mV) the decision on a 1 mV step below the offset came four strobes late, so its t_decide_ns read 1418 ns. The other 29 samples decided within 0.886 to 1.086 ns. The decision row is judged on the nominal comparator at each corner. The six samples of the modulator's mismatch seeds, run once outside CI, decided within 0.944 ns (comparator, tt_27C_1v20, six samples, schematic, 2026-12-24). A decision that needs slightly more than 1 mV beyond the measured trip point acts as a small extra offset or hysteresis at the quantiser, where the loop shapes it like the offset.

## 38. The int2 fit rows on the mismatch samples

int2_step on the six fixed-seed mismatch samples at tt_27C_1v20 gave d between 0.00154 and 0.00184 (0.00160 without mismatch) with standard errors under 1e-5, so the zero pair stays placed (int2_step, six samples, schematic, 2026-12-24). Two of the fit's consistency rows missed. In sample 4 the halves of the record gave 0.00209 and 0.00160 (0.00049 apart, against 0.0004), and in sample 6 the whole record's residual was 1.62 times the better half's (against 1.5). The other samples gave at most 0.00029 and 1.33.

The record as built and two attempts are below (int2_step, tt_27C_1v20, six samples and the nominal run, schematic, 2026-12-24).

| attempt | halves apart, worst sample | whole residual over a half's, worst sample | d over the samples |
|---|---|---|---|
| 200 clocks, clocks 20 to 200 fitted (as built) | 0.00049 (sample 4) | 1.62 (sample 6) | 0.00154 to 0.00184 |
| the same records fitted from clock 40 or 60 | 0.00094 or 0.00063 (sample 4) | 1.86 or 2.02 (sample 6) | 0.00147 to 0.00174 |
| 300 clocks, clocks 20 to 300 fitted | 0.00011 (sample 2) | 2.99 (sample 5), five of seven runs over 1.5 | 0.00154 to 0.00177 |

The whole-record d moved by under 0.0001 between these fits of one record, while each half's d moved by up to 0.0005. A longer record brings the halves together but leaves the whole record further from any one set of constants, so something in int2 drifts slowly over hundreds of clocks. The difference equation has no term for it, and the fit cannot tell it from a change of d within a half. A third attempt came from the crossings (section 39). Two sizes of ota2's boosters, each run without mismatch, moved the halves at ss_m40C_1v08 from 0.00015 to 0.00080 and 0.00085 and left d within 0.00149 to 0.00170, so the fit's consistency follows small changes of ota2 while d does not. The rows stay as they are, the 200-clock record stays, and the misses on the samples are listed in signoff/pending with these figures.

## 39. Crossings: ota2's fold nodes at ff, 105 C and 1.08 V

Each block's shortest bench was run once at four crossings of the specification's ranges: ss_m40C_1v32 (slow and cold at the top supply, since the sign-off corners hold slow devices at the bottom supply both hot and cold), ff_105C_1v08 (fast and hot at the bottom supply), ss_105C_1v08_bcs and ff_m40C_1v32_wcs (passives against transistors). Every block worked and met its rows there except ota2 and the int2 fit (`make crossings`, schematic apart from the extracted ota1, 2026-12-24).

At ff_105C_1v08 ota2's output common mode sat 21 mV above VCM in the clocked copy and 27 mV in a held copy, so ota2_ac stopped on its 10 mV check, and int2_step gave d = 0.00264 against 0.0026. The boosters hold the fold nodes at their own VGS, which at fast, hot devices is only 0.10 V. The sinks then leave saturation, need 0.226 V on CMC where the replica gives 0.207 V, and lose output resistance, so ota2's gain falls and d rises.

| attempt | fold node at ff_105C_1v08 | common-mode error, worst of five corners | d at ff_105C_1v08 | fit rows at the sign-off corners |
|---|---|---|---|---|
| boosters 12/2 um at 1.5 uA (as built) | 0.10 V | 27.0 mV (ff_105C_1v08) | 0.00264 | as in section 30 |
| boosters 6/2 um at 1.5 uA | | 13.6 mV (ff_105C_1v08) | not run | not run |
| boosters 3/2 um at 1.5 uA | 0.19 V | 8.3 mV (ss_m40C_1v08) | 0.00194 | halves 0.00085 and ratio 2.42 at ss_m40C_1v08, ratio 3.58 at ss_105C_1v08 |
| boosters 6/2 um at 3 uA | | 8.2 mV (ff_105C_1v08) | 0.00166 | halves 0.00080 and ratio 2.21 at ss_m40C_1v08 |
| boosters 3/2 um with the replica 8.6 or 9.1 um wide | | 13.0 or 18.4 mV (ff_105C_1v08) | not run | not run |

The common-mode errors come from ota2_ac at tt_27C_1v20, ss_105C_1v08, ss_m40C_1v08, ff_m40C_1v32 and ff_105C_1v08, the other figures from int2_step at the four sign-off corners and ff_105C_1v08 (schematic, 2026-12-24). The narrower or denser boosters mend the crossing, keep d between 0.00149 and 0.00194 everywhere and keep ota2's gain over the swing at 70.9 dB or more, but each breaks int2_zero_halves at ss_m40C_1v08, a row met as built. No size was therefore taken. The case stays as three rows at ff_105C_1v08 in a configuration of its own (signoff/crossings.toml), and they are listed in signoff/pending until ota2 is mended without that cost.

The int2 fit's consistency rows also missed at two crossings as built: the halves 0.00041 apart at ss_m40C_1v32, and the whole residual 1.72 and 2.22 times a half's at ss_m40C_1v32 and ss_105C_1v08_bcs. d lay between 0.00145 and 0.00174 at the crossings other than ff_105C_1v08. These are listed with section 38's misses.

The output register's dynamic nodes leak most at ff and 105 C. The self-test at +1/4 full scale counted 160 at ff_105C_1v08 (selftest_hi, with ota1 as a schematic, 2026-12-24), so the leak is harmless there.

## 40. The held copies' operating point in the modulator's configuration

The fresh-clone CI run with the extracted ota1 stopped ota1_ac at ff_m40C_1v32 in the modulator's configuration with "held inputs more than 50 mV from VREFN", while the same extracted netlist passed at that corner in ota1's own configuration. The clocked copy's figures agreed to 10 uV between the two runs, but under the modulator's options the held copies' operating point failed gmin and source stepping, and ngspice's transient fallback left their inputs off VREFN. Fix: the deck allows 1000 DC iterations for that operating point (`option itl1=1000`). More gmin and source steps alone did not converge. ota1_ac then met its three rows at the four corners in both configurations, with the same figures as before (23.3 MHz, 88.2 deg and 73.0 deg at worst, 2026-12-24).

The same CI run showed that a row given samples is judged on the samples alone, so adding samples to the int2 zero-pair rows had dropped their four corners. The samples now have rows of their own (int2_zero_mismatch and the three beside it), as density has density_mismatch.

## 41. CI over its 100-minute budget on a slower machine

The fresh-clone `.ci/run` of the README's operating-conditions change (2026-12-26, 8 cores) ended with rc 0 after 107.5 minutes, against the 100-minute budget of the plan's section on simulation time. It ran the same configurations as the run of section 40, which took 86.5 minutes. T did the same 819,710 Newton iterations in 29.6 CPU minutes against 27.5, at 2.16 ms an iteration against 2.0, and the other long runs rose alike (mod_dc 28.3 to 31.1, self-tests 29.3 to 31.8, int2_step 9.8 to 11.8 CPU minutes). Cause: the machine runs each iteration more slowly; the circuit's work did not change. No fix was made in this change, which touches the documents alone. make check runs the crossings' configuration (9.0 minutes on two cores, six idle) before the modulator's, so running the two side by side is the first step in reach, an estimate of most of those 9 minutes that no run has measured; the rest needs the transistor-events of simulation_time. Both stood in signoff/pending (ci_time until section 42, simulation_time).

## 42. CI stopped at 120 minutes

CI's run of 21d0fc9, the README's operating-conditions change, was stopped at 120 minutes, after the modulator's rows and before its faults had ended, so nothing of it landed. The same configurations had taken 107.5 minutes from a fresh clone here (section 41), so CI's machine ran at least an eighth slower. The work itself had to shrink. Three causes of work that no row needs were found.

Magic extracts each drawn finger and dummy of ota1 as a device of its own, 103 against the schematic's 31, so every transient that holds ota1 evaluated 369 PSP devices at each Newton iteration in place of 297, and device evaluation is 90% of the time (mod_dc at tt_27C_1v20 in the run of section 41: 1,589 of 1,773 s in matrix load). Fix: `make layout` merges the parallel fingers of Magic's netlist into one device each (layout/merge_fingers.py: summed w, ad, as, pd and ps, ng the finger count, no m=), drops the four shorted dummies and keeps every extracted capacitor, and ota1's extracted key points both configurations at that netlist. `signoff extract` hands back the project's own netlist once the key is set, and writes nothing for a layout that does not match, which would fail the planted layout fault's build, so the make rule takes Magic's netlist from the pex check of a configuration without the key, and the fault's build remakes the merged netlist. The kit's model divides a device's outer fringe capacitance by its finger count, so the merged ota1 has a little less gate-drain and gate-source capacitance and about 1.7% more unity-gain frequency (23.70 against 23.32 MHz at ss_105C_1v08).

The whole-modulator runs used the truncation tolerance of the step benches, which need it for d. Fix: mod_dc sets trtol 30 for itself, and the configuration sets xtrtol 30, which in a circuit with a code model ngspice takes in place of trtol; only the self-tests hold code models, so every short bench keeps trtol 14. The option must sit in the configuration: in the unlanded work of 2026-12-25 a 40-clock cut of selftest_hi at tt_27C_1v20 took 141,765 Newton iterations both with and without the deck's own `.option trtol=30 xtrtol=30`, so ngspice keeps the first xtrtol it reads in such a circuit. Before it was taken, the comparator's stop reproducer (tests/cases/comparator_stop.sp at the default chgtol, trtol 30) was run at zero input and at -10 mV at the four corners (`signoff sim`, 2026-12-26): all eight runs ended, the mean v(q) at -10 mV was 11 to 15 uV, so Q was low at every strobe, and at zero input it was 0.4996 to 0.4998 of VDD. trtol 40 and a 20 ns step limit had stopped or flipped decisions on the same reproducer in runs of the unlanded work, so they were not taken. In the fresh-clone run below, all 18 whole-modulator runs ended; mod_dc at tt_27C_1v20 took 676,223 Newton iterations and 127,211 accepted timepoints against 819,710 and 160,301 at trtol 14, and selftest_hi there 676,621 against 820,431. The densities lay within 0.00017 of the trtol 14 run (0.624894 to 0.625044 against 0.624871 to 0.625033 over the four corners and six samples; the plan allows 0.003), the power within 0.01 uW (319.104 uW), the self-tests counted 160 and 96 to 97 (159 to 160 and 96 to 97 before), and the lowest running virtual ground was 2.7 mV lower (+0.048 V at ss_m40C_1v08), with the merged ota1 in place as well.

make check ran ota1's and the crossings' configurations before the modulator's, the crossings' on two cores while six stood idle. Fix: the three run side by side. The planted int1 fault reran int1_step at four corners after the modulator's last row, 5.9 minutes with four cores idle. Fix: the fault and a row of its own at tt_27C_1v20 (int1_b0_typ) moved to signoff/int1_typ.toml, which also runs beside the modulator's (`signoff run signoff/int1_typ.toml`: SIGNOFF PASS, the row in 274 s and the fault caught in 299 s, 2026-12-26).

The fresh-clone `.ci/run` of b9893e5, which held the first three fixes (empty HOME, CI=true, the lock beside it, 8 cores, 2026-12-26), gave rc 0 after 86.6 minutes and 641 CPU minutes (38,456 s of user time): the modulator's rows 80.6 minutes and its faults 5.9, ota1 SIGNOFF PASS, the crossings and the modulator SIGNOFF OPEN with every failed row listed. mod_dc took 23.2 to 28.5 minutes a run, self-tests 21.4 to 24.0, int2_step 10.8 to 13.3 and int1_step 4.6 to 5.0. The first wave of eight mod_dc runs shared the cores with the crossings' and ota1's runs and took 2.47 ms of wall time a Newton iteration, against 2.07 ms for the same deck in the second wave.

The fresh-clone `.ci/run` of df87c7e, with the int1 fault moved as well (the same conditions, 2026-12-26), gave rc 0 after 82.7 minutes and 627 CPU minutes (37,634 s of user time), every figure as in the run of b9893e5: the modulator's rows 82.4 minutes and its one remaining fault 2 s; ota1 and int1_typ SIGNOFF PASS, the crossings and the modulator SIGNOFF OPEN with every failed row listed. The first wave of mod_dc runs shared the cores with the three other configurations and took 29.4 to 31.5 minutes (2.69 ms an iteration for T), the second-wave mod_dc runs 19.5 and 19.6 (1.75 ms). The end was a tail: the int2_step runs of the mismatch samples started last, after the self-tests, and two of them ran alone for the last few minutes. The run is within the plan's 100 minutes here. CI's machine ran at least an eighth slower than this one on the day's first run, and this one's time per Newton iteration of the same deck moved from 1.75 to 2.69 ms within one run, so the margin to CI's 120 minutes is of the size of that spread; the next steps in reach are to list the int2 rows ahead of the other own rows, so that its long runs start before the short ones, and to cut transistor-events (simulation_time).

## 43. Run-time history

This paragraph stood in the README's results until the fixes of section 42. It records T run by run, with the machine's speed at each.

T, the CPU time of the 317-clock mod_dc at tt_27C_1v20 on one thread at the configured tolerances (gear, reltol 1e-4, trtol 14), is 20.0 minutes with eight runs in parallel on eight cores, with 165,166 accepted timepoints (521 a clock) and 846,271 Newton iterations (5.1 a timepoint), measured with `.option acct` in a sign-off run of the configuration (`make check`, 2026-12-24). The 18 whole-modulator runs of that sign-off run took 18.7 to 20.9 CPU minutes each, and every one ran to its end. `.ci/run` from a fresh clone the same day gave the same timepoints and iterations, T of 19.6 minutes, runs of 17.9 to 21.8 minutes and SIGNOFF OPEN after 64 minutes. At trtol 7 the same deck gave 22.5 minutes beside two to six other runs and a density within 0.000001 of the trtol 14 run. The first landing took 76.6 minutes with 677 transistors at 12 edge events. The self-tests used to take 52 minutes, because their code models set ngspice's truncation tolerance to xtrtol (default 1), so the configuration sets xtrtol with trtol. A charge tolerance of 3e-13 gives 11.7 minutes but stops with "timestep too small" where the comparator latch regenerates and flips decisions of a few millivolts, so chgtol stays at its default (sections 22, 23 and 25; tests/cases/comparator_stop.sp reproduces the stop). The fresh-clone `.ci/run` after the zero pair was placed gave 164,511 accepted timepoints and 842,970 Newton iterations for the same run, within 0.4% of the figures above, but 26.3 CPU minutes, 1.87 ms an iteration against 1.42 ms. Two pairs of 30-clock cuts of mod_dc at tt_27C_1v20, run side by side on the circuits before and after that change, took 201 and 207 s against 218 and 188 s for 119,100 and 119,192 iterations, so the circuit's cost did not change and the machine has grown slower. The fresh-clone `.ci/run` after the banks' P1 gates were widened gave 162,436 accepted timepoints, 825,307 Newton iterations and T of 25.1 minutes (22.4 to 26.5 over the 18 whole-modulator runs), so T exceeds its 20-minute budget on this machine and stands in signoff/pending. The fresh-clone `.ci/run` with the extracted ota1 (2026-12-24) gave 160,301 accepted timepoints, 819,710 Newton iterations and T of 27.5 minutes (25.3 to 31.7 over the 18 whole-modulator runs), 2.0 ms an iteration. int2_step takes 9.6 to 12.4 CPU minutes a run. CI prints the CPU minutes, accepted timepoints and Newton iterations of every bench run, and the transistor count.
