Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no
part in it. Each finding below was worked as a concrete case. The table keeps the failing case,
its severity, the fix taken into the plan (or the reason for none) and the test or run that now
covers it. A finding whose test belongs to a part that is not built yet says so, and the part stands
in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At slow the MIM is 10 % high and the band step is about 2 %. The band search can leave the
       lock point S/2 plus one count from mid-tune, more than a 3 % fine range reaches from
       v_mid, so vtune rails and calibration fails.
     - serious
     - Fine range of at least 4 % over a window centred on v_mid at every corner, K_vco of
       450 MHz/V bounded over the reachable lock range, loop re-derived (I_cp·R = 1.88 V).
     - The ``vco`` bench prints each band's fine range, the residual the search allows and
       K_vco over the lock range at typ, slow and fast. The fine range is at least 4.52 % in
       every band against a residual of at most 1.36 % (slow). K_vco over the lock range is 520
       to 722 MHz/V, above the plan's 450 MHz/V ±20 %, so the pump was lowered to 150 µA. The
       model's cold start with the target on a band boundary comes with the model (pending).
   * - 2
     - The lock test sampled clk_mon on clk_log edges that can coincide with clk_mon edges, so
       the pattern broke at random and lock never came.
     - serious
     - Sample on both clk_log edges and qualify lock on the stream that keeps its pattern;
       cal_fail 10 µs after hold is released.
     - Logic bench with both ÷4 power-up phases and sub-ns offsets. Not built yet (pending).
   * - 3
     - At slow with vtune at 0.9 V the UP stack lacks headroom, UP falls to about 75 % of DN and
       the spur and static error exceed their limits.
     - serious
     - Window 0.3 V to VDD − 0.3 V, replica OTA equalising UP and DN at the output voltage,
       rail-to-rail dump buffer, reset pulse of at most 150 ps.
     - The ``pump`` bench prints UP and DN at both window ends and the spur at the worse of
       them, at typ, slow and fast. UP and DN agree within 2.6 % (slow) and the worst spur is
       −54.2 dBc (fast).
   * - 4
     - A reference lost just after a toggle is flagged after about 8 clk_mon cycles, 165 to
       175 ns with the VCO 3 % slow.
     - serious
     - The detector runs on both clk_mon edges and flags after 6 ticks without an edge.
     - ``lostref`` bench on transistors and the logic bench case. Not built yet (pending).
   * - 5
     - Within one band the VCO is at most about 2.7 % off, under two counts of a 64-count
       window, so a ±2-count test never drops lock when vtune rails.
     - serious
     - The phase-pattern test keeps running after lock, and a broken pattern or a monitor flag
       drops lock and sets lol.
     - Logic bench case with the band moved 1.5 % after lock. Not built yet (pending).
   * - 6
     - With no clk_mon the search waits forever, and with no reference at power-up nothing
       starts and ref_lost stays low.
     - serious
     - ``en`` starts bias and VCO with band 3, every count handshake has a timeout, a global
       timer raises cal_fail at 28 µs, and ref_lost resets to 1.
     - Logic bench cases for a missing feedback clock and a missing reference. Not built yet
       (pending). The loop bench starts the bias and VCO from ``en`` with band 3.
   * - 7
     - A lost reference leaves DN on, vtune on a rail and lock high, and the loop re-acquires
       from the rail with lock still asserted.
     - serious
     - ref_lost drops lock, sets lol and asserts hold from the clk_mon domain, which parks
       vtune at v_mid.
     - ``lostref`` bench prints lock and vtune after the flag, and a logic bench case. Not
       built yet (pending).
   * - 8
     - At 125 °C the coil's Q is 8, so 2.0 mA of tail gives less than the planned 0.9 V
       differential peak.
     - minor
     - Tail of 2.5 mA, amplitude budget of 0.7 V at slow, dividers and buffer sized for it.
     - The ``vco`` bench prints the amplitude at typ, slow and fast: 0.78 V differential peak
       at slow.
   * - 9
     - CI near 30 to 40 minutes when the loop bench re-measured every block.
     - minor
     - The loop bench measures only K_vco, I_cp and the divider delay, then runs 0.7 µs.
     - The loop bench prints the cost of a step from its 20 ns run (6.2 ms at typ, about 25
       minutes a corner for the 0.7 µs settling run). A whole CI run took 40 minutes on 8
       cores.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - A slow part picks its band at −40 °C and heats to 125 °C while locked. The coil's Q
       and the MOS capacitance lower the frequency, and nothing searches the band again, so
       vtune can leave the window.
     - serious
     - None needed. The fine range was sized to at least 4.5 % in every band, which leaves
       138 mV of the window at slow after the band is kept from one temperature end to the
       other (235 mV at typ, 205 mV at fast).
     - ``vco_drift`` bench and the project's row ``drift_headroom`` (at least 0 mV) at typ,
       slow and fast.
   * - 11
     - With the pump dead or vtune pinned, a 0.15 % error slips a reference cycle every 3.3 µs,
       yet each window counts 64 or 65 and one of the two sampling edges keeps its pattern.
     - serious
     - The sampling edge and its pattern are latched when lock is qualified, and every later
       window is compared with that edge, so slow drift accumulates and drops lock.
     - Logic bench case. Not built yet (pending).
   * - 12
     - Bandwidth and margin judged at one tuning voltage. A part that locks where the varactor
       is flatter can fall below 2.8 MHz while the row passes.
     - serious
     - The ``vco`` bench gives the smallest and largest K_vco over the reachable lock range.
       The model is to run with both and report the worst margin and the bandwidth farthest
       from 4 MHz.
     - ``vco`` bench figures ``kvco_min_mhz_per_v`` and ``kvco_max_mhz_per_v``. The model runs
       are not built yet (pending).
