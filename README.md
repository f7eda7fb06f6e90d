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

## 2. Results

The table lists the figures of the first transistor cut, each with the run that made it and its view. All come from schematic transistors with estimated wire loads; no block is drawn yet, and no figure comes from the model. Corners other than the typical one are recorded as they stand in the CI log.

RESULTS_TABLE

T, the CPU time of one 300-clock whole-modulator transient on one thread, is T_FIGURE. The aim is under 6 minutes, so T is listed as open in signoff/pending. CI prints the CPU minutes of every bench run.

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
| `make typ` | the whole modulator on transistors for 300 clocks at +1/4 full scale DC at tt_27C_1v20, printing the ones density and the supply power |
| `make selftest` | test mode (TEST = 1) at both levels, with the ones counter in d_cosim, printing the counts |
| `make counter-tb` | the counter's self-checking testbench and reset test in Icarus |
| `make test` | the unit tests of the measurement scripts |
| `make check` | all of the above through `signoff run`, then the open items |

## 4. Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit per block: bias, bootswitch, ota1, int1, ota2, int2, comparator, clockgen, testmux and the top level |
| rtl/ | the ones counter |
| tb/ | the counter's testbench, its d_cosim wrapper and make rules |
| benches/ | plain ngspice decks, one per bench, and the step-response fit |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests and the planted faults |
| doc/ | the design review and the design notes |

## 5. Open items

Every figure not yet met and every part of the specification not yet built is listed in signoff/pending, which CI prints. The behavioural model, the agreement bench, the counter's OpenROAD flow, the drawn ota1 and the datasheet belong to the later stages of work.
