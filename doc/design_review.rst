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
     - Row ring_vce: 1.380, 1.233 and 1.457 V at tt, slow and fast (ring bench, schematic). Row
       loop_vce: 1.351, 1.276 and 1.430 V at tt, slow and fast (loop bench). Both from the sign-off run
       of 636604c.
   * - 3
     - f per code moves by -20% to +28% over corners and an extracted ring runs at 0.45 to 0.8 of its
       schematic, so a 1.6 to 4.0 GHz tt range misses 2.0 to 3.2 GHz at both ends.
     - serious
     - tt range on the extracted ring with the integral at mid of at most 1.5 GHz at TM 0 and at least
       4.3 GHz at TM 255, divider limit 7 GHz.
     - Rows range_low, range_high, top_band and divider_top met at tt, slow and fast on the schematic:
       0.785 to 3.638 GHz at slow, 1.30 to 6.938 GHz at fast, divider to 8.875 GHz at slow. The drawn
       ring runs at 0.810, 0.828 and 0.793 of its schematic at tt, slow and fast, and row dco_top holds
       on the extraction at every corner (3.372 GHz at slow, bench dco, sign-off of
       ``signoff/chetrim_dco.toml``). The range rows do not run on the extraction yet (pending row
       layout).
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
     - The dither window is the last 16 cycles of the loop bench's run in lock at tt, a run of 23
       reference cycles (2828 s of CPU with its probe in the sign-off run of 636604c), recorded in the README.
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

Second review of the plan, and the review of the first loop
-----------------------------------------------------------

