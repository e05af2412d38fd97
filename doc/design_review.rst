Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand and with short sampled loop models, and
reported only faults that they could show. No circuit was simulated in the review. The plan was fixed
for every finding below, and the last column names the run or test that covers it now, or the row of
``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ring stage with resistor loads and a one-VBE clamp stops tuning in proportion to the tail
       current above k = I·R_L/VBE of about 1, and its gain at balance falls below 2 above k of 4, so
       the top codes do not start.
     - serious
     - Current-source pull-ups at half the tail from the same summing node, a two-sided clamp at a
       fixed fraction of VBE and a weak common-mode resistor.
     - Ring bench: tuning curve against the sum current and start-up at TM 0 and 255 with no failure
       (``startup_fails``) at tt, slow and fast; rows range_low, range_high and band_overlap met at the
       three corners on the schematic.
   * - 2
     - Emitter followers over a one-VBE swing reach VCE of 1.66 V at 27 °C and 1.77 V at -40 °C,
       above the npn13G2 card's 1.6 V.
     - serious
     - Swing held at a fraction of VBE, every npn13G2 below 1.6 V.
     - Row ring_vce: 1.412, 1.313 and 1.454 V at tt, slow and fast (ring bench, schematic). Row
       loop_vce: 1.378 V at tt (loop bench); slow and fast pending.
   * - 3
     - f per code moves by -20% to +28% over corners and an extracted ring runs at 0.45 to 0.8 of its
       schematic, so a 1.6 to 4.0 GHz tt range misses 2.0 to 3.2 GHz at both ends.
     - serious
     - tt range on the extracted ring with the integral at mid of at most 1.5 GHz at TM 0 and at least
       4.3 GHz at TM 255, divider limit 7 GHz.
     - Rows range_low, range_high, top_band and divider_top met at tt, slow and fast on the schematic:
       0.785 to 3.638 GHz at slow, 1.30 to 6.938 GHz at fast, divider to 8.875 GHz at slow. The ring is
       not drawn, so the extracted ring's range is pending.
   * - 4
     - Band search over 16-cycle windows of the divided clock resolves 6.25%, and a plain SAR leaves
       residuals up to 29 TM steps.
     - serious
     - Count the ÷4 clock in a gated 10-bit ripple counter, windows of 16 and 64 cycles, a final
       corrective count, a first rung of about 70 MHz.
     - Pending: band search, ripple counter and row cold_start are not built.
   * - 5
     - A single gear shift from 48 MHz to 1 MHz takes 44 to 152 cycles to lock, and a tracking integral
       of 1 to 2 LSB a cycle falls into a limit cycle.
     - serious
     - Gear ladder of about 70, 16, 4 and 1 MHz with integral gains of 8, 4, 2 and 1/4 LSB a cycle
       through an accumulator three bits wider than the DAC.
     - Row lock_typical: 30 cycles on the transistor loop at tt (loop bench, schematic). The model's
       worst lock over start phases of ±200 ps, integral offsets of ±8 LSB, M = 5 to 8 and K of 0.7 to
       1.3 times nominal is 41 cycles (36 at M = 8). Row lock at the other corners pending.
   * - 6
     - A one-sided proportional sink has a mean of pgain·I/2, so a gear shift moves the frequency by
       23.5 MHz and trips loss of lock.
     - serious
     - Zero-mean steering beside a companion source of pgain·I_p/2 switched by the same bits.
     - Bias bench (``make check-bias``, run in CI): ``prop_mean_na_worst`` at pgain 3, 11, 46, 200
       and 255 is 7.5 nA at tt, and the bench fails above half a pgain LSB (27 nA). The mean after a
       gear shift settles in tens of ns (``doc/failures.rst``). Rows lock_typical
       and lock_held at tt; lock at the other corners pending.
   * - 7
     - 400 mV p-p into 100 Ω differential needs about 16 mW, and with the extracted ring the total
       reaches 41 to 59 mW. The logic's power is never seen in Verilator.
     - serious
     - Swing row set at 300 mV p-p (3.75 mA, 200 Ω pull-ups), ring current budgeted from the extracted
       ring, logic power from the flow.
     - Row power: 34.3 mW on the transistor loop at tt (loop bench, schematic, logic not included).
       Row output_swing: 344.5 mV at tt, missed at slow (261 mV) and pending. Row logic_power and the
       goal total_power_mw pending until the flow exists.
   * - 8
     - A dither run of 192,000 steps inside the loop bench takes 34 minutes in series.
     - minor
     - Dither is a bench of its own, started in lock.
     - Pending: the dither bench is not built. The loop bench's CPU time is recorded in the README.
   * - 9
     - A tracking step fixed in hertz gives 11.1 ps p-p at 2.0 GHz.
     - minor
     - Tracking pgain scales with M.
     - Logic: ``tests/logic/tb_filter.sv`` checks the tracking pgain for M = 5 to 8. The model gives
       at most 9.2 ps p-p over M = 5 to 8 with the tracking base of 4 (``doc/failures.rst``). Row
       dither_every_m pending.
   * - 10
     - 5 ps systematic plus 10 ps at 3σ equals the 15 ps limit, and σ from 30 samples spreads 13%.
     - minor
     - 3σ budget of 8 ps.
     - Rows static_phase_error (0.44, 6.1 and -2.8 ps at tt, slow and fast) and
       static_phase_error_mismatch (3σ -6.4 to 7.7 ps over 30 samples at tt), detector bench,
       schematic.
   * - 11
     - The CMOS copy of bb changes 0.1 to 0.3 ns after the reference edge, about the logic's clock
       insertion delay, so the integral latency is 0 or 1 cycle by corner.
     - minor
     - The logic captures bb on the falling reference edge.
     - Logic: ``tests/logic/tb_filter.sv``. Rows setup_slack and hold_slack pending until the flow
       exists.
   * - 12
     - A +1 LSB DNL at the integral DAC's major carry raises dither to 11.6 ps p-p, and 50 ps of
       MSB-to-LSB skew kicks the phase by 3.5 ps.
     - minor
     - Top three bits thermometer-coded in seven cells.
     - Bias bench: ``integral_dnl_lsb`` of -0.0009 LSB at tt, with every thermometer boundary simulated
       directly. Corners, mismatch and the dither rows pending.
   * - 13
     - The integral full scale was written as 48 coarse units in one place and 48 TM steps in another.
     - minor
     - Written once: 48 fine TM units, three coarse cells.
     - Ring bench: ``integral_lsb_mhz`` of 0.63 MHz at tt (full scale at TM 128 over 1023 codes).
