Real-number model
=================

The model runs the real logic (``funsync_logic`` and everything under ``rtl/``) with an event-driven SystemVerilog model of each analog block. Each block reads a plain-text table at time zero, and the ``model`` bench writes these tables from short block runs at the corner, so the model follows the transistors at every corner and mismatch sample. Icarus runs it with a 1 fs resolution. A 100 µs run from reset takes a few CPU seconds, because every event is a clock edge.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Behaviour
     - Table
   * - ``funsync_model_bias``
     - VBN is ready a fixed time after BIAS_EN rises, and a TRIM change reaches the DCO the same time after it
     - ``bias_start`` in ``blocks.txt``
   * - ``funsync_model_dco``
     - Runs while DCO_EN and VBN are both up, one period a table look-up at each rising edge, with a seeded random jitter on each half period. The frequency is multiplied by the ratio of the TRIM code in use at its band, linear in the band between the bands of the table. A supply offset (``supply_offset``, V) shifts the frequency by the measured pushing, and a one-off ``kick`` (ns) lengthens the next high phase for a forced slip
     - ``dco_period.txt`` (period of every BAND and FINE at TRIM_RESET), ``trim_ratio.txt`` (frequency at bands 0, 8, 16 and 31, FINE 128, for each TRIM code over that at TRIM_RESET), ``pushing``, ``jitter``
   * - ``funsync_model_dtc``
     - FREF_DLY follows each FREF edge after the delay of the code that the edge finds
     - ``dtc_delay.txt`` (rising and falling delay of each code)
   * - ``funsync_model_vpa``
     - Five-bit count of CKV rising edges, DIV32 its top bit
     -
   * - ``funsync_model_snapshot``
     - The first CKV edge at least ``setup`` after FREF_DLY passes as CKVS. The TDC reads the number of code edges that this CKV edge has passed. VPA is sampled on the next CKV fall, and CKR rises two CKV edges after CKVS and falls with FREF_DLY. With ``RETIME_START`` at 1 the retimers power up high and CKR follows FREF_DLY until two CKV edges have passed, and the TDC holds ``TDC_WORD_START`` until the first CKVS
     - ``setup``, ``edge1`` to ``edge8``, ``ckr_delay``

The snapshot model passes CKVS a fixed delay after its CKV edge. In the circuit a CKV edge that passes the gate within about 30 ps of its setup makes the latch decide late, and the TDC then reads more than the model gives. In the block runs of the model bench (schematic, listed in the design notes under Model and noise budget) the first cycle past the setup reached the TDC pins about 145 ps later than the others at slow and read code 3 where the model gives 0, and 185 ps later in tt mismatch sample 3, reading code 4. In lock the loop parks CKVS near mid-scale, 130 to 236 ps past the setup, so the locked figures do not depend on this. Near the setup the reading falls as CKV comes later, against the slope that the loop locks on, so that stretch is no lock point. The loop crosses it only during pull-in, and a cycle that lands there can read up to four codes lower in the model than in the circuit.

The top ``funsync_model`` joins these to the logic and checks four rules while it runs. A broken rule prints an ``ASSERTION`` line. The bench prints the number of these lines, with any spur channel that does not lock after its hop or loses that lock before the end of its record, as ``assertions`` (row ``model_assertions``), so that the other rows keep their figures.

- CKR has no edge while DCO_EN is low, and DCO_EN never rises before VBN is ready.
- Every reference cycle has exactly one CKVS edge once the DCO runs.
- Where the gear changes to a slower one, the mean of FINE over the first two cycles in the new gear stays within two codes of its mean over the last eight in the old one, plus three standard errors of their difference taken from the spread before. The loop takes up a FINE step within a few cycles, and in the 4 MHz gear the proportional path moves FINE by up to 20 codes a cycle while the DTC is still being calibrated. A channel load is left out, because the integrator is pre-loaded there on purpose.
- OUT_EN rises only with LOCK high, and only when the last 16 reference cycles held the number of CKV edges that the requested FCW calls for, within two edges. Open loop and the output-enable force are left out, since they turn the output on without a lock.

The gear check reads the logic's gear register by hierarchical name (``FUNSYNC_GEAR``, ``logic_top.gear`` unless defined at compile time), and the OUT_EN check reads the two mode bits the same way (``FUNSYNC_FORCED``).