The three cases of the second review were found by reading the plan; the later findings come from a
reading of the first loop's netlists, benches and waveforms and from runs of its sampled model. The
plan was fixed for each, and the last column names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - M written from 8 to 6 while locked leaves the feedback clock at 4/3 of the reference, where
       the detector dithers without going one-sided, so lock stays flagged at the old frequency.
     - serious
     - Any write to M, TC or a preset, and a start command, clears lock and restarts the sequence.
     - Logic bench (cocotb around the model): M from 8 to 6 and from 5 to 8 while locked, with the
       output frequency and the flags checked; row logic_bench, 0 failing checks.
   * - 15
     - A 16 MHz reference with M = 8 wraps a 10-bit count to a value near its target, and the loop
       locks falsely on every third reference edge.
     - serious
     - An 11-bit counter in ``tspc_divm`` with a sticky overflow bit, read as too fast in every
       window and as a failure in the final count.
     - Logic bench: the 16 MHz case ends in the failure flag; the planted fault overflow_ignored
       makes it lock falsely and is caught. Divider bench: row band_count (0 wrong counts, a count
       past 2047 sets the overflow) at tt, slow and fast.
   * - 16
     - Nothing aligns the divider after the search, and a ladder of fixed length leaves cold starts
       from some closing phases unlocked.
     - serious
     - The TSPC divider is released on a reference edge; each rung ends after detector reversals
       with a cycle cap.
     - Model bench: cold start as the worst over the ÷4 phase, the reference phase and the search
       residual both ways at M = 5 to 8 (row cold_start). Logic bench cold-start cases. Divider
       bench: first divided edge 3.44 ns after the release with 1.09 ns of spread over one ÷4
       period.
   * - 17
     - ``lock_drops`` was read from a sticky lock flag, so the row could not fail.
     - serious
     - Drops are judged from the waveforms: a phase error beyond 30 ps or a detector run over three
       cycles after the first lock.
     - ``chetrim/measure.py`` ``lock_drops`` with a test of a drop that the flag hides. Loop bench at
       every corner, the settling run and the ten transistor cycles started in lock: 1, 1 and 1 drops at
       tt, slow and fast, each in the transistor cycles (`signoff sim` runs of this release), so row
       lock_held is pending (a gear change settles in over 28 ns, row prop_gear_settling).
   * - 18
     - The loop bench carried tt codes from an earlier run and stopped at slow and fast.
     - serious
     - The bench finds TM and the lock code at its corner from open-loop runs of the bias, DACs and
       ring, and corrects them from a probe of the whole loop.
     - Loop bench (``chetrim/closed_loop.py``) at tt, slow and fast: TM 154, 209 and 106 found at
       each corner (TM 152, 206 and 105 in `signoff sim` runs of this release); lock in 30, 45 and 30
       cycles (settling run) and VCE 1.351, 1.276 and 1.43 V at tt, slow and fast (transistor run).
   * - 19
     - Tracking at tt swung 10.6 ps p-p in runs of four to five cycles, and the ring gain spread 0.70
       to 1.38 times tt.
     - serious
     - Steering DAC cells; the proportional step response and the detector's flip points measured
       and put in the model at each corner; the proportional switch's slow tail fixed.
     - Characterisation at each corner (model bench). The switch's charge-equivalent delay fell from
       5.4 ns to 0.53 ns at tt (row prop_charge_delay); detector hysteresis 0.81, 1.76 and 1.22 ps
       at tt, slow and fast. Row dither_every_m (model) met at tt and slow. On transistors the
       loop still misses: the dither window reads 26.08 ps at tt (`signoff sim` dither; row dither
       pending), and a gear change settles in over 28 ns (row prop_gear_settling pending). Steered
       pgain cells were tried and taken back (doc/failures.rst). The model's dither_every_m now misses
       at fast (10.44 ps), where the switch's characterised mean is 25.7 nA.
   * - 31
     - The tt loop from -200 ps with the code eight LSB high never flagged lock, because of the
       tracking pattern of finding 19.
     - serious
     - The loop bench starts from the model's worst of the four starts at its corner.
     - Model bench ``lock_worst_cycles`` over the four starts at M = 5 to 8 at each corner. The loop
       bench starts from that start at each corner and locks in 30, 45 and 30 cycles (`signoff sim`
       runs of this release); row lock pending at slow, lock_typical met.
   * - 32
     - The integral DAC switched each cell at the source of its sink, so it remembered its codes for
       tens of ns (13.6 LSB with neighbouring codes alternating).
     - serious
     - Current-steering cells above always-on sinks in both DACs.
     - DAC bench at every corner: row dac_alternation met (0.057, 0.061 and 0.105 LSB at tt, slow
       and fast, worst pair) with a follower that holds the dump node at sum; row dac_settling met
       at tt and fast (1.42 and 1.17 ns) and pending at slow (3.16 ns) after four recorded attempts.
   * - 33
     - The TC array spanned -1979 to -468 ppm/K, and the ring needs a unit current rising about
       200 ppm/K, so the best code left about ±5% of drift.
     - serious
     - PTAT resistor re-centred: rhigh segments switched to ground below the ×8 device, with a fixed
       rhigh and rppd part, R_A lengthened.
     - Drift bench at every process corner: -402 to +790 ppm/K at tt; drift 0.18, 0.95 and 0.82% at
       tt, slow and fast at the best code (rows drift and drift_stretch).
   * - 20
     - The spec check took 3485 s in CI, and each output-buffer sample repeated a five-point search.
     - minor
     - CI within 75 minutes; the output buffer's samples start from a formula's guess with no search.
     - The README's CI times: not met, the last whole CI took 115 minutes, most of it the transistor
       loop at three corners and the output buffer's mismatch samples.
   * - 21
     - ``make test`` stopped on a new machine without pytest.
     - minor
     - ``make setup`` installs ``requirements.txt``, and every target that needs it depends on it.
     - A fresh clone with an empty HOME (``.ci/run``).
   * - 22
     - The search's rounding left about one TM unit, which the first rung cannot capture.
     - serious
     - A final 128-cycle count whose remainder presets the integral code.
     - Model cold start over the residual both ways at every corner; logic bench rounding cases at
       band edges.
   * - 23
     - The CML ÷4 runs on during the search, so the first divided edge lies anywhere in one ÷4
       period.
     - serious
     - The model sweeps the ÷4 phase over its period in cold start, and the first rung's cap covers
       it.
     - Divider bench (first edge and its spread); model cold start.
   * - 24
     - The 10-bit integral step left the fast corner's dither at M = 5 above 10 ps.
     - serious
     - An 11-bit integral DAC over the same full scale.
     - Row dither_every_m at every corner with the lock point swept over one LSB: 7.2, 9.3 and
       8.8 ps at tt, slow and fast (model).
   * - 25
     - A target above the top band at slow passed the search, and neither lock, loss nor failure was
       ever flagged.
     - serious
     - A lock timeout with counted retries ending in the failure flag, and a frequency check in
       tracking.
     - Logic bench: a target three units above the slow top ends in the failure flag within 20 µs.
   * - 26
     - A 16-cycle transistor window reads 1.9 to 7.4 ps where the true figure is 7.4 ps.
     - serious
     - The dither bench places its lock point at the model's worst window and is compared with the
       model's figure for it.
     - Model bench ``dither_window_*`` figures. The loop bench's run in lock at tt is set at that lock
       point and lasts the window: 7.36 ps of TIE at the pads against the model's 6.33 ps, row dither
       met (sign-off run of 636604c, schematic).
   * - 27
     - The model left out the always-on pgain code.
     - minor
     - The model takes the proportional step and its always-on share from the characterisation.
     - ``char_always_on_codes`` (1.12, 1.27 and 1.08 codes at tt, slow and fast) in the plant.
   * - 28
     - Band and code probes on the whole deck cost about 114 s each.
     - minor
     - Codes found on the bias, DAC and ring deck alone.
     - Loop bench ``find_codes``; CPU per corner recorded in the README.
   * - 29
     - An extracted ring that reaches 3.2 GHz by more tail current passes 40 mW.
     - minor
     - Slew capacitors take up the extracted wiring.
     - Pending row layout. In a scratch copy of the models configuration with the drawn blocks, slew
       capacitors of 17 fF in place of 32 fF brought the extracted ring's top back to the schematic's
       at the same tail current (5.094 against 5.093 GHz at tt, ring bench); the cut is not landed.
   * - 30
     - The output buffer's tail followed the TC-trimmed unit current, giving about 275 mV at slow
       with TC 0.
     - minor
     - The buffer has its own VBE/R reference, which TC does not move.
     - Row output_swing at every corner with TC 0, 16 and 31: worst 319.2 mV at slow with TC 0.

