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
     - The register captures as P2E rises, 182 to 189 ns after the strobe,
       and int1's DAC, B3, B4 and DOUT all read it.
     - ``comparator`` prints ``t_decide_ns`` at 1 mV, ``clockgen`` prints
       ``strobe_to_capture_ns``. ``mod_dc`` has run at tt_27C_1v20 only
       (pending at the other corners).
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
     - CI prints the CPU minutes of each run. T is 76.6 minutes at
       tt_27C_1v20, far over the aim (pending). At that T the 18
       whole-modulator runs of a sign-off run do not fit CI's two hours,
       so the configuration cuts each at 3 minutes and their rows are
       pending (design notes, sections 12 and 13).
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
     - A locked ota1 configuration of kind analog is needed once ota1 is
       drawn. The limits are locked, so the row is listed as open. ota1.sp
       keeps its estimated wire loads until then.
     - Open, listed in ``signoff/pending``.
   * - 14
     - A minimum sg13_lv NMOS has a threshold of 0.51 V at ss and -40 C,
       so a CMOS gate passing 0.6 V at 1.08 V has almost no overdrive.
     - serious
     - Every mid-rail switch is the bootstrapped ``bootswitch``. Bottom-plate
       switches sit at VSS.
     - ``switch`` at ss_m40C_1v08 prints the on-resistance at 0.3, 0.6 and
       0.9 V (534 to 749 ohm) and the settling time of 12 pF to 0.1% (62 ns).
