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

The int2 step bench at tt_27C_1v20 gave B1 = 0.991 and B2 = 0.993 but A1 = 0.143, C0 = 0.094, B3 = 0.141 and B4 = 0.091, all low. A record of the bottom plates showed why. Between P1E falling and P2E rising a bottom plate floats, and the turn-off of a bootstrapped top-plate switch, sized for the 12 pF banks, kicks the floating pair down by 0.38 V on the 1.8 pF A1 capacitor and by 0.14 V on a bank. The B3 plates also moved in that gap, when the register captured at the end of P1, and took their bottom plates to -0.53 V. Below VSS the off bottom-plate switch and its junction conduct, and the charge that leaks is a larger share of a small capacitor's charge. Fix so far: the register captures once P2E has joined the bottom plates to the virtual grounds, so the B3 plates never float when they move. Still open: the sampling switches of the small capacitors are to be sized for their own capacitor, and the phase order is to keep every bottom plate held while its top plate moves.
