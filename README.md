# semvoicemod

semvoicemod is a third-order, single-bit, switched-capacitor delta-sigma modulator for voice-band input, in IHP SG13G2 on sg13_lv devices and one 1.08 to 1.32 V supply. Two fully differential integrators form the loop. The second integrator is a double integrator through the analog feedback of its own last two outputs (B1, B2), and digital feedback of the last two output bits (B3, B4) stabilises the loop. A delayed feed-forward path (C0) carries the input to the second integrator, so the first integrator carries only shaped quantisation error. The clock is 2.8224 MHz, the band 20 Hz to 24 kHz, and the input full scale 0.6 V differential.

## 1. Block diagram

The figure shows the signal path and the blocks of the top level (spice/semvoicemod.sp).

```
              TEST LEVEL
                  |
 INP,INN --> [ testmux ] --x--+-------------------------------+
             rsil taps 3/8,   |                               | C0 (delayed feed-forward)
             5/8 of VREF      v                               v
                        +-----------+  v1   A1  +--------------------------+  w   +------------+
                        |   int1    |---------->|          int2            |----->| comparator |--+
                        | Cs1 2x0.75|           | Ci2 12 pF, B1 bank,      |      | dynamic    |  |
                        | Ci1 15 pF |           | B2 banks a/b, B3, B4,    |      | latch + SR |  |
                        | ota1      |           | ota2, register, gating   |      +------------+  |
                        +-----------+           +--------------------------+                      |
                              ^  DAC gates              ^   B3, B4 (y)          D                 |
                              +-----------------------+-+----------------------<------------------+
                                                      |
                                                      +--> DOUT
  CLK, RST_N --> [ clockgen ]  P1 P1N P1E, P2 P2N P2E, P1A/P1B P2A/P2B (even/odd banks) and complements
  IBIAS 10 uA --> [ bias ]      5 uA to each OTA
```

Every mid-rail switch is a transmission gate driven by a phase and its complement. All capacitors of one integrator side share one bottom-plate node, which P1E joins to VREFN and P2E to the virtual ground, so both virtual grounds sit at a common mode of 0.3 V and stay above VSS through the transfer kicks. int2 holds the output register, which takes D at the end of P1 and shows it on Y as P2 rises, and makes the DAC gating that int1 and B4 read. The comparator evaluates while P2N is high.

Each early phase rises and falls at least 1 ns before its main phase, so a bottom plate is joined before its top plate moves and released before its top plate is released. A clock has eight distinct edge events: on each CLK edge one early phase falls, its main phase follows, and after the non-overlap gap the other early phase and its main phase rise. The complements, bank phases, divider, strobe and capture ride on those edges.

RST_N resets the bank divider, the output register and both integrators, whose virtual grounds are held at VREFN and whose outputs are shorted together. The clock must run while RST_N is low for the switched-capacitor CMFB loops to settle and the divider to clear; the benches hold RST_N low for 16 clocks after the supply ramp.

Every figure in section 2 holds at the conditions in this table.

| pin | condition |
|---|---|
| VDD, VSS | supply, 1.08 to 1.32 V |
| VREFP, VREFN | 0.9 V and 0.3 V; full scale is VREFP - VREFN |
| VCM | 0.6 V |
| INP, INN | common mode 0.6 V, differential within +/-0.6 V |
| IBIAS | 10 uA into the pin; the bias block gives 5 uA to each OTA |
| CLK | 2.8224 MHz, 50% duty |
| RST_N | low for 16 clocks with CLK running after the supply ramp |
| TEST, LEVEL | TEST high selects the internal level, LEVEL high +1/4 and low -1/4 of full scale |
| DOUT | the output bit, read at the rising CLK edge |

## 2. Results

### 2.1 Transistors and run time