Review of the corners, and of the plan for their repairs
--------------------------------------------------------

Findings 34 to 38 come from a reading of the release that closed the logic, the model and the corners:
its block netlists, the loop and dither benches, the pending list and the phase-noise estimate, with
short decks of single blocks and of the ring, bias and DAC deck. Findings 39 to 43 come from a reading
of the plan for the repairs against the logic and benches. The plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The transistor run started in lock and the dither run solved their operating point with every
       proportional line at 0, and the logic applied the tracking pgain at the first acting edge, so
       each run opened with a gear change from 0 to 4 and was measured inside its settling.
     - serious
     - In preset and track mode the logic shows the tracking pgain from reset, and the runs hold every
       proportional line from the operating point; the detector's latch is solved in its state at the
       first edge.
     - ``tests/logic/tb_filter.sv`` and the cocotb ``track_start`` cases (pgain constant from reset
       to tracking). Loop and dither benches print ``start_current_diff_na`` and ``start_settled``.
       Not shown: in the `signoff sim` loop runs every start lies within half an LSB with the code
       distance taken out (-4.3, -6.1 and -2.1 nA at tt, slow and fast, and -8.3 nA in the dither run
       at tt, against about 22 to 27 nA), but no late cycle held the first cycle's code, so every run
       prints ``start_settled = 0``, and in the sign-off run of ca27831 the latch flipped at the first
       edge at tt, fast and in the dither run (pending row settled_start). The bench runs to its
       end at every corner, since the logic's reset leaves the reference's falling edge and the
       detector's latch is forced only while unresolved (doc/failures.rst). Rows lock_held,
       correction_sign and dither still miss because the runs start 2.5 to 7 codes below the code at
       which the loop sits (finding 40, ``signoff/pending``).
   * - 35
     - Row random_jitter was met at 5.83 ps only through a linearised detector at the model's
       noiseless dither, which put the tracking loop at 23 MHz. With the noise that the estimate
       itself finds, the loop is slew-limited: the DCO's own time error from one reference cycle to
       the next (about 7 ps) exceeds the tracking step (about 3 ps).
     - serious
     - Jitter estimated in the time domain (``chetrim/jitter.py``): the model's tracking loop driven
       for 2^18 reference cycles by seeded noise shaped to each source group's spectrum. The
       bandgap's output mirrors sit on a low-passed copy of its mirror gate, with a start-up bypass.
     - Row random_jitter from the time-domain run, with its largest excursion, losses of lock,
       bandwidth, the linear figure at 4 MHz and each group's share printed (model bench at tt).
       Sign-off run of this release: 6.42 ps at tt with the filter (193 ps without it in a `signoff
       sim` run), largest phase error 56.9 ps, no loss of lock, bandwidth 8.13 MHz (pending row
       tracking_bandwidth), 11.65 ps for a loop held to 4 MHz.
   * - 36
     - Every pgain cell hangs on one reference gate line (17 pF on 4.3 kΩ, 74 ns), so a gear change
       couples charge that settles with that time constant. This is the common cause of rows
       prop_gear_settling, model_peak_error, model_settling and lock at slow.
     - serious
     - A low-impedance reference for the switch's cells, or cells that couple no charge into it.
       Taken up after the datasheet, since those rows have three recorded attempts.
     - Pending: row prop_gear_settling (gear bench) and the rows it holds open. 27.43, 27.69 and 27.37 ns at tt, slow and fast in the sign-off run of b7623be, whose switch is that of this release.
   * - 37
     - ``.ci/run`` took 111 minutes on 8 cores against 75 allowed. Transient time is device
       evaluation, the default solver was Sparse 1.3, and the prop fault reran the 150 ns gear run at
       every corner.
     - serious
     - KLU for every deck without a noise analysis, with Sparse as a fallback; the gear run is a
       bench of its own, so the companion fault's rerun of the prop bench leaves it out; the bias
       bench is judged in the sign-off (row bias_prop_mean), and the companion fault is aimed at it;
       the divider and output buffer skip runs whose result is already known; mismatch samples of the
       detector and output buffer run less; the ring's time step follows each corner; the loop and
       dither benches search the open loop while the blocks are characterised.
     - Not met: a whole ``.ci/run`` of 616de9e took 6592 s (110 minutes, spec check 5590 s,
       faults 945 s, 47,373 s of ngspice CPU), within CI's 120 minutes but over 75, after the coarse
       DAC's six-transistor cells, the counter without per-bit clock inverters, outbuf decks without
       the DACs and the block benches' runs side by side. The run of 3369440 took 2612 s (44 minutes)
       with 19,006 s of CPU, the same decks on a faster machine (README, CI times).
   * - 38
     - The drift bench runs at TM 150, the 3.2 GHz band only at tt, and the best TC code moves by up to
       eight steps with the band.
     - minor
     - Drift at the bands of 2.0 and 3.2 GHz at every corner, as ``make drift-bands``; TC is trimmed
       for each M in use.
     - The README's drift table by band and corner (``drift_bands`` bench, schematic).
   * - 39
     - Solving the in-lock operating point at the tracking pgain alone adds a second gear change,
       because the reset and the START and CLOSE states drive pgain 0.
     - serious
     - The logic shows the tracking pgain from reset through START and CLOSE in preset and track
       mode.
     - As for finding 34.
   * - 40
     - With the lines at tracking from the start, a probe that removes only the always-on code
       leaves about ±2.3 integral LSB of the tracking step in the lock code.
     - serious
     - The probe removes (pgain + always-on code) × step/2, averaged with the sign of bb, and the
       runs print the lock point reached beside the model's.
     - Loop and dither benches (``lock_code`` and the printed lock points). The open loop's secant had
       ended on a one-code step whose slope (0.357 MHz a code) put both runs 14 codes low; the slope
       now comes from a line through every open-loop run within 48 codes (0.3278 MHz a code at tt).
       The runs still start 3.5, 7 and 2.5 codes below where the loop sits at tt, slow and fast, about
       one code of it at tt from the ring still settling in the probe's window (``signoff/pending``).
   * - 41
     - A settled-start check of the tail gate averaged over four cycles within a quarter of the
       tracking swing passes an unsettled run and can fail a settled one.
     - serious
     - The summing-node current in the first cycle is compared with the last cycles at the same bb
       state and integral code, within half an integral LSB.
     - ``chetrim/measure.py`` with its tests; ``start_current_diff_na`` in the loop and dither
       benches. In the sign-off run no late cycle held the first cycle's code at tt; see finding 34.
   * - 42
     - A low-pass on a block's own reference line holds the charge of every gear change and code step
       for microseconds.
     - serious
     - The filter is inside the bandgap, on a copy of its mirror gate that feeds only its output
       mirrors, outside the amplifier's loop and loaded by no switching cell; the bypass is timed from
       enable inside the bandgap.
     - Bias bench at every corner (row bias_prop_mean and the bench's own checks), bias start-up run
       in the characterisation (0.56, 0.88 and 0.44 µs at tt, slow and fast), cold start (row
       cold_start).
   * - 43
     - A fault is caught only on a row that passes without it, and a rerun of the model bench costs
       about 2,600 s of CPU.
     - serious
     - The model-row fault bandgap_weak_kick is aimed at row cold_start, which passes at every corner.
     - Fault bandgap_weak_kick: cold start 11.53, 11.58 and 11.49 µs with the fault (`signoff sim`
       model on a patched copy); caught in the sign-off run of b7623be.

Review of the corners' repairs, and of the plan for lock at every corner
------------------------------------------------------------------------

Findings 44 to 47 come from a reading of the release that repaired the corners, with its whole
``.ci/run`` repeated on a clean clone. Findings 48 to 52 come from a reading of the plan for lock at
every corner against the landed benches and blocks, finding 53 from a cold start on the drawn ring.
The plan was fixed for each but 53.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - The detector's input stages switch at 0.75·vddd, and in the loop the reference and fb reach
       them with different edges, so the loop locks with a skew that the detector bench, driving
       both inputs with equal 30 ps edges, does not show.
     - serious
     - The detector bench drives fb through a copy of the divider's output stage with the top's
       wire, clocked through a kit buffer, and the reference through the loop deck's kit buffer and
       wire from its 40 ps source. Both inputs pass identical local buffers inside bbpd, and fb leaves
       the divider through a copy of the kit's buf_2, the reference's own buffer, so both pins see
       the same edge (40.9 and 39.9 ps at tt). The model takes its offset and hysteresis from the same
       fixture in its characterisation.
     - Rows static_phase_error and static_phase_error_mismatch at tt, slow and fast (detector bench);
       0.64, 4.54 and -2.10 ps at tt, slow and fast, and -8.03 to 10.31 ps at 3σ over the 30 samples at tt,
       schematic, sign-off run of 636604c. The runs in lock's window means (+1.18, +3.72 and -2.36 ps)
       and the settling runs' mean tracking phase with their fitted fb (+4.23, +9.91 and +0.42 ps)
       sit beside them in the loop bench. With 30 samples at slow (`signoff sim`) the 3σ bound reaches
       19.21 ps, outside the corner the row samples (pending row detector_mismatch_slow).
   * - 45
     - Random jitter is estimated at the loop's own bandwidth of about 8 MHz, twice the
       specification's tracking bandwidth, and the DCO's time error from one reference cycle to the
       next exceeds the tracking step.
     - serious
     - Lower the ring stages', tail mirror's and DACs' noise, then set the tracking gains for about
       4 MHz. Not built: it follows the datasheet.
     - ``signoff/pending`` (tracking_bandwidth, jitter_estimate_spread): 7.85 ps at 7.10 MHz and
       12.35 ps by the linear estimate at 4 MHz (sign-off run of 636604c); 6.42 ps at 8.13 MHz and 14.6 ps by the second
       method with the tracking pgain halved in the run of b7623be.
   * - 46
     - The in-lock runs start away from the loop's lock point and stop at slow and fast, because the
       whole loop's ring runs 1.2 to 1.4% slower than the open-loop chain at the same codes.
     - serious
     - The open-loop chain holds its bandgap where the whole loop holds it and carries the loop's
       loads (dividers, output buffer, pads, the detector's bias diode), so the probe, one reference
       edge after the ring has settled (20 ns at tt and fast, 55 ns at slow), lands within a few
       codes and a chain run corrects the rest. The run
       starts half a tracking step on the held side of the detector's decision point, the latch is
       held by ``.ic`` at the transient's initial point and read in the run before the first
       reference edge, and the logic leaves reset 2.5 ns before the first edge with the reference low.
     - Loop bench at tt, slow and fast: the chain runs within 0.13% of the whole loop (-0.102, -0.121 and
       -0.093%); every run in lock starts within a code and 3 ps of its window's mean with a settled
       start (1039 and +0.77 ps against 1039.90 and +1.18 ps, 1037 and +4.70 ps against 1037.00 and
       +3.72 ps, 1017 and -1.84 ps against 1017.50 and -2.36 ps), after the ring's bias input settles,
       for which slow waits 55 ns (sign-off run of 636604c; doc/failures.rst; pending row lock_held). Every run went to
       its end.
   * - 47
     - The whole ``.ci/run`` took 99.4 minutes with 41,094 s of CPU against 75 minutes.
     - serious
     - The dither window comes from the loop bench's run in lock at tt; the dither bench and its
       preparation are gone, the probe runs one reference edge, and the detector bench runs its two
       flip searches and no separate search.
     - README, CI times. The sign-off run of 636604c took 4789 s (80 minutes) with 33,869 s of CPU, against
       7018 s and 48,892 s for 001ed30, after cuts in every bench. The run of 3369440 took 2612 s
       (44 minutes) with 19,006 s of CPU: the same decks and figures, each at about 55% of the CPU, so
       the 75 minutes hold by the machine's speed.
   * - 48
     - Benched with the loop's edges, the detector's mean moves to the loop's decision point and the
       3σ range leaves ±15 ps.
     - serious
     - As finding 44. Local buffers alone left -5.56 ps at tt and -16.4 ps at 3σ; the divider's
       buf_2 copy brought the edges together (doc/failures.rst).
     - Row static_phase_error_mismatch at tt, slow and fast: met, -8.03 to 10.31 ps at tt (sign-off run of 636604c).
   * - 49
     - A second whole-deck probe would push the loop bench past its time.
     - serious
     - The second correction comes from a run of the chain at the corrected code, not from a second
       probe.
     - Loop bench: ``lock_code`` prints the chain and the whole loop side by side at the probe's code
       and each correction; one correction from a chain run at each corner (codes 1039, 1036 and
       1017), at tt and fast the run that the previous run's offset predicted beside the probe, at slow
       one more after the predicted code fell one off, sign-off run of 636604c.
   * - 50
     - A check of the latch's held values cannot fail, and a start exactly at the decision point is a
       tie.
     - serious
     - The latch is read in the transient 0.2 ns before the first reference edge leaves its source
       (``latch_kept``), and the start lies half a tracking step on the held side.
     - Loop bench at each corner (``latch_kept``, ``start_phase_ps``); the latch kept bb = 1 at every corner and decided 1
       at the first edge, sign-off run of 636604c.
   * - 51
     - The settling run makes fb from a fitted edge through a kit buffer, so its tracking phase
       cannot confirm the detector bench.
     - serious
     - The settling run's fb is a source fitted at each corner to the edge that a copy of the
       divider's output stage gives at the detector's input buffers, clocked from the divided phase
       through a kit buffer: its delay and its 20 to 80% time. A copy of the stage inside the
       settling run, clocked at 800 MHz for 50 cycles, tripled its CPU (doc/failures.rst). fb's
       delay, read with the phase held, comes off the start phase. The transistor runs in lock, whose
       fb leaves the divider itself, give the window-mean phase that confirms the detector bench.
     - Loop bench: ``settle_mean_phase_ps`` beside the detector's decision point, +4.23, +9.91 and
       +0.42 ps against +0.64, +4.54 and -2.10 ps, 2.5 to 5.4 ps later since the source takes no kick
       from the detector's input; the runs in lock sit at +1.18, +3.72 and -2.36 ps, sign-off run of 636604c.
   * - 52
     - The mended bench feeds the model's hysteresis, and row dither_every_m at slow had 0.44 ps of
       margin.
     - serious
     - The model bench runs with the mended fixture's offset and hysteresis at every corner in the
       sign-off run.
     - Row dither_every_m (model bench): 8.72, 9.55 and 8.77 ps at tt, slow and fast, met (sign-off run of 636604c); pending row dither_margin.
   * - 53
     - At slow the drawn ring's 3.2 GHz band lies above TM 255; the search presets the integral
       beyond its measured range, and the cold start at M = 8 fails.
     - serious
     - Not built.
     - Pending row layout.