Tables from the block runs
--------------------------

All block runs use the corner's header and netlist, one ngspice process at a time, with ``num_threads=1`` and KLU in transient.

- DCO. The ring runs at all bank bits off, at each bit alone, and at (31, 255) and (16, 128), each setting from its own operating point and timed from its tenth period. Each bit adds its own share of the period, except that FINE4 to FINE7 alone switch 1, 2, 4 and 8 of the fine bank's 15 equal thermometer units, so they share one unit size fitted to all four runs by least squares. A term in the square of the added period, fitted at (31, 255), takes up the slower edges of a heavily loaded ring. The point (16, 128) checks the fit, and a misfit there above 0.5% fails the run. The ring drives CKV through two inverters, so these runs load CKV with the 37 fF of gates and wire that its output stage was sized for. With the vpa, snapshot, TDC and output buffer themselves on CKV, (16, 128) ran within 0.02% of this at tt, slow and fast, and that run was dropped to save 30 to 50 CPU seconds. Two further runs at (16, 128), 2.5% either side of the corner supply, give the pushing.
- DTC. The delay of every code comes from the lean delay run in ``funsync/dtc_table.py``. If that module cannot be imported the run fails, because a straight line would carry no INL and so no spur.
- TDC. A sweep through the snapshot of eleven reference cycles, with CKV 20 ps later each cycle, gives the gate setup, the offset from the CKV edge to the TDC pins and the CKR delay. The TDC alone, with TDC_START and CKVS from kit inverters, then steps CKVS 6 ps later each 1.6 ns cycle over 400 ps, from 40 ps below the highest delay that the snapshot sweep read as code 0, and gives the code edges at its pins. The TDC is the first instance in both decks, because ngspice draws each device's mismatch in netlist order and the two runs of a mismatch sample must simulate the same TDC. The offset leaves out a row whose CKV edge reached the pins more than 20 ps later than the median, because an edge at the gate threshold makes the latch decide late. A sweep of the CKV edge through the snapshot alone would cost about 0.8 CPU s a nanosecond.
- TDC check. Every reading of the snapshot sweep is compared with the code that the line's edges give at that cycle's own delay at the TDC pins, where the edges were measured. Within one line step (6 ps) of an edge either code is accepted, because the line places each edge half a step from its samples and the two decks drive the TDC through different cells. More than one missed reading fails the run. The bench also prints the readings that the edges, moved by the constant offset, do not give for the CKV edge taken, as the model's offset approximation near the gate setup. These do not fail the run.
- Bias. The bias start bench's circuit, for 3 µs from enable.
- DCO jitter. ngspice gives no random jitter, so the model takes the plan's DCO budget, L(1 MHz) = -93 dBc/Hz at 796.5 MHz, as white period jitter, 1.0 ps rms a period (seed 1). This is an assumption and not a simulated figure. Without it the TDC can read the same code for many cycles in lock, which leaves the sign-LMS calibration without the dither that the oscillator's own noise gives it.

Runs and figures
----------------

Every run starts from reset, released at 100 ns, with the FCW set by the logic's reset parameter. Limits are counts of reference cycles.

.. list-table::
   :header-rows: 1

   * - Run
     - Length
     - Figures
   * - FCW 12.0, 12.004, 14.55, 15.996, 16.0
     - until LOCK has held 500 cycles with no new loss flag, at most 2,500 cycles
     - ``lock_us``
   * - FCW 12.3
     - 6,000 cycles (120 µs)
     - ``lock_us``, ``dtc_gain_error_pct``, ``dtc_settle_us``
   * - FCW 15.7
     - 6,000 cycles (120 µs)
     - as 12.3
   * - FCW 12.0 and 12.3 with the CKR retimers powered up high
     - as FCW 12.0
     - ``retime_high_lock_us``
   * - FCW 13.5, 13.96 and 15.96
     - as FCW 12.0
     - ``reset_lock_us``
   * - FCW 15.99 and 13.02
     - 5,000 cycles (100 µs), K_REF read over SPI, a load of the same FCW, 250 cycles and a record of 25,050 cycles
     - ``reset_gain_error_pct``, ``reset_spur_dbc``
   * - FCW 15.99 and 15.996, each with DCO noise seeds 1 to 16
     - 5,000 cycles (100 µs), K_REF read over SPI
     - ``seed_gain_error_pct``
   * - FCW 15.7, then one hop, for each spur channel and for 15.93
     - 5,000 cycles (100 µs), the hop over SPI, LOCK, 200 cycles and the record (25,050 cycles on a spur channel, 500 on 15.93)
     - ``spur_dbc``, and the spurs of 15.93 for the noise budget
   * - Noise budget at tt
     -
     - ``jitter_ps``