The table gives the transistor count of each block of the top level, from `make transistors` (tools/transistors.py flattens spice/semvoicemod.sp and the kit's cell netlist and counts every sg13_lv device; capacitors and resistors count as none).

| block | transistors | first landing |
|---|---|---|
| bias | 3 | 3 |
| testmux | 20 | 30 |
| clockgen | 86 | 160 |
| int1 with ota1 (31) | 49 | 105 |
| int2 with ota2 (35) and the register (14) | 115 | 351 |
| comparator | 20 | 24 |
| DOUT buffer | 4 | 4 |
| total | 297 | 677 |

T, the time of the 317-clock mod_dc at tt_27C_1v20 on one thread at the configured tolerances (gear, reltol 1e-4, trtol 30 for the whole-modulator runs and 14 for the short benches), took 676,223 Newton iterations and 127,211 accepted timepoints in 30.3 minutes in the fresh-clone `.ci/run` of df87c7e (2026-12-26), against the 20-minute budget. That first wave of eight mod_dc runs shared the eight cores with the runs of ota1's, the int1 fault's and the crossings' configurations, and the same deck on mismatch samples 5 and 6 (666,944 and 676,895 iterations) took 19.6 and 19.5 minutes in the second wave. The minutes are ngspice's analysis time of each run. That CI run took 82.7 minutes in all (627 CPU minutes). T stands in signoff/pending (simulation_time). CI prints each bench run's minutes, accepted timepoints and Newton iterations, and the transistor count. The history of T and of CI's time is in the design notes, section 43.

### 2.2 Figures

Every figure below comes from schematic transistors with estimated wire loads, except ota1's, which come from its extracted layout with the parallel fingers merged (section 2.5); none comes from the model. The ota1, int1, density, power, lowest running virtual ground and self-test rows come from the fresh-clone `.ci/run` of b9893e5 (2026-12-26, 86.6 minutes, rc 0), which that of df87c7e (82.7 minutes, rc 0) repeated with the same figures, and in which the modulator's configuration ended in SIGNOFF OPEN with every failed row listed in signoff/pending and ota1's configuration in SIGNOFF PASS. The comparator offset comes from 30 fixed-seed mismatch samples (comparator, tt_27C_1v20, 2026-12-24). The ota2, int2 and clock generator rows come from `signoff sim` runs of ota2_ac, int2_step and clockgen at the four corners after the banks' P1 gates were widened to 100 um (2026-12-24). The rows of the comparator's decision time, the switches, the test levels and the counter come from the sign-off run of that day (`make check`, 2026-12-24, SIGNOFF OPEN with only the unbuilt model, agreement and flow rows failing, 64 minutes of wall time). For every row among these that the modulator's configuration judges, the two CI runs above gave the same figure to the digits shown. Where four corners were run, the worst value is given with its corner.

| figure | value | limit or aim | run (bench, corners) |
|---|---|---|---|
| ones density at +1/4 full scale, clocks 45 to 300 | 0.62489 at ss_m40C_1v08 to 0.62504 at ss_105C_1v08, 0.62490 to 0.62504 in the six mismatch samples | 0.605 to 0.645 | mod_dc, four corners and six samples |
| supply power, references and IBIAS excluded | 319.1 uW at tt_27C_1v20 | at most 330 uW | mod_dc, tt_27C_1v20 |
| lowest virtual ground while running | +0.048 V at ss_m40C_1v08 | at least -0.1 V | mod_dc, four corners |
| self-test counts | 160, 96 to 97 | 160 and 96 within 6 | selftest_hi, selftest_lo, four corners |
| ota1 unity-gain frequency, P2 load (P1 load), extracted | 23.7 MHz (25.8 MHz) at ss_105C_1v08, against 25.6 MHz on the schematic | at least 15 MHz | ota1_ac, four corners |
| ota1 phase margin, lower of P1 and P2, extracted | 88.2 deg at ss_m40C_1v08 | at least 55 deg | ota1_ac, four corners |
| ota1 common-mode phase margin, extracted | 73.0 deg at ss_105C_1v08 | at least 55 deg | ota1_ac, four corners |
| ota1 DC gain, over the output swing | 70.6 dB at ss_m40C_1v08, 63.1 dB over the swing there | 60 dB | ota1_ac, four corners |
| ota1 output common-mode error | -5.9 to +2.0 mV | within 10 mV | ota1_ac, four corners |
| ota1 input noise, 20 Hz to 24 kHz (estimate from .noise) | 12.2 uV rms at ss_105C_1v08 | below 13 uV | ota1_ac, four corners |
| ota1 area and drawn wiring | 9,399 um2 (90.6 by 103.8 um), 819 fF | | signoff run of signoff/ota1.toml |
| ota1 power | 65.0 uW at tt_27C_1v20 | 70 uW | ota1_ac |
| ota2 phase margin, lower of P1 and P2 | 101.9 deg at ss_105C_1v08 | at least 55 deg | ota2_ac, four corners |
| ota2 common-mode phase margin | 90.5 deg at ss_105C_1v08 | at least 55 deg | ota2_ac, four corners |
| ota2 DC gain at 0 V, lowest over +/-0.3 V of output | 77.1 dB, 70.7 dB at ss_105C_1v08 | at least 66 dB over the swing | ota2_ac, four corners |
| ota2 P2 and P1 settling, single-pole estimates with the bench's ideal capacitors | 0.32% and 0.09% at ss_105C_1v08 | 1.5% and 1% | ota2_ac, four corners |
| ota2 power | 205.8 uW at tt_27C_1v20 | 215 uW | ota2_ac |
| int1 A0 and B0 | 0.0996 and 0.0996 at every corner | 0.1 within 2% | int1_step, four corners |
| int1 third-order term and the HD3 it implies at -6 dBFS | 1.1e-4, -83.1 dB at ss_m40C_1v08 (-85.1 to -97.9 dB at the other corners) | | int1_step, four corners |
| int1 lowest virtual ground and bottom plate | +0.011 V and +0.008 V at ss_105C_1v08 | at least -0.1 V | int1_step, four corners |
| int2 B1, B2 | 0.9945 to 1.0064, 0.9944 to 1.0077 | 1 within 3% | int2_step, four corners |
| int2 A1, C0 | 0.1484, 0.0991 at ss_105C_1v08 (lowest) | 0.15, 0.1 within 3% | int2_step, four corners |
| int2 B3, B4 | 0.1485 to 0.1503, 0.0994 to 0.0999 | 0.15, 0.1 within 3% | int2_step, four corners |
| int2 zero pair d = B2 - B1, whole-record fit | 0.00160, 0.00165, 0.00156 and 0.00158 at tt_27C_1v20, ss_105C_1v08, ss_m40C_1v08 and ff_m40C_1v32, standard error at most 0.000028 | 0.0008 to 0.0026 | int2_step, four corners |
| int2 record against its equation, halves apart and whole residual over a half's | at most 0.00016 at every corner; 1.21, 1.57, 1.32 and 1.12 at tt_27C_1v20, ss_105C_1v08, ss_m40C_1v08 and ff_m40C_1v32 (ss_105C_1v08 listed in signoff/pending) | 0.0004 and 1.5 | int2_step, four corners |
| int2 residual at the end of P2, bank recharge residual in P1 | 1.01%, 0.17% at ss_105C_1v08 | 1.5%, 1% | int2_step, four corners |
| int2 lowest virtual ground and bottom plate | +0.075 V at ss_m40C_1v08 and +0.162 V at ff_m40C_1v32 | at least -0.1 V | int2_step, four corners |
| comparator decision time at 1 mV, register as load | 1.51 ns at ss_m40C_1v08 | within 100 ns | comparator, four corners |
| comparator offset, mean and 3 sigma of 30 samples | -0.02 mV, -12.7 to +12.6 mV | within 20 mV | comparator, tt_27C_1v20, 30 samples |
| non-overlap of P1 and P2 | 3.77 ns at ff_m40C_1v32, 8.50 ns at ss_105C_1v08 | 3 to 10 ns | clockgen, four corners |
| early phase lead, falling and rising | 1.56 ns and 1.42 ns at ff_m40C_1v32 | at least 1 ns | clockgen, four corners |
| complement skew | 0.091 ns at ss_m40C_1v08 | at most 0.2 ns | clockgen, four corners |
| clock generator power, bench loads | 25.6 uW at ff_m40C_1v32, 22.2 uW at tt_27C_1v20 | 25 uW with the register | clockgen |
| switch settling to 0.1%, slowest kind | 115.4 ns (5 um gate, 1.2 pF) at ss_m40C_1v08 | within 150 ns | switch |
| test levels | +/-0.250 of full scale | +/-1/4 full scale within 2% | testmux, four corners |
| counter bench failures, unknown outputs after reset | 0, 0 | 0, 0 | counter_tb (Icarus) |

### 2.3 Mismatch

The six fixed-seed mismatch samples of the sign-off run were also run on every block bench at tt_27C_1v20 (`signoff sim` with six samples, schematic apart from the extracted ota1; int1_step and ota1_ac on the merged ota1, 2026-12-26, the other benches 2026-12-24). The table gives the range of each figure with a row over the six samples.

| figure | range over six samples | limit |
|---|---|---|
| int1 A0, B0 | 0.09956 to 0.09963 | 0.1 within 2% |
| int1 lowest virtual ground, bottom plate | +0.010 V, +0.007 V | at least -0.1 V |
| ota1 unity-gain frequency, phase margin, common-mode phase margin (extracted) | 28.6 to 30.7 MHz, 89.7 deg, 74.3 deg | 15 MHz, 55 deg, 55 deg |
| ota2 gain over the swing, phase margin, common-mode phase margin | 83.2 dB, 102.8 deg, 91.0 deg | 66 dB, 55 deg, 55 deg |
| int2 d = B2 - B1 | 0.00154 to 0.00184 | 0.0008 to 0.0026 |
| int2 halves apart, whole residual over a half's | up to 0.00049 (sample 4), up to 1.62 (sample 6) | 0.0004, 1.5 (listed in signoff/pending) |
| comparator decision time | 0.925 to 0.944 ns | within 100 ns |
| clock non-overlap, early leads, complement skew | 5.53 ns, 2.17 ns, 0.033 ns | 3 ns, 1 ns, 0.2 ns |
| switch settling to 0.1%, slowest kind | 11.7 ns | within 150 ns |
| test levels | +0.2496 to +0.2502, -0.2504 to -0.2496 of full scale | 1/4 within 2% |

The int2 rows come from int2_step with six samples (2026-12-24). The sign-off run judges d and the fit rows on the same six samples, in rows of their own. Section 38 of the design notes covers the two misses.

### 2.4 Crossings

Each block's shortest bench was run once at four crossings of the specification's ranges (`make crossings`, 2026-12-24, schematic apart from the extracted ota1; int1_step and ota1_ac again on the merged ota1, 2026-12-26): slow and cold at the top supply (ss_m40C_1v32), fast and hot at the bottom supply (ff_105C_1v08, with bcs passives), and the passives' corners against the transistors' (ss_105C_1v08_bcs, ff_m40C_1v32_wcs). The sign-off corners already hold slow devices at the bottom supply, both hot and cold. The table gives each block's main figures.

| bench | ss_m40C_1v32 | ff_105C_1v08 | ss_105C_1v08_bcs | ff_m40C_1v32_wcs |
|---|---|---|---|---|
| ota1_ac (extracted): unity-gain frequency, phase margin, common-mode phase margin | 35.7 MHz, 89.4 deg, 79.2 deg | 25.0 MHz, 89.1 deg, 68.2 deg | 27.4 MHz, 89.9 deg, 69.4 deg | 35.3 MHz, 89.2 deg, 79.0 deg |
| ota1_ac: gain over the swing, noise | 64.5 dB, 8.9 uV | 63.6 dB, 11.5 uV | 63.3 dB, 12.2 uV | 73.5 dB, 8.4 uV |
| ota2_ac: output common-mode error, gain over the swing | 5.7 mV, 86.8 dB | 27.0 mV, stopped on its 10 mV check | 6.1 mV, 70.7 dB | 2.6 mV, 86.9 dB |
| int1_step: A0, B0, lowest bottom plate | 0.0995, 0.0995, -0.005 V | 0.0997, 0.0997, +0.026 V | 0.0997, 0.0997, +0.023 V | 0.0996, 0.0996, +0.001 V |
| int2_step: d, halves apart, whole residual over a half's | 0.00145, 0.00041, 1.72 | 0.00264, 0.00034, 1.39 | 0.00174, 0.00003, 2.22 | 0.00155, 0.00027, 1.15 |
| int2_step: P2 residual, lowest virtual ground | 0.03%, +0.124 V | 0.08%, +0.176 V | 0.30%, +0.184 V | 0.02%, +0.148 V |
| comparator: decision time at 1 mV | 0.89 ns | 0.92 ns | 1.46 ns | 0.59 ns |
| clockgen: non-overlap, early lead, complement skew | 5.29 ns, 2.12 ns, 0.042 ns | 5.88 ns, 2.18 ns, 0.041 ns | 6.46 ns, 2.71 ns, 0.068 ns | 5.01 ns, 1.80 ns, 0.033 ns |
| switch: slowest settling to 0.1% | 15.1 ns | 8.6 ns | 25.9 ns | 9.2 ns |
| testmux: test levels | +/-0.2500 | +/-0.2500 | +/-0.2500 | +/-0.2500 |

At ff_105C_1v08 ota2's boosters hold its fold nodes at 0.10 V, so its sinks leave saturation, its output common mode sits 27 mV from VCM and d rises to 0.00264, just over 0.0026. The booster sizes that mend it break a fit row at ss_m40C_1v08, so the case is kept as three rows at that corner in signoff/crossings.toml and listed in signoff/pending (design notes, section 39). The int2 fit's consistency rows also missed at ss_m40C_1v32 and ss_105C_1v08_bcs and are listed. The output register, whose dynamic nodes leak most at ff and 105 C, gave a self-test count of 160 at ff_105C_1v08 (selftest_hi, ota1 as a schematic).

### 2.5 ota1 layout

ota1 with its switched-capacitor CMFB is drawn by layout/ota1.tcl in Magic from the kit's device generators. The input pair is a row of twelve two-finger units in the order ABBA ABBA ABBA between two dummies tied to VDD. The sinks and the PMOS sources each share one row of fingers with drains in the order P N N P, the NMOS cascodes are placed as units in the same order, and the four CMFB capacitors stand side by side. XMRB, XMCPP and XMCPN sit in wells of their own, tied to their sources. Sources, drains and taps drop on Metal2 to Metal3 tracks in the channel below each row, gates rise to the channel above, and Metal4 trunks at the left join the tracks of each net. The cell measures 90.6 by 103.8 um.

![ota1 layout](doc/ota1_layout.png)

Magic extracts each drawn finger and dummy as a device of its own, 103 against the schematic's 31. `make layout` merges the parallel fingers of Magic's netlist into one device each (layout/merge_fingers.py: summed w, ad, as, pd and ps, ng the finger count, no m=), drops the four shorted dummies and keeps every extracted capacitor, and both configurations simulate that netlist through ota1's extracted key. The kit's model divides a device's outer fringe capacitance by its finger count, so the merged netlist gives ota1 about 1.7% more unity-gain frequency than the unmerged one (23.70 against 23.32 MHz at ss_105C_1v08). In the fresh-clone `.ci/run` of b9893e5 (2026-12-26) `signoff run signoff/ota1.toml` found no DRC error in the kit's KLayout deck, matched the layout to spice/ota1.sp, kept 819 fF of wiring capacitance, met ota1_ugf, ota1_pm and ota1_cm_pm at the four corners on the merged netlist, caught the planted missing via in LVS and ended in SIGNOFF PASS. The whole-modulator runs simulate the same netlist.

## 3. Setting up and running

The machine must have ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout, make, Python 3 and the IHP SG13G2 kit under PDK_ROOT. The sign-off tool `signoff` is needed as well: it runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The two commands below install the Python packages and run the whole check (tests, the ota1 layout, `signoff run` on each configuration in signoff/, the CPU minutes of each bench, the transistor count and the open items).

```
python3 -m pip install pytest numpy
make check
```

`.ci/run` does the same on a fresh machine. The other targets are listed below.

| target | what it runs |
|---|---|
| `make typ` | the whole modulator on transistors for 300 clocks at +1/4 full scale DC at tt_27C_1v20, printing the ones density and the supply power (about 20 CPU minutes) |
| `make selftest` | test mode (TEST = 1) at both levels, with the ones counter in d_cosim, printing the counts |
| `make counter-tb` | the counter's self-checking testbench and reset test in Icarus |
| `make test` | the unit tests of the measurement scripts |
| `make transistors` | the transistor count of each block |
| `make layout` | the ota1 layout from layout/ota1.tcl, Magic's extraction with its parallel fingers merged (layout/merge_fingers.py), LVS, then DRC and ota1_ac at every corner on the merged netlist |
| `make layout-png` | the layout picture doc/ota1_layout.png from the built GDS (layout/plot.py) |
| `make corners` | mod_dc, ota1_ac and ota2_ac at every corner, and int1_step on six mismatch samples |
| `make crossings` | each block's shortest bench at the four crossings of section 2.4, and the self-test at ff_105C_1v08 |
| `make check` | all of the above that CI needs, through `signoff run` on signoff/semvoicemod.toml with signoff/ota1.toml, signoff/int1_typ.toml and signoff/crossings.toml beside it, then the open items |

## 4. Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit per block: bias, ota1, int1, ota2, int2, register, comparator, clockgen, testmux and the top level |
| rtl/ | the ones counter |
| tb/ | the counter's testbench, its d_cosim wrapper and make rules |
| benches/ | plain ngspice decks, one per bench, the step-response fit and the configuration of the crossing corners |
| layout/ | the Magic script that draws ota1, its make rules, the finger-merging script and the picture script |
| signoff/ | the sign-off configurations (semvoicemod.toml for the modulator, ota1.toml of kind analog for the drawn ota1, int1_typ.toml for the planted int1 fault and its row, crossings.toml for the case kept from the crossings), the locked limits (semvoicemod.limits.toml, ota1.limits.toml) and the open items |
| tests/ | unit tests, the planted faults and, in cases/, the reproducer of the tolerance stop with its configuration |
| tools/ | the CPU-minute report and the transistor count |
| doc/ | the design review, the design notes and the layout picture |

## 5. Open items

Every figure not yet met and every part of the specification not yet built is listed in signoff/pending, which CI prints. The behavioural model, the agreement bench, the counter's OpenROAD flow and the datasheet belong to the last stage of work.
