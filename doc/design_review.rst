Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the requirements and the plan. They worked concrete cases by hand and ran no simulation. A second reading of the plan added the cases at the end of the table. The table keeps each finding, its fix and the test or run that covers it. "Not built yet" means the covering run is not part of the project yet, and the item stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, FCW 16.25, DCO 50 ps late: the count term rose but the TDC term had the wrong sign, so the phase error came out negative and the filter slowed the DCO further.
     - Serious
     - PHE = wrap32(R_int - VPA) + (TDC - 4) * rho / K_DTC, positive when the DCO lags.
     - ``tests/rtl/phase_tb.sv`` (known lag and lead at FCW 16.25 and 15.7, both terms checked), ``lock_transistors_tt``
   * - 2
     - A CKV edge 50 to 150 ps after FREF_DLY refused by the gate but taken by a separate retimer, so CKR raced the TDC and read a stale count.
     - Serious
     - CKR is the gate's own decision passed through two CKV flip-flops.
     - ``snapshot_timing`` (CKV swept over a period in 10 ps steps at 600 and 800 MHz)
   * - 3
     - DCO range of 460 to 1050 MHz at tt with a 30% spread missed 800 MHz at the slow corner.
     - Serious
     - 450 to 1130 MHz at tt and a corner spread within 25%, with a starving-current trim if wider.
     - ``band_low``, ``band_high``, ``dco_ceiling`` (``dco`` bench, every corner)
   * - 4
     - Band search at the fast corner could land outside the fine range, and an accumulator started anywhere asked the 4 MHz gear for 400 MHz.
     - Serious
     - Fine range of three band steps, 16-cycle counts in the last two steps, final choice between neighbours, accumulator loaded from VPA at acquisition, integrator clamped.
     - Fine range: ``dco`` bench. Load and clamp: ``lock_transistors_tt``. Band search: ``lock_time`` (model, every corner) and the band-end cases of ``tests/rtl/logic_tb.sv`` (stand-ins)
   * - 5
     - Fast corner, FCW 15.3, DTC gain 20% off: the TDC sat at 0 or 8 while the phase error stayed under the old lock threshold, so LOCK asserted with a -13 dBc spur.
     - Serious
     - Lock needs the count to agree and abs(TDC - 4) <= 2 for 64 cycles; loss is TDC at 0 or 8 or a count disagreement for 4 cycles.
     - The frozen-gain and lock-window cases of ``tests/rtl/logic_tb.sv`` (stand-ins). ``logic_bench`` (model)
   * - 6
     - A DTC reset gain taken from tt is 23 to 43% off at the extremes, and lock had to wait for calibration.
     - Serious
     - K_REF resets to the geometric middle of the corners, a large sign-LMS step in the 4 MHz gear, lock budget of 12 us.
     - ``lock_time`` and ``dtc_settle`` (model, every corner). ``dtc_settle`` misses (``signoff/pending``)
   * - 7
     - At 600 MHz at the slow corner the logic had 13 ns, not 18 ns, for the next DTC code, which needs a multiply.
     - Serious
     - DTC_CODE computed a cycle ahead from a registered accumulator, 12 ns maximum delay from CKR in the SDC.
     - Register-output DTC_CODE: ``tests/rtl/phase_tb.sv``. Timing: not built yet (``setup_slack``)
   * - 8
     - One whole-loop run of lock, lock count, gear change and phase step needed about 31 minutes a corner.
     - Serious
     - Three whole-loop benches started from presets: ``loop``, ``step`` and ``release``.
     - ``loop`` prints its CPU time (``cpu_minutes``), and the design notes keep every bench's CPU time at every corner. ``step`` and ``release``: not built yet
   * - 9
     - A 0.1-cycle phase step of 125 to 167 ps saturated the TDC (100 ps a side at tt).
     - Minor
     - A 40 ps step.
     - Not built yet (``step`` bench, ``model_agreement``)
   * - 10
     - Calibration on integer channels random-walks, and on slow fractions the error is tracked out.
     - Minor
     - Update only when abs(frac - 0.5) >= 1/4 on a busy fraction, keep K_REF per reference period across hops.
     - Integer-N and frozen integer cases of ``tests/rtl/logic_tb.sv`` (stand-ins), and ``frac_spur`` (model), which misses at tt and slow
   * - 11
     - On reference return the filter took a phase error anywhere in 16 cycles before the monitor flagged it.
     - Minor
     - Detect the gap from a VPA increment outside FCW +- 2, re-align, skip one update. A count one cycle off still passed that window by chance, so REF_LOST now also sets a flag in the CKR domain asynchronously, and the first edge with a count from after the gap realigns on it.
     - The reference-gap cases of ``tests/rtl/logic_tb.sv`` (stand-ins). ``logic_bench`` (model), and a sweep of 24 DCO noise seeds in the design notes
   * - 12
     - The jitter budget omitted the TDC in-band wander and the channel spur (12.7 ps, not 9.6 ps).
     - Minor
     - Both in the budget and the noise model, DCO held to 6 ps.
     - ``jitter`` (model with the noise budget), which misses at 87 ps because of bias flicker (``signoff/pending``)
   * - 13
     - The spur row needs a tight INL, and a halved DTC LSB would not move the spur row.
     - Minor
     - Calibrate to 0.5%, INL fundamental within 4 ps, planted fault halves the fine-bank MSB capacitor.
     - ``frac_spur`` (model) and the fault ``dtc_fine_msb``
   * - 14
     - CI took about 34 minutes.
     - Minor
     - A lean model bench.
     - CI wall time printed by ``.ci/run``
   * - 15
     - Near-integer channel at reset (FCW 12.004, slow or fast corner): calibration never runs, K_REF stays up to 41% off and LOCK still enables the output with a spur near -8 dBc.
     - Serious
     - Calibrate after reset on an internal busy FCW with the output gated, then hop to the requested channel, and add a near-integer cold start to the model.
     - The FCW 12.004 cold start of ``tests/rtl/logic_tb.sv`` (stand-ins). ``logic_bench`` (model)
   * - 16
     - Lock at -40 C and 1.71 V, then warm to 125 C at 1.89 V: FINE runs out at a fixed band and nothing recovers.
     - Serious
     - Bench the DCO's drift at a fixed band over temperature and supply, and step BAND with a matching FINE offset before FINE reaches its end.
     - Band tracking: the drift case of ``tests/rtl/logic_tb.sv`` (stand-ins). The drift bench and the supply ramp in the model: see ``signoff/pending``
   * - 17
     - A channel hop that needs a band search leaves CKOUT on while BAND sweeps, so the converter sees up to 900 MHz.
     - Serious
     - Gate the output cleanly before BAND moves and release it at the new lock.
     - The hop cases of ``tests/rtl/logic_tb.sv`` (stand-ins), and the model's OUT_EN assertion in every spur run (``model_assertions``)
   * - 18
     - Bias and DCO enables undefined: with both rising at reset release the band search decides before the bias settles.
     - Serious
     - The top level has separate BIAS_EN and DCO_EN pins for the sequencer, which must hold the DCO and the search until the bias has settled (2 us), and the model must include the bias start.
     - Pins: ``circuits/funsync_top.sp``. Sequencer: the sequencer check of ``tests/rtl/logic_tb.sv`` (stand-ins), and the model's bias start and CKR assertion in ``lock_time`` (``model_assertions``)
   * - 19
     - Reset release with the logic clocked only by CKR, DIV32 and SCLK: the first two need a running DCO, so the bias wait never counted and DCO_EN stayed low.
     - Serious
     - The sequencer runs on FREF until CKR runs and raises DCO_EN ten FREF cycles (0.2 us) after BIAS_EN. The model asserts that CKR has no edge while DCO_EN is low.
     - The model's assertion in every run (``model_assertions``) and the cold starts of ``lock_time``
   * - 20
     - FCW 16.0 through a calibration channel at 16.25, with a 2 us bias wait and two walks through the gears, locked at 20.7 to 24.4 us.
     - Serious
     - Only near-integer requests use a calibration channel, exact integers lock directly with calibration frozen, and the bias wait is 0.2 us.
     - ``lock_time`` on 12.0 and 16.0 (model, every corner), and the near-integer cold start of ``tests/rtl/logic_tb.sv`` (stand-ins)
   * - 21
     - FCW 12.0 calibrated at 11.75 released 587.5 MHz with LOCK high, and a hop of 0.25 in FCW in the 4 MHz gear saturated the TDC and set the sticky loss flag.
     - Serious
     - LOCK and OUT_EN only on the requested FCW, every channel load gates the output first, an in-reach hop pre-loads the integrator, and loss detection re-arms at the new lock.
     - The hop cases of ``tests/rtl/logic_tb.sv`` (stand-ins) and ``model_assertions``
   * - 22
     - Supply sag at tt on FCW 15.7 until FINE nears its end: a band step known only to 17 FINE codes from the search counts loses lock in the 1 MHz gear with the output on.
     - Serious
     - Each band step measured in closed loop before the first release, a DCO with lower supply pushing, and a supply ramp after lock in the model. The measured step is still off elsewhere in the bank, most at a carry, so the loop runs the 4 and 2 MHz gears for 16 cycles each after a tracking step.
     - The gain and band-step measurement inside ``lock_time`` (model) and the drift case of ``tests/rtl/logic_tb.sv`` (stand-ins). Supply ramp: the ``logic`` bench (model)
   * - 23
     - A 30-cycle step comparison alone needed 38 CPU minutes against a 25-minute ceiling, and every model run re-measured the DTC.
     - Serious
     - Ceilings from the measured cost a cycle under full load, the model's DTC table from a lean delay run, and eleven model runs counted.
     - CPU table in ``doc/design_notes.rst`` and the CI wall time. The ``dtc`` and ``snapshot`` benches are still over their ceilings (``signoff/pending``)
   * - 24
     - A band-search step near 840 MHz at the fast corner sees 16 to 17 edges a cycle, which the reference-return rule took for a gap.
     - Minor
     - The rule is armed only after the first lock, and a gap during start-up restarts from the band search.
     - The start-up gap case of ``tests/rtl/logic_tb.sv`` (stand-ins)
   * - 25
     - The lock window of abs(TDC - 4) <= 2 admits a DTC gain error of about 10.7%, a spur near -20 dBc with LOCK high.
     - Minor
     - On a busy channel lock also needs K_REF settled.
     - The frozen-gain case of ``tests/rtl/logic_tb.sv`` (stand-ins, 26% off). The 20% and 8% cases of the ``logic`` bench (model)
   * - 26
     - The DCO gain runs from 271 kHz a FINE code at fast to 469 at slow, so fixed gains put each gear 26% low at fast and 28% high at slow.
     - Serious
     - The logic measures the DCO gain in closed loop during start-up and scales KP and KI.
     - The transistor ``loop`` bench sets KP and KI from its own block run at each corner. Logic: ``lock_time`` (model, every corner) and the gain cases of ``tests/rtl/logic_tb.sv`` (stand-ins)
   * - 27
     - The ring moves from 708 to 848 MHz over 1.71 to 1.89 V at a fixed code (tt), more than FINE's reach, and supply noise near the loop bandwidth becomes phase noise.
     - Serious
     - A drift bench, a DCO with lower pushing, band tracking with a measured step, and the pushing stated in the datasheet.
     - The drift bench (``make drift``) and the datasheet's pushing table. Band tracking: the supply-ramp case of the ``logic`` bench (model). A ring with lower pushing: ``dco_supply_pushing`` in ``signoff/pending``
   * - 28
     - TDC code widths run from 10 to 60 ps at tt against a 33.7 ps mean stage, so a uniform-stage model misjudges the in-band noise and the lock window.
     - Minor
     - The model takes the measured code edges at each corner, and the noise budget uses the codes around mid-scale.
     - The ``model`` bench's TDC line sweep at each corner, and the noise budget's code widths around mid-scale (``jitter``)
   * - 29
     - The transistor loop ran a bench-only logic top. The ``loop`` deck drove ``funsync_top`` from ``funsync_loop``, whose phase detector has LOOKAHEAD off, a timing that cannot close on silicon. ``funsync_logic`` registers TDC and VPA and predicts the DTC code one cycle further, and had never closed the loop on transistors.
     - Serious
     - A stored-calibration start of the product logic, used by every transistor run. The bench-only top goes away.
     - In part. ``lock_transistors`` on ``funsync_logic`` in its stored start (``loop`` bench). ``model_agreement`` and ``output_pulse``: not built yet
   * - 30
     - The DCO was 20 dB noisier than its budget. The noise budget's simulated device noise gave L(1 MHz) = -72.3 dBc/Hz and 86.7 ps of the 87.2 ps total at tt, 88% of it flicker of the bias diode (1 µm²) mirrored 19 times into every ring stage through an unfiltered VBN.
     - Serious
     - RC filters on VBN and VBPD inside the DCO with a FAST bypass during start-up, a bias core of at least 16 µm² a device, a target of -90 dBc/Hz and 7 ps.
     - Not built yet. ``jitter`` (``signoff/pending``)
   * - 31
     - The model's spurs assumed a quiet DCO. The model gave the DCO 1 ps of white period jitter, about 20 dB below the simulated oscillator. A loop model with the simulated noise read about -28 dBc on FCW 12.04 and -22 dBc on 12.004 with no spur at all (median of ten seeds).
     - Serious
     - The model bench simulates the DCO's noise at its corner and the model carries it, with three seeds a spur channel.
     - Not built yet. ``frac_spur`` and ``frac_spur_mismatch``
   * - 32
     - A -31 dBc phase tone at 3 MHz on FCW 12.04 read -159 dBc, because the spur figure read only the exact harmonics of the 2 MHz offset. FINE's sigma-delta idle tones, TDC limit cycles and folded harmonics (FCW 13.37) were never searched.
     - Serious
     - The figure is the worst line of the whole phase spectrum from 10 kHz to 25 MHz after lock, in records of 501 µs. A line is a local maximum over the window's main lobe that stands 13 dB above the local noise, read at its refined peak. Where the noise could hide a higher line, the channel reads the noise threshold.
     - ``tests/test_model_measure.py`` (a 3 MHz tone at -31 dBc on FCW 12.04, two tones in both orders, noise alone against a planted line, leakage, a line seen in every record, short, broken and missing records) and ``frac_spur``, ``frac_spur_mismatch``
   * - 33
     - A channel load during the calibration channel hung start-up. A cold start on FCW 12.004 and a load of an exact integer channel while the calibration channel acquired after its gain measurement went to PREPARE with the calibration flag still set, and ACQUIRE then waited for a settled K_REF that an integer channel never gives, so LOCK never came.
     - Serious
     - Every load during start-up restarts from the step that the new channel needs: the band search until the gain is measured, a hop within FINE's reach after it, and the calibration flag cleared at the hop.
     - The cases ``load_calibration``, ``load_hop``, ``load_measure`` and ``load_gears`` of the ``logic`` bench (model)
   * - 34
     - The sign-LMS walked away under drift. FCW 15.7, a supply ramp over the whole ±5% range in 100 us after lock: the type II loop held a mean phase error of -0.080 cycle and K_REF fell 11% (about -19 dBc) with ``settled`` high, and LOCK was still low 16 us after the ramp.
     - Serious
     - The update takes the sign of PHE less its running mean over 64 reference cycles, and in the 2 and 1 MHz gears is frozen while the TDC's running mean is more than one stage off mid-scale.
     - The ``supply_drift`` case of the ``logic`` bench (model), which holds K_REF within 1% of its value before the ramp
   * - 35
     - Near-integer channels locked after 20 us. Cold starts on FCW 12.004 and 15.996 locked at about 21.5 us at tt, because a second full acquisition on the calibration channel followed its gain measurement.
     - Serious
     - The calibration channel's acquisition and gain measurement serve the requested channel, and the hop follows as soon as K_REF has settled. The acquisition ends with finer sign-LMS steps, since the requested channel calibrates no further.
     - ``lock_time`` (model, every corner), and the cases ``near_integer``, ``near_integer_15.996`` and the near-integer cold starts at 271, 367 and 469 kHz a FINE code of the ``logic`` bench (model)
   * - 36
     - A stored start that misses its channel hangs. A stored FINE of 20 and a restart 10 mV lower need FINE below 0, and the output stays gated with no flag. Registers written before reset release were cleared by the same reset.
     - Serious
     - The register block has its own power-on reset, and a stored start with no lock in 8 µs, or its integrator at the tracking margin, flags and falls back to the band search.
     - The ``stored_*`` cases of the ``logic`` bench (model), the stored cases of ``tests/rtl/logic_tb.sv`` and both resets in ``tests/rtl/reset_tb.sv``
   * - 37
     - A stored start removes the phase error that the lock row must correct. The accumulator load nulls PHE, so a ``loop`` run started in that mode would count cycles of a loop that corrected nothing.
     - Serious
     - After the load the bench steps the FREF source by at least a quarter DCO period.
     - ``lock_transistors``, whose ``loop`` bench moves the reference edges 0.3 DCO period early at cycle 12 and refuses a run whose error there is under a quarter period
   * - 38
     - The bias wait predates the filters. With FAST high the bias still charges about 5 pF on VBN and then VBPD, about 0.3 µs at the 25 µA of the cold slow crossing, against a 0.2 µs wait, so the first search count can read a ring still speeding up.
     - Serious
     - The wait from a bias start measured with the filter load at slow and at that crossing, with twice that as margin, and a first count repeated until two agree.
     - Not built yet. ``bias_start`` with the filter load and ``band_high_cold``
   * - 39
     - The range misses at the temperature crossings. Slow devices with high-resistance passives at -40 °C reach only 744 MHz. Fast devices with low-resistance passives at 125 °C and 1.89 V gave 700 to 1476 MHz, so 600 MHz is out of reach and the top is 1.6% under the 1500 MHz ceiling.
     - Serious
     - A starving-current trim of (TRIM + 1) half units of the bias current from reset code 1, stepped by the band search, and rows at the hot fast and cold low-supply typical crossings.
     - ``band_high_cold``, ``band_low_hot``, ``band_high_low_supply`` and their overlap rows, ``make dco-crossings`` at twelve crossings
   * - 40
     - Band tracking waited for the integrator. During a supply ramp FINE, with its proportional path, reached 255 before the first band step.
     - Minor
     - Tracking compares FINE itself with codes 16 and 239.
     - The ``supply_ramp``, ``supply_drift`` and slew cases of the ``logic`` bench (model)
   * - 41
     - A 1 mV/us supply ramp drives the TDC into its ends. The 1 MHz gear lags a frequency ramp by a constant phase error, beyond the TDC's range at the plan's estimate.
     - Minor
     - The datasheet states the supply slew for one TDC stage of lag at every corner, and the model ramps the supply at that slew and at three times it.
     - The slew cases of the ``logic`` bench (model), which hold lock at the stated slew at every corner's DCO gain
   * - 42
     - Mode changes moved codes under an open output. The open-loop and band-override muxes and OUT_EN followed MODE on one CKR edge, and the MODE bits crossed in one multi-bit synchroniser that could tear.
     - Minor
     - MODE crosses with its own load toggle, and a change of integer_n, open_loop or band_override drops OUT_EN through the gate two cycles before BAND or FINE move.
     - The cases ``open_loop`` and ``mode_moves`` of the ``logic`` bench (model), and the MODE toggle checks of ``tests/rtl/spi_tb.sv``
   * - 43
     - The lock figure took the first LOCK, so a loop that dropped out ten cycles later passed. A failed import of the DTC table fell back to a straight line with no INL, and TDC code edges that missed the snapshot readings or a DCO table misfit were only logged.
     - Minor
     - A lock counts only if LOCK holds with no new loss flag to the end of a run that lasts 500 cycles past it, and a channel without one reads the whole run. The failed import, more than one missed reading and a misfit above 0.5% each fail the run.
     - ``tests/test_model_bench.py`` (a lock that holds, one lost, one under a loss flag, a relock, truncated, garbled and missing events, the table checks, the failed import, the DTC gain windows with a table of exactly +2% gain error, the spur offsets) and ``lock_time`` on seven channels
   * - 44
     - Block benches clocked CKV with sharper edges than the loop. The snapshot bench drove CKV from an ``inv_2`` into 8 fF, while in the loop the DCO's output stage drives 35 to 40 fF.
     - Minor
     - A copy of the DCO's output stage with the loop's load in the snapshot, TDC and counter benches and the model's TDC runs.
     - Not built yet. ``snapshot_timing`` and the model's TDC tables (``snapshot_ckv_stage`` in ``signoff/pending``)
   * - 45
     - The CPU budget in minutes did not hold across machines. The same sign-off took 4666 s of CI on one machine and 1617 s on another.
     - Minor
     - Whole-loop runs budgeted in reference cycles (loop 30, step 33, release 12), the rest as ratios timed on one machine, and CI under 60 minutes on the faster machine and 90 on any.
     - The CPU table in the design notes. ``model_cpu_budget`` and ``loop_cpu_budget`` stand in ``signoff/pending``
   * - 46
     - All blocks share one ideal supply. With 1.8% of frequency for 1% of supply, 40 nV/√Hz of supply noise at 1 MHz alone would give -93 dBc/Hz, and the DTC's fractional current through 1 Ω of shared impedance would add a spur near -49 dBc.
     - Minor
     - A separate DCO supply with its own decoupling, and lower pushing, once the specification is built.
     - Not built yet. The pushing figure stands in ``signoff/pending`` (``dco_supply_pushing``)
   * - 47
     - The FINE path cannot meet timing at the slow corner. A quick synthesis of ``funsync_logic`` onto sky130hd at ss, 1.60 V, 100 °C, unplaced and unsized, gave a path of 82 cells from the TDC input register through the TDC-gain multiply and the KP multiply to the FINE pins, arriving at 54.7 ns against a 20 ns period.
     - Serious
     - In part. The TDC term is a table, and the state machine's arithmetic, the calibration, the dividers and the DTC code prediction hold at most one short carry chain between registers. A pipelined datapath for the filter lengthened lock and lost the slew cases. The filter now registers its gains and forms its products by linearity (commit db65240). On commit a39ed70 the FINE pins still miss by 10.03 ns. An output path on the integer parts of the filter terms (commit f031d8c) gained 0.55 ns and failed ``logic_tb``, and was taken back. FINE and BAND now come from one output register and the gains are two-term shifts and adds (finding 53), so no pin violates on commit b6d4043.
     - ``make timing`` (outside CI, the flow's ABC speed script: 369 violating endpoints on commit 430005b, 236 on 4676369, 192 on db65240, 198 on a39ed70, 249 on f031d8c and 103 on b6d4043), and ``setup_slack`` once the flow is built
   * - 48
     - A load during the stored start left band tracking without steps. Stored start on 15.7 with tt values, a load of 15.75 during its acquisition, then the supply from +30 to +70 mV over 133 µs: the step to band 9 left the integrator 109.6 codes off, and LOCK fell with LOCK_LOST set and the output on.
     - Serious
     - The stored registers keep the two band steps measured at a lock (STORED_STEP_UP and STORED_STEP_DOWN), the stored start loads them at its start, and a hop keeps them.
     - The ``stored_load_ramp`` case of the ``logic`` bench (model)
   * - 49
     - A stored start fell back on a channel in reach. With tt stored values and the supply 40 mV higher, FINE swung to 255 in the 4 MHz pull-in, the margin test on FINE fired and the start locked only at 16.16 µs after a band search.
     - Serious
     - The stored margin is judged on the integrator, 112 codes from mid-scale.
     - The ``stored_supply_40`` case of the ``logic`` bench (model), which locks in 2.68 µs
   * - 50
     - The 3% band-step estimate is about 87 codes at 600 MHz against a measured step near 64, so a tracking step hits about 730 ps and loses lock with the output on.
     - Serious
     - The stored band steps of finding 48, used on every path into the gears. The estimate is formed only in the gain measurement.
     - The ``stored_relock_12.0`` case of the ``logic`` bench (model): a stored start on 12.0 and a supply fall of 80 mV over 200 µs, with two band steps
   * - 51
     - The fine bank steps back at its MSB. At tt FINE 127 to 128 moved the frequency 1.17 LSB the wrong way, and the ΣΔ's dither across that code made the loop locally unstable in the supply ramps.
     - Serious
     - A fine bank of 0.5 µm NMOS gates with 15 equal thermometer units on FINE[7:4], decoded inside the DCO. MIM units were tried first and no MIM size held every carry above 1 LSB at all three corners, because the MIM-to-MOS ratio moves from 0.79 to 1.23 between fast and slow.
     - ``fine_carry`` (``dco.fine_carry_min_lsb`` at every corner: 1.054, 1.065 and 0.978 LSB at tt, slow and fast, the fast figure in ``signoff/pending``)
   * - 52
     - Floating plates gave the DCO a memory near the loop's period. Newly cut-off plates charged from 0.09 to 0.26 V over 300 to 400 ns, and at a fixed code the slow DCO drifted 0.25% over 500 ns. The slow loop wandered ±0.03 cycle with a period of about 16 cycles.
     - Serious
     - The coarse bank's off plates hold through 0.5 µA keepers, and the fine bank has no floating plate. The model, which has no plate memory, shows no 16-cycle wander at slow on FCW 15.7.
     - ``make drift`` (``hold_drift_pct``, 0.0006% from 50 to 500 ns at slow) and ``lock_transistors`` at slow
   * - 53
     - The FINE path missed timing by 10.6 ns, and two pipeline registers would cost the loop its margin. A register in the filter's middle and another at the pins add 2.2 to 2.45 cycles of delay.
     - Serious
     - One register at the FINE and BAND pins, gains as two-term shifts and adds chosen once per gain change, the 4 MHz gear at α = 5/16 and KI = 1/32. The hop product has registers inside GATE's wait.
     - ``make timing`` (-1.15 ns and 103 violating endpoints on commit b6d4043, no pin violating), the ``logic`` bench, and ``setup_slack`` and ``model_agreement`` once the flow and the ``step`` bench are built
   * - 54
     - The new 4 MHz gear lost lock after a tracking step. With α = 5/16 and 1.4 cycles of delay, a residual of 1.8 to 2 MHz after a band step gives three to four TDC end readings.
     - Minor
     - Loss of lock takes six bad readings in a row. In lock the 4 MHz gear takes 0.3 period for full scale, and a lead just past the TDC's range counts as full scale.
     - The ``slew_271``, ``slew_367``, ``slew_469`` and ``supply_drift`` cases of the ``logic`` bench (model)
   * - 55
     - The stored start's alignment landed inside the TDC for about one start in six, so the loop pulled in from up to 0.4 cycle before the ``loop`` bench's step.
     - Minor
     - The stored start slips its DTC code by six TDC stages a cycle until the TDC reads inside its range, and aligns on that reading.
     - ``tests/rtl/loop_tb.sv`` (26 start phases, stages of 10 to 60 ps) and ``lock_transistors`` with a 38-cycle run
   * - 56
     - The noise budget drops low-pass-filtered white noise, because it reads white noise at 1 GHz only. A 1 MΩ filter resistor's 129 nV/√Hz would be left out.
     - Minor
     - Add that noise at baseband through the filter.
     - Not built yet. It comes with the DCO's bias filters (``jitter`` in ``signoff/pending``)
   * - 57
     - A load of the FCW in use gated the output and relocked 7.96 µs later.
     - Minor
     - A load that keeps the channel in use only takes the word. After CAL_FAIL such a load still retries the start.
     - The ``load_same`` and ``no_calibration`` cases of the ``logic`` bench (model)
   * - 58
     - Busy channels near an integer never locked at fast, and near-integer channels kept K_REF 11% high at slow.
     - Serious
     - Leads past the TDC count as full scale. Within 1/8 of an integer a calibration channel narrows its step on balanced blocks.
     - ``lock_from_reset``, ``dtc_gain_from_reset``, ``frac_spur_from_reset``
   * - 59
     - CKR retimers powered up high clocked the band search with the DCO off.
     - Serious
     - The sequence waits for DCO_EN on CKR, and a code-search reading needs a moving count.
     - ``lock_retime_high``, ``stored_lock_retime_high``
   * - 60
     - Every channel took TRIM steps at slow, 1.71 V, -40 C; starts locked up to 20.3 us there and at fast, 1.89 V, 125 C.
     - Serious
     - Band 0 counted first; a step down searches at once; lock count in the 1 MHz gear.
     - ``lock_cold_slow``, ``lock_hot_fast``
   * - 61
     - Near-integer channels keep a handed-over K_REF up to 1.29% off on some noise seeds.
     - Serious
     - Open: needs longer calibration than the lock allows, or calibration in lock.
     - ``dtc_gain_seeds`` (pending)
   * - 62
     - FCW 12.004 at fast, 1.89 V, 125 C locked at 20.18 us on one noise seed of 40; busy channels waited for the settled flag.
     - Minor
     - Calibration blocks judged only in a quiet loop; a second turn sets the settled flag.
     - ``lock_seeds_hot_fast``