A lock counts only if it holds to the end of the run: ``lock_us`` takes the last rise of LOCK after which LOCK never falls and LOCK_LOST never rises, and that lock must have held for 500 cycles. A channel without such a lock reads the whole run, at least 40 µs, so the row misses.

The crossing bench (``python3 -m funsync.model_bench --crossing``) makes its own block runs at its corner and then runs FCW 12.004, 12.3, 15.01 and 15.996 with DCO noise seeds 1 to 3 (``lock_us``) and FCW 12.004 with seeds 1 to 40 (``seed_lock_us``), each as FCW 12.0 above. ``assertions`` counts the failed assertions of all these runs.

The DTC gain is measured from the codes that the logic sends. Between two loop cycles the fraction moves by frac(FCW), or by one less where it wraps, and the DTC must move by the same share of a DCO period the other way. The gain is the least-squares ratio of the delay steps that the table gives to those intended, over 64 cycles. ``dtc_gain_error_pct`` is the error of the last window before 100 µs, and ``dtc_settle_us`` the time from reset release after which every window up to 120 µs stays within 1%. A gain that has not settled by then prints the run length.

``reset_gain_error_pct`` compares K_REF, read over SPI at 100 µs, with the codes a reference period that the DTC table gives on the channel: one DCO period over the slope of the least-squares line through the codes from zero to one DCO period, times FCW. It needs no busy fraction, so it also serves a channel whose codes ramp too slowly for the gain measured from the codes. ``seed_gain_error_pct`` is the worst of the same comparison over the seed runs. Within 1/32 of an integer K_REF is the one that the calibration channel hands over, so it differs from one noise seed to the next. A mismatch sample leaves the seed runs out, since only the spur row is judged on the samples.

The spur channels are 12 + d and 16 - d, with d·50 MHz at 0.2, 0.5, 1, 2 and 5 MHz, rounded to the FCW's 2^-16 step. Each has a run of its own, because a chain of hops carries the calibration state of one channel into the next. In a first version that hopped from channel to channel, FCW 15.96 at slow read -23.1 dBc as the eighth hop and -49.4 dBc when reached straight from 15.7. After the hop the model waits for LOCK and 200 cycles, then records the CKV edges for 25,050 reference cycles (501 µs). The phase error of each edge against the ideal timeline of the channel, less a straight line, is windowed (four-term Blackman-Harris) and searched for lines from 10 kHz to 25 MHz, so that FINE's sigma-delta idle tones, TDC limit cycles and folded harmonics count as well as the harmonics of the offset. A phase tone of peak φ gives a sideband of 20·log10(φ/2) dBc.

- A line is a local maximum of the spectrum (zero-padded four times) over the window's main lobe of ±4 bins, so the window's own leakage is never taken for a line.
- It must stand 13 dB above the mean noise of a bin around it, which is the median over ±64 bins divided by ln 2, and within 90 dB of the strongest peak, the window's sidelobe level.
- Each line is refined to its peak by a parabola through three points and read at that frequency.
- A record of T seconds resolves lines from 5/T up, which the records reach at 10 kHz. A shorter record searches only from 5/T, and the bench's log says so.
- The noise could hide a line up to the threshold, so each channel reads its worst line or the highest threshold in the band, whichever is higher. ``spur_dbc`` is the worst over the channels.

The search takes several records of one channel, and a line must then stand in every record. Each spur channel has one record today, because the DCO's jitter is one seeded figure.

A record whose mean frequency is off the channel by more than 0.1%, or with a missing edge, fails the run.

Step response
-------------

``make model-step CORNER=tt`` (``python3 -m funsync.model_step``) runs the model outside sign-off for the loop's response to a reference phase step in the 4 MHz gear, the model's side of the comparison with the transistors. It reads the tt tables of ``tests/cases/model_tt``, or at another corner the ``tables`` folder that an earlier ``make CORNER=...`` left under ``build/signoff``, so no block runs again. ``STEP_TABLES`` and ``STEP_RTL`` name other tables and another copy of the logic.

