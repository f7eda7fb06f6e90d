..
   design_review.rst   Review findings of the architecture

=============================
semvoicemod design review
=============================

1. Findings
===========

The architecture was reviewed before design work by reading it against the
specification and by difference-equation calculations. A second review of the
plan followed. The table lists each finding that held, its severity, the fix
that the design carries and the bench or run that covers it. Findings whose
covering run does not exist yet say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The split sampling capacitor was undefined. 1 pF transferred whole
       into 5 pF gives A0 = B0 = 0.2 and a loop that diverges at -6 dBFS
       while the DC density still reads 0.625.
     - serious
     - Both halves of Cs1 carry input and DAC, 1.5 pF a side. The halves
       transfer in parallel into Ci1 = 15 pF, because the series connection
       halves the DAC weight (design notes).
     - ``int1_step`` prints A0 and B0. Own rows ``int1_a0`` and ``int1_b0``
       hold both within 2% of 0.1 at every corner. The model's kT/C test is
       not built yet.
   * - 2
     - Second-integrator noise was budgeted at 90 dB. Noise at int2's input
       reaches x with a gain of 2 rms in band, so a 1 pF Ci2 limits SNDR to
       about 70 dB.
     - serious
     - Ci2 is 12 pF with every int2 capacitor scaled to it.
     - ``int2_step`` prints every int2 coefficient. The model's noise test
       and ``model.sndr_db`` are not built yet.
   * - 3
     - The comparator had only the non-overlap gap before the register, and
       a DAC reading the latch while DOUT reads the register skews the
       self-test count.
     - serious
     - The comparator strobes as P2 falls and the register captures as P2
       next rises, half a clock later, and int1's DAC, B3, B4 and DOUT all
       read the register.
     - ``comparator`` prints ``t_decide_ns`` at 1 mV (own row
       ``comparator_decision``). ``mod_dc`` runs at every corner in CI.
   * - 4
     - ota2 at 50 dB of gain moves two NTF zeros to about 31 kHz.
     - serious
     - ota2 must give at least 60 dB over its output swing.
     - ``ota2_ac`` prints ``dc_gain_db``. The model's gain sweep is not
       built yet.
   * - 5
     - The switched-capacitor CMFB has no DC path in an AC bench, so the
       stability rows would be judged at an arbitrary bias.
     - serious
     - The AC benches clock the CMFB until it settles, hold its control
       node through a bench source and stop with an error when an output
       common mode lies more than 10 mV from VCM.
     - ``ota1_ac`` and ``ota2_ac`` print ``cm_err_mv`` at every corner.
   * - 6
     - A 15 MHz ota2 leaves a 3% residual in int2's P2.
     - moderate
     - ota2 is sized for settling in P2 at its real feedback factor, which
       the bank design below lowers to 0.28.
     - ``int2_step`` prints the settling residual.
   * - 7
     - Swing agreement judged one chaotic peak, and a stuck bank leaves
       density and counts unchanged.
     - moderate
     - The model reads B1 and B2 from ``int2_step``, so a stuck bank moves
       its SNDR. The agreement rule is in row 11.
     - ``int2_step`` prints B1 and B2. The agreement bench is not built
       yet.
   * - 8
     - The NTF stability range was misstated (1.1 < k < 11).
     - moderate
     - Corrected to 1.0 < k < 10.2.
     - The model's NTF test, not built yet.
   * - 9
     - CI time did not close at the plan's T.
     - moderate
     - T must stay under 6 minutes, and faults aim at short benches.
     - CI prints the CPU minutes of each run. The budget moved to 20
       minutes (finding 22); T is still over it (pending).
   * - 10
     - One 12 pF bank per P2 cannot deliver both w[n-1] and -w[n-2], since
       a bank gives up its charge when transferred. Correcting it lowers
       ota2's feedback factor to 0.28 and raises its P2 load to about
       9.3 pF, which costs power.
     - serious
     - int2 has one B1 bank and two B2 banks of 12 pF. B1 samples w on
       every P1. The B2 banks sample -w on alternate P1s (P1A, P1B), hold
       for one clock and transfer on the opposite P2 (P2B, P2A). ota2 is
       sized for the new loads.
     - ``int2_step`` prints B1, B2 and the residual. ``ota2_ac`` runs with
       the P1 and P2 networks. ``mod_dc`` prints ``power_uw``.
   * - 11
     - The swing agreement row passes with C0 disconnected, because the
       model's int1 is driven by the transistor run's own bits.
     - serious
     - The agreement bench must compare the transistor peak of v1 with the
       peak of the complete closed-loop model, given the same input and
       block parameters and generating its own bits. The DOUT-driven
       comparison stays a diagnostic.
     - Not built yet. The rule stands with ``swing_agreement`` in
       ``signoff/pending``.
   * - 12
     - ota1's phase margin was judged only with the heavier P1 load, while
       a folded cascode is least stable with the lighter P2 load.
     - serious
     - The AC benches report the margin with the P1 and the P2 network and
       take the lower one. The unity-gain frequency stays at the heavier
       load.
     - ``ota1_ac`` and ``ota2_ac`` print ``pm_p1``, ``pm_p2`` and
       ``pm_deg``, and the same for the common-mode loop.
   * - 13
     - The ota1 rows are held in a configuration that judges schematics,
       so a drawn ota1 that misses them extracted would still pass.
     - serious
     - ota1 is drawn (layout/ota1.tcl). signoff/ota1.toml, of kind
       analog, includes the locked ota1 limits, requires zero DRC errors
       and an LVS match, and runs ``ota1_ac`` on the extracted netlist.
       ota1.sp has lost its estimated wire loads, and the modulator's
       configuration simulates the extracted ota1 too.
     - ``ota1_ac`` in ``signoff/ota1.toml`` at the four corners, extracted.
   * - 14
     - The whole modulator could not be signed off in CI: at 76.6 CPU
       minutes a run, 18 whole-modulator runs need about three hours on
       eight cores.
     - serious
     - Transmission gates for mid-rail switches, shared bottom plates,
       eight edge events a clock, lean logic and a two-phase register take
       the top level from 677 to 297 transistors. The configuration sets
       xtrtol with trtol, since ngspice replaces trtol by xtrtol (default
       1) under the self-tests' code models, and the truncation tolerance
       is 14. T is 20.0 CPU minutes
       with eight runs in parallel, and no whole-modulator run is cut
       (design notes, sections 15, 22 to 25).
     - A sign-off run of the configuration (``make check``, 2026-12-24)
       ran all 18 whole-modulator runs to their end, 18.7 to 20.9 CPU
       minutes each, in 64 minutes on eight cores, and met
       ``density_typ``, ``density``, ``density_mismatch``, ``power``,
       ``selftest_hi`` and ``selftest_lo``. CI prints the CPU minutes,
       timepoints and iterations of every run and the transistor count.
   * - 15
     - int1's virtual grounds and bottom plates fell 235 and 370 mV below
       VSS, so off switches conducted.
     - serious
     - The bottom plates are sampled at VREFN, which moves the
       virtual-ground common mode of both integrators to 0.3 V, and reset
       holds the virtual grounds there.
     - Own rows ``int1_vg_min``, ``int1_plate_min``, ``int2_vg_min`` and
       ``int2_plate_min`` at -0.1 V or above at every corner; int2's
       coefficients within 3% by own rows ``int2_b1`` to ``int2_b4``,
       ``int2_a1`` and ``int2_c0``, all met at the four corners.
   * - 16
     - int1's linearity was never measured: three input levels fit no
       curvature.
     - serious
     - ``int1_step`` drives x over seven levels between -1/2 and +1/2 of
       full scale and the fit takes a third-order term.
     - ``int1_step`` prints ``a3`` and ``hd3_db`` at -6 dBFS, with unit
       tests on a known cubic and a record with too few levels. The model
       that takes it is not built yet.
   * - 17
     - Power was over its limit (356.4 uW).
     - serious
     - The bootstrap capacitors are gone, ota2 runs at a gm/Id of 20.5 at
       105 C, and the clock generator has linear delay ladders.
     - ``power``: 308.8 uW at tt_27C_1v20 in the sign-off run of
       2026-12-24.
   * - 18
     - The plan's ota2 loads were stale.
     - moderate
     - Corrected in the plan (feedback factor 0.28, 9.3 pF).
     - ``ota2_ac`` at every corner.
   * - 19
     - ota2 could neither settle nor fit its power budget.
     - serious
     - ota2 sized at ss_105C_1v08 with 120 uA in its tail and 20 uA in
       each top source, 201.6 uW at tt_27C_1v20. In circuit int2 leaves
       1.13% in P2 at ss_105C_1v08, and every int2 coefficient lies within
       3% at the four corners (design notes, section 21).
     - Own rows ``int2_settle_p2`` and ``int2_settle_p1`` at
       ss_105C_1v08, and the int2 coefficient rows at every corner
       (``int2_step``).
   * - 20
     - ota1's 15 MHz had no room for drawn wiring.
     - serious
     - ota1 gives 25.6 MHz at ss_105C_1v08 on the schematic with its P2
       load, above the 16.5 MHz aim, and 23.3 MHz on the extracted layout.
     - ``ota1_ac`` in ``signoff/ota1.toml``, extracted, four corners.
   * - 21
     - Early phases that rose after the main phases floated the bottom
       plates while their top plates stepped.
     - serious
     - The early phases rise and fall first, and the main phases, the DAC
       gating and the register's capture follow by 1.4 to 3.7 ns.
     - Own rows ``clock_early_p1``, ``clock_early_p2``,
       ``clock_early_p1_rise`` and ``clock_early_p2_rise``; the
       ``clockgen`` log lists the crossing times of one clock.
   * - 22
     - The run-time budget did not give 20 minutes.
     - moderate
     - Budget of about 2,500 transistor-events. The design reaches 2,376
       (297 transistors at 8 events). At the default truncation tolerance
       T was 22.5 minutes. trtol 14 gives 20.0 minutes with the density
       unchanged to 0.000001, and a charge tolerance of 3e-13 is not used,
       because it stops where the comparator latch regenerates and flips
       small decisions (design notes, sections 20, 22 and 25).
     - T in the README from the sign-off run of 2026-12-24; the stop's
       reproducer is ``tests/cases/comparator_stop.sp``.
   * - 23
     - A short window's peak swing is too coarse a figure for the
       agreement row.
     - moderate
     - The model's figure is the median of its window peaks.
     - For the agreement bench, not built yet (``swing_agreement`` in
       ``signoff/pending``).
   * - 24
     - The SNDR row rests on d = B2 - B1, the position of the double
       integrator's zero pair, which nothing measured. SQNR at -6 dBFS
       falls from 86 dB at d = 0.0017 to 77.8 dB at d = 0 and 74.4 dB at
       d = -0.001.
     - serious
     - One unit of each side's B1 bank is 0.26 um narrower (17.4 fF of
       area and perimeter), which raised the measured d by about 0.0015.
       With the banks' P1 gates at 100 um, d lies between 0.00156 and
       0.00165 at the four corners (design notes, sections 29 and 30).
     - Own row ``int2_zero`` (``int2_step.zero_d`` from 0.0008 to 0.0026)
       at every corner. The mismatch samples come with the corners work,
       and the model that takes d is not built yet.
   * - 25
     - ota2's gain moves d by about 2.5/A, and the plan's 60 dB allowed
       d = 0.0037 at a low-gain corner.
     - serious
     - ota2's top sources run near weak inversion and its PMOS cascodes are
       wider, so the gain over +/-0.3 V of output is at least 70.7 dB at
       every corner, against 61.4 dB before (design notes, section 27).
     - Own row ``ota2_gain`` (``ota2_ac.gain_swing_db``, at least 66 dB)
       at every corner, and ``int2_zero`` measured with ota2 in place.
   * - 26
     - A fit of one clock's change cannot measure d to 1e-4.
     - serious
     - ``step_fit`` runs the int2 equation from two fitted states over the
       whole record, driven only by the recorded inputs and bits, and fits
       its parameters to every sample of w. No leak term on w[n-1] is
       fitted.
     - ``int2_step`` prints ``zero_d`` and ``zero_d_se`` (own row
       ``int2_zero_se``, at most 1e-4). Unit tests read back d = +0.0017
       and -0.0017 from records with noise, and fail short, garbled and
       non-finite records.
   * - 27
     - The budget's quantisation line ignored settling.
     - moderate
     - Corrected in the plan. int2 leaves 1.01% of each P2 step at
       ss_105C_1v08 since ota2's redesign and the banks' wider P1 gates.
     - Own row ``int2_settle_p2``; the model's SNDR with the measured
       residual is not built yet.
   * - 28
     - The budget lines did not say what each one held.
     - moderate
     - Corrected in the plan.
     - ``model.sndr_db``, not built yet.
   * - 29
     - The int2 step record was not described by the linear int2 equation
       to the 1e-4 that d needs: the halves of a record gave different d.
     - serious
     - Three causes were found from the records and waveforms (design
       notes, section 26). The bench's continuous sines were sampled at an
       uncertain instant, so v1 and x are now held for each clock and
       change in P2. The banks take w as P1 ends, short of its settled
       value by a share that grows with the swing, so the fit reads w at
       that instant and carries a cubic term for it. A weight on the bit
       two clocks back, whose path was not isolated, is a drive of the
       equation. The banks' P1 gates, near threshold at ss_m40C_1v08, are
       twice as wide (section 30), and the halves now agree within 0.00016
       at every corner. At ss_105C_1v08 the whole residual is still 1.57
       times a half's, where the banks' recharge slews.
     - Own rows ``int2_zero_halves`` (halves within 4e-4) and
       ``int2_zero_fit`` (whole residual at most 1.5 times a half's) at
       every corner. A unit test shows a record with a cubic leak, a term
       the fit lacks, failing them. ``int2_zero_fit`` at ss_105C_1v08
       stands in ``signoff/pending``.
   * - 30
     - CI's time would run out: CI stops a run at 120 minutes and lands
       nothing, and the sign-off configurations ran one after the other,
       the planted int1 fault's reruns after the modulator's last row.
     - serious
     - make check runs ota1's, the crossings' and the modulator's
       configurations side by side, and the int1 fault with a row of its
       own at tt_27C_1v20 in signoff/int1_typ.toml beside them. The
       whole-modulator runs take a truncation tolerance of 30, the short
       benches 14 (design notes, section 42). The model is not built yet.
     - CI's time and every bench run's minutes, printed by CI: 82.7
       minutes from a fresh clone of df87c7e. T stands in
       ``signoff/pending`` (``simulation_time``).
   * - 37
     - The extracted ota1 multiplied the devices that every transient
       holding it evaluates: 103 against the schematic's 31.
     - serious
     - ``make layout`` merges the parallel fingers of Magic's netlist into
       one device each without m=, drops the shorted dummies and keeps
       every capacitor; ota1's extracted key points both configurations
       at it.
     - ota1's configuration: LVS against the schematic, 819 fF kept, its
       three rows at four corners. Unit tests of the merging script.

A check made while the plan was fixed, rather than by a reviewer, found
that a minimum sg13_lv NMOS has a threshold of 0.51 V at ss and -40 C. Each
transmission gate is therefore sized for its capacitor at ss_m40C_1v08, and
the ``switch`` bench holds every kind of switch the design uses within
150 ns there by own rows.
