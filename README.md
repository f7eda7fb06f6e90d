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
                        | Ci1 15 pF |           | B2 banks a/b, B3, B4     |      | latch + SR |  |
                        | ota1      |           | ota2, output register    |      +------------+  |
                        +-----------+           +--------------------------+                      |
                              ^  DAC (y)               ^   B3, B4 (y)          D                   |
                              +-----------------------+-+----------------------<--------------------+
                                                      |
                                                      +--> DOUT
  CLK, RST_N --> [ clockgen ]  P1 P1E P2 P2E, P1A P1B P2A P2B (even/odd banks), STRB, CAP
  IBIAS      --> [ bias ]      5 uA to each OTA
```

RST_N resets the bank divider, the output register and both integrators, whose virtual grounds are held at VSS and whose outputs are shorted together. The clock must run while RST_N is low for the switched-capacitor CMFB loops to settle; the benches hold it low for 16 clocks after the supply ramp.

## 2. Results

The table lists the figures of the first transistor cut. Every figure below comes from schematic transistors with estimated wire loads, run with `signoff sim` on 2026-12-22 and 2026-12-23 at the corners named; none comes from the model or from an extracted layout. Where four corners were run, the worst value is given with its corner.

| figure | value | limit or aim | run (bench, corners) |
|---|---|---|---|
| ones density at +1/4 full scale, clocks 45 to 300 | 0.6249 | 0.605 to 0.645 | mod_dc, tt_27C_1v20, outside CI |
| supply power, references and IBIAS excluded | 356.4 uW | at most 330 uW | mod_dc, tt_27C_1v20, outside CI |
| ota1 unity-gain frequency, P1 load | 15.4 MHz at ss_105C_1v08 (30.2 MHz at ff_m40C_1v32) | at least 15 MHz | ota1_ac, four corners |
| ota1 phase margin, lower of P1 and P2 | 91.8 deg at ss_105C_1v08 | at least 55 deg | ota1_ac, four corners |
| ota1 common-mode phase margin | 67.2 deg at ss_105C_1v08 | at least 55 deg | ota1_ac, four corners |
| ota1 DC gain | 54.7 dB at ss_105C_1v08 (58.8 dB at tt_27C_1v20) | 60 dB (budget) | ota1_ac, four corners |
| ota1 output common-mode error | -7.2 to +6.9 mV | within 10 mV | ota1_ac, four corners |
| ota1 input noise, 20 Hz to 24 kHz (estimate from .noise) | 12.9 uV rms at ss_105C_1v08 | below 13 uV (budget) | ota1_ac, four corners |
| ota1 power | 58.6 uW at tt_27C_1v20 | 60 uW (budget) | ota1_ac |
| ota2 phase margin, lower of P1 and P2 | 99.3 deg at ss_105C_1v08 | at least 55 deg | ota2_ac, four corners |
| ota2 common-mode phase margin | 89.6 deg at ss_m40C_1v08 | at least 55 deg | ota2_ac, four corners |
| ota2 DC gain | 69.9 dB at ss_105C_1v08 | at least 60 dB (budget) | ota2_ac, four corners |
| ota2 P2 settling error (single-pole estimate) | 1.33% at ss_105C_1v08 | 1% (budget) | ota2_ac, four corners |
| ota2 power | 246.6 uW at tt_27C_1v20 | 150 uW (budget) | ota2_ac |
| int1 A0 and B0 | 0.0982 and 0.0993 at ss_105C_1v08 | 0.1 within 2% | int1_step, four corners |
| int2 B1, B2, A1, C0, B3, B4 | 0.988, 0.989, 0.143, 0.095, 0.151, 0.091 | 1, 1, 0.15, 0.1, 0.15, 0.1 | int2_step, tt_27C_1v20 |
| int2 settling residual in the last 1/16 of P2 | 1.12% | | int2_step, tt_27C_1v20 |
| comparator decision time at 1 mV | 1.92 ns at ss_m40C_1v08 | within 100 ns | comparator, four corners |
| non-overlap of P1 and P2 | 3.41 ns at ff_m40C_1v32, 8.19 ns at ss_m40C_1v08 | 3 to 10 ns | clockgen, four corners |
| early phase lead | 1.47 ns at ff_m40C_1v32 | at least 1 ns | clockgen, four corners |
| strobe to capture | 182.1 ns at ff_m40C_1v32 | | clockgen, four corners |
| clock generator power | 43.2 uW at tt_27C_1v20 | 40 uW with drivers and register (budget) | clockgen |
| bootstrapped switch on-resistance at 0.3, 0.6, 0.9 V | 534, 632, 749 ohm | 12 pF to 0.1% within 150 ns (62 ns) | switch, ss_m40C_1v08 |
| test levels | +/-0.250 of full scale, sampled within 0.29 mV | +/-1/4 full scale | testmux, four corners |
| counter bench failures, unknown outputs after reset | 0, 0 | 0, 0 | counter_tb (Icarus) |

The mod_dc, int1 and int2 runs were made before ota1's CMFB reference replica was widened from 1.45 um to 1.5 um, which moves ota1's output common mode by a few millivolts and leaves the rest of the netlist unchanged.

The whole-modulator figures come from one mod_dc run at the project's tolerances (reltol 1e-4), made outside CI with `signoff sim` and with ota1's CMFB reference replica at 1.45 um. Every looser setting tried stops with "timestep too small" a few nanoseconds after a clock edge (doc/design_notes.md, section 12). The density at the other corners, the mismatch samples and the self-test counts are not measured yet. The rows that are not met are listed in signoff/pending with their reasons.

T, the CPU time of one 300-clock whole-modulator transient on one thread, is 76.6 minutes (the mod_dc run above, 317 clocks with the 16 reset clocks). The aim is under 6 minutes, so T is listed as open in signoff/pending. A sign-off run holds 18 such transients, about three hours on eight cores, and CI stops at two hours. The configuration therefore cuts each whole-modulator run at 3 minutes: in CI those runs end as time-outs, and their rows (density_typ among them) stand in signoff/pending with the figures above until T comes down (doc/design_notes.md, section 13). CI prints the CPU minutes of every bench run.

## 3. Setting up and running

The machine must have ngspice 45 with d_cosim, Icarus Verilog 13, make, Python 3 and the IHP SG13G2 kit under PDK_ROOT. The sign-off tool `signoff` is needed as well: it runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The two commands below install the Python packages and run the whole check (tests, `signoff run`, the CPU minutes of each bench and the open items).

```
python3 -m pip install pytest numpy
make check
```

`.ci/run` does the same on a fresh machine. The other targets are listed below.

| target | what it runs |
|---|---|
| `make typ` | the whole modulator on transistors for 300 clocks at +1/4 full scale DC at tt_27C_1v20, printing the ones density and the supply power (about 77 CPU minutes; signoff/long.toml, without the CI cut) |
| `make selftest` | test mode (TEST = 1) at both levels, with the ones counter in d_cosim, printing the counts (signoff/long.toml) |
| `make counter-tb` | the counter's self-checking testbench and reset test in Icarus |
| `make test` | the unit tests of the measurement scripts |
| `make check` | all of the above through `signoff run` on signoff/semvoicemod.toml, with the whole-modulator runs cut at 3 minutes, then the open items |

## 4. Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit per block: bias, bootswitch, ota1, int1, ota2, int2, comparator, clockgen, testmux and the top level |
| rtl/ | the ones counter |
| tb/ | the counter's testbench, its d_cosim wrapper and make rules |
| benches/ | plain ngspice decks, one per bench, and the step-response fit |
| signoff/ | the sign-off configuration (semvoicemod.toml), the long-run configuration for make typ and make selftest (long.toml), the cells and simulator settings both include, the locked limits and the open items |
| tests/ | unit tests and the planted faults |
| doc/ | the design review and the design notes |

## 5. Open items

Every figure not yet met and every part of the specification not yet built is listed in signoff/pending, which CI prints. The behavioural model, the agreement bench, the counter's OpenROAD flow, the drawn ota1 and the datasheet belong to the later stages of work.