The logic starts in its stored start on FCW 15.7 with the stored values of the logic bench's stored starts, and MODE's gear force holds the 4 MHz gear (MODE 0x108). The TDC stage register is set from the tables as the whole-loop bench sets it from its block runs, the stage of a line fitted through the code edges over the DTC step of codes 0 to 256. The DCO's jitter is off. From reference cycle 600 after reset release every FREF edge is 40 ps late. The phase at each reference edge is that of the first CKV edge at or after it against the channel's ideal timeline, as in the whole-loop bench. The harness prints, for each cycle from three before the step to 29 after it, the reference's shift, the DCO's phase move (the response) and the phase error in ps and DCO cycles, writes the same rows to ``step.csv``, and then the figures below. ``--step-cycle``, ``--fcw``, ``--noise`` and ``--reset-stage`` (the register's reset value) change the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_peak_ps``, ``step_peak_cycle``
     - largest response in the 30 cycles from the first late edge (cycle 0), and its cycle
   * - ``step_overshoot_pct``
     - peak over the step, less one
   * - ``step_settle_cycle``
     - first cycle from which every later cycle of the run stays within 5% of the step, ``none`` if that is not inside the 30 cycles
   * - ``step_final_ps``
     - mean response over cycles 20 to 29
   * - ``wander_p2p_cycles``, ``wander_rms_ps``, ``wander_period_cycles``
     - phase error over the 400 cycles before the step: peak-to-peak, rms, and the period of the largest line of its Hann-windowed spectrum

With the noise off the locked loop can rest anywhere inside a TDC stage, so the response settles within about half a stage of the step, and the 5% band (2 ps) is seldom met.

The testbench takes these plusargs and parameters, and without them runs as before.

.. list-table::
   :header-rows: 1

   * - Plusarg or parameter
     - Effect
   * - ``+step_ps=S``, ``+step_cycle=N``
     - every FREF edge from the Nth rising edge after reset release on is S ps late
   * - ``+noise=off``
     - no DCO period jitter
   * - ``+record=N``
     - CKV and FREF rising edges from the Nth reference cycle after reset release to ``ckv.txt`` and ``fref.txt``
   * - ``MODE_RESET``, ``BAND_RESET``, ``INTEGRAL_RESET``, ``K_REF_RESET``, ``TDC_STAGE_RESET``, ``DCO_GAIN_RESET``
     - reset values of the logic's registers, by default the logic's own
   * - ``RETIME_START``
     - 1 powers the snapshot's CKR retimers up high, 0 (the default) low

Logic bench
-----------

The ``logic`` command bench runs the logic in this model with the tt tables of ``tests/cases/model_tt``, which were written once from the schematic by ``python3 -m funsync.model_bench --write-tables``, so it needs no ngspice run. It first runs the Icarus reset test (``tests/rtl/reset_tb.sv`` with the stand-ins) and prints ``unknown_outputs``. Each case of ``model/funsync_logic_tb.sv`` then runs from reset in its own Icarus process. A failed check and a broken model assertion count alike in ``failures``, and the bench lists each miss under its case. A case that stops early or prints no count stops the bench with an error. The whole bench takes about 90 CPU s, most of it in the supply ramps.

A case that needs a different block scales the tt tables, either the DTC delay above code 0 or the DCO frequency about FINE 128 of every band.

.. list-table::
   :header-rows: 1

   * - Case
     - Setting
     - Checks
   * - ``cold_12.0`` to ``cold_16.0``
     - each lock_time channel from reset
     - lock within 20 µs, OUT_EN only after LOCK, DCO_EN ten FREF cycles after BIAS_EN, frequency within 200 ppm, and on a busy channel K_REF within 1% of the codes that span one DCO period in the DTC table, from 100 µs on
   * - ``near_integer``, ``near_integer_15.996``
     - FCW 12.004 and 15.996 from reset, through the calibration channel
     - LOCK only on the requested FCW, within 20 µs, held for 200 cycles with no loss flagged, K_REF settled before the release
   * - ``near_integer_12.004_271`` to ``near_integer_15.996_469``
     - the same two channels with the DCO gains of the ``dco_gain`` cases
     - as ``near_integer``
   * - ``load_calibration``, ``load_hop``, ``load_measure``, ``load_gears``
     - a cold start on 12.004, then a load of 12.0 before the calibration channel's gain is measured and again once it is, of 13.0 in the gain measurement with BAND on its upper neighbour, and of 12.3 in the gears
     - the load lands in that step, lock within 20 µs of the load (10 µs for the last two, which are hops), LOCK only on the new FCW, OUT_EN low until then, the first lock held with no loss flagged
   * - ``no_calibration``
     - DTC range 0.75 of a period at 15.7
     - CAL_FAIL within 45 µs, output never enabled
   * - ``gain_20``, ``gain_8``
     - DTC gain 20% and 8% above the reset K_REF, calibration frozen, 15.7
     - no LOCK in 30 µs
   * - ``reference_loss``
     - FREF stopped for about 1.6 µs after lock on 12.0
     - REF_LOST within 16 DIV32 cycles, codes held, FINE within 8 codes on return, lock resumed
   * - ``start_gap``
     - FREF stopped for 1 µs during acquisition
     - restart from the band search, lock within 26 µs
   * - ``slip``
     - 0.6 ns kick in lock on 16.0
     - LOCK_LOST with the output on, lock back, CLEAR works
   * - ``gear_change``
     - six forced gear changes, the faster ones a cycle or two after a 0.3 ns kick
     - FINE steps at a change by at most 2 codes beyond its steps of the three cycles before
   * - ``dco_gain_271``, ``_367``, ``_469``
     - every band scaled about FINE 128 to the mean DCO gain of the fast, tt and slow corners (kHz a FINE code)
     - the measured gain keeps each gear's bandwidth within 20%, judged with the table's gain where the loop sits, and K_REF as in the cold starts
   * - ``integer_n``
     - FCW 12.0, calibration frozen
     - K_REF and the DTC code constant in lock, no LMS update
   * - ``hop_reach``, ``hop_search``
     - 15.7 to 15.8, and 14.55 to 12.3
     - OUT_EN falls before the channel or BAND moves, the search only where needed, LOCK only at the new channel, no LOCK_LOST
   * - ``open_loop``
     - open loop entered and left in lock on 15.7, BAND_SET and FINE_SET away from the locked codes
     - OUT_EN low at least a reference cycle before BAND or FINE move in both directions, the output on once the open-loop codes are in place, relock within 20 µs with no loss flagged
   * - ``mode_moves``
     - integer-N and band override each entered and left in lock on 12.004
     - as ``open_loop`` for each change, and lock on the FCW of the new mode
   * - ``supply_ramp``
     - 1.8 to 1.71 V over 90 µs after lock
     - lock and output held, at least one band-tracking step
   * - ``supply_drift``
     - 1.89 V from reset, then 1.89 to 1.71 V over 100 µs after lock (1.8 mV/µs)
     - K_REF within 1% of its value before the ramp, at least one band-tracking step; LOCK and OUT_EN printed
   * - ``slew_271``, ``_367``, ``_469``
     - as ``supply_drift`` at the datasheet's slew for one TDC stage of lag, with the DCO gain of ``dco_gain`` and the pushing of the fast, tt and slow corners
     - LOCK and OUT_EN held with no LOCK_LOST, at least one band-tracking step; lag, the phase hit of each step and its cycles with the TDC at an end printed, the hit taken from the model's phase error (count error and the gated CKV edge's delay from the TDC's middle)
   * - ``slew3_271``, ``_367``, ``_469``
     - as the slew cases at three times the slew
     - at least one band-tracking step; where lock is lost is printed
   * - ``fcw_refused``
     - loads of 11.9 and 16.1
     - FCW_REFUSED, channel and lock kept
   * - ``spi_garbled``
     - frames of 23 and 25 edges
     - registers, channel and state unchanged

The planted fault ``gear_compensation`` removes the integrator's take-up of a KP change. In a run on commit 59fcff2 it raised ``failures`` from 0 to 1 by the ``gear_change`` check. Before the supply ramps were added it raised them from 0 to 3, the other two being checks of ``reference_loss``. With the gap flag ``reference_loss`` passes with the fault as well.
