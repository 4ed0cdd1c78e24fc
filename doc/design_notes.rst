Design notes
============

These notes keep the results of each step of the design and every failure met on the way, with its cause and fix. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every circuit figure here is from the schematic.

Closing the loop
----------------

The loop was closed first with behavioural stand-ins for every analog block, and the stand-ins were then replaced by transistor cells one block at a time. Stand-ins live in ``model/standin.sv`` and run inside the same d_cosim instance as the logic (``benches/loop/funsync_mixed_cosim.sv``), because ngspice can run only one Icarus simulation a process. Each step is a run of ``python3 -m funsync.loop --standin LIST`` at tt on FCW 15.7 (785 MHz), started about 0.4 DCO cycle late, with 60 reference cycles in steps 0 and 1 and 50 after. Step 4 is the ``loop`` bench at tt in a sign-off run of commit 2ffb169 on the schematic. It settled within 5% of a period from cycle 16 and stayed there, with an overshoot of 0.054 cycle after the pull-in. The start phase was planned at 0.40 cycle from the block runs and measured at 0.403 cycle.

The bench then ran ``funsync_loop``, a bench-only top with a fixed K_DTC, its own gains and the DTC code predicted only one cycle ahead, for 38 cycles with the full-scale pull-in and the presets described under Whole loop below. In the sign-off run of commit 76c65cd (schematic) it started 0.44 cycle late at tt and held within 5% from cycle 5, as the plot shows, and held 32 cycles at slow and at fast.

The bench now closes the loop on the product logic. ``funsync_logic`` runs in d_cosim in its stored-calibration start, and ``benches/loop/funsync_cosim.sv`` only packs its pins. The block runs give BAND, the FINE preset, K_REF, the TDC stage in DTC codes and the DCO gain. These are the reset values of the logic's registers, with MODE set to STORED, the 4 MHz gear and the forced output, and with a zero bias wait. The SPI pins are tied, so no register is written. The deck starts with the bias and the DCO running, as before. The stored start takes K_DTC and the TDC gain of its stored channel, searches the DTC code until the TDC reads inside its range, aligns the accumulator on that reading and closes the loop in the 4 MHz gear. From cycle 12 on the reference source moves every FREF edge 0.3 DCO period earlier, and the phase is taken at each FREF edge as it arrives. The start error is now the error at the first moved edge, and the held cycles are still counted back from the end of the run, which lasts 38 cycles. ``funsync_loop`` is gone. ``tests/rtl/loop_tb.sv`` runs the same start and step on ``funsync_logic`` with the stand-ins, and ``python3 -m funsync.loop --standin LIST`` wraps the stand-ins around ``funsync_logic`` in ``benches/loop/funsync_mixed_cosim.sv``.

.. image:: lock_transient.png

.. list-table::
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Start error (cycles)
     - Lock cycles
     - CPU time
   * - 0
     - bias, outbuf (CKV load only)
     - 0.41
     - 44
     - 5.7 min
   * - 1
     - bias, outbuf, vpa
     - 0.42
     - 44
     - 13.1 min
   * - 2a
     - bias, outbuf, vpa, dco
     - 0.01
     - 0 (runs away)
     - 19.5 min
   * - 2
     - bias, outbuf, vpa, dco
     - 0.44
     - 31
     - 18.7 min
   * - 3
     - bias, outbuf, vpa, dco, snapshot, tdc
     - 0.43
     - 31
     - 39.4 min (machine shared with eight other runs)
   * - 4
     - every block (the ``loop`` bench itself)
     - 0.40
     - 34
     - 48 min for the loop and 10 min for the block runs (shared machine)


Step response in the 4 MHz gear
-------------------------------

The model's step harness (``make model-step``, Real-number model, Step response) starts the logic in its stored start on FCW 15.7, holds the 4 MHz gear, turns the DCO's jitter off and makes every reference edge 40 ps late from cycle 600. The runs below are the model at commit 734a4f2, whose logic is that of 124fdfa, on the tt tables of ``tests/cases/model_tt`` and on the slow tables of a ``signoff sim`` of the model bench at slow on 124fdfa (schematic block runs). The response is the DCO's phase move against the reference's old timeline, counted from the first late edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Logic
     - Peak (ps)
     - Cycle of peak
     - Overshoot
     - Within 5% from
     - Mean of cycles 20 to 29 (ps)
   * - tt
     - 124fdfa
     - 63.8
     - 5
     - 59%
     - not within 30 cycles
     - 45.5
   * - slow
     - 124fdfa
     - 87.0
     - 3
     - 118%
     - not within 30 cycles
     - 45.3
   * - tt
     - b6d4043
     - 61.0
     - 8
     - 52%
     - not within 30 cycles
     - 53.0
   * - slow
     - b6d4043
     - 114.1
     - 7
     - 185%
     - not within 30 cycles
     - 33.7

The rows of b6d4043 ran the same harness on that logic, with one output register for FINE and BAND and the 4 MHz gear at α = 5/16 and KI = 1/32, merged onto f1172e2 in a scratch branch (model). The response now starts a cycle later, and at tt it rises over five cycles instead of three. Over the eight step cycles from 600 to 631 the peaks were 61 to 71 ps at cycles 8 to 15 (tt) and 67 to 114 ps at cycles 7 to 14 (slow), against 56 to 64 ps at cycles 4 to 8 and 61 to 94 ps at cycles 2 to 28 before. At slow the 114 ps peaks come where the rise crosses the step at FINE 144 (55 ps in one cycle at cycle 6) and the gentler gear then takes about ten cycles to bring the phase back.

- The TDC quantises the response. With the noise off the loop rests anywhere inside a TDC stage (30 ps at tt, 30 to 60 ps at slow), so no run settles within 2 ps, and the mean after the step ends up to 6 ps from 40 ps at tt and up to 19 ps at slow. Moving the step to seven other cycles from 603 to 631 gave peaks of 56 to 64 ps at tt and 61 to 94 ps at slow, where the peak came anywhere from cycle 2 to cycle 28 (same commit and tables, model). One model run and one transistor run at slow can therefore differ by more than 20% from the step's timing alone.
- The sign-off model and the logic bench keep the TDC stage register at its reset value, 6.75 DTC codes, while the tables give 5.56 codes at tt and 4.94 at slow, so their PHE a stage is 21% and 37% high. The harness sets the register from the tables as the whole-loop bench does from its block runs. With the reset value the peaks were 56.8 ps at cycle 3 (tt) and 81.4 ps at cycle 2 (slow). The model bench still runs with the reset value.
- In the slow table bits 4, 5 and 6 of FINE are each about seven codes heavy. Wherever one of them turns on, the frequency steps 2.3 to 3.0 MHz against about 0.37 MHz a code elsewhere (FINE 143 to 144 in band 3, 2.57 MHz). At tt bit 4 adds 0.5 MHz beyond a code and bit 7 steps 0.55 MHz backward. The stored start on 15.7 at slow rests at FINE 141.8, two codes below such a step, and a proportional kick across it moves the phase about 50 ps in one cycle, which gives the slow overshoot of over 100%. These runs do not tell whether the step belongs to the bank or comes from plates left floating at the operating points of the DCO block runs.

Lock wander at slow
~~~~~~~~~~~~~~~~~~~

The transistor loop at slow wanders by ±0.03 cycle with a period of about 16 reference cycles in lock (clean-clone run of 124fdfa, schematic). The model carries the TDC's quantisation and the FINE sigma-delta but no memory in the DCO, so we ran the harness on the slow tables with the noise off and read the phase error before the step (commit 734a4f2, logic of 124fdfa, model).

- FCW 15.7, 400 cycles: 0.063 cycle (80.5 ps) peak-to-peak and 9.0 ps rms, but no steady wander. The error is a ±0.004-cycle sawtooth of the sigma-delta (about 5 cycles) with isolated hits of +0.04 to +0.05 cycle that ring for about 10 cycles. A hit comes when the slow drift inside the TDC stage reaches a code edge and the kick crosses the step at FINE 144. Over 2,000 cycles there were 14 hits, 17 to 504 cycles apart, and the spectrum's largest line sits at that spacing (188 cycles over 400, 640 over 2,000).
- FCW 15.7 at tt, 400 cycles: 0.0076 cycle (9.6 ps) peak-to-peak at a period of 7.3 cycles, the sigma-delta sawtooth alone.
- FCW 15.66, 15.67 and 15.68 at slow, whose lock points (FINE 143.2 to 143.6) sit inside the step: a continuous wander of 0.074 to 0.097 cycle peak-to-peak and 20 to 22 ps rms, with lines spread from 3.6 to 12 cycles and no single period.

With the logic of b6d4043 (same harness and tables, model) FCW 15.7 at slow had no hit in 2,000 cycles, 0.031 cycle (39.5 ps) peak-to-peak from the slow drift inside the TDC stage and 6.1 ps rms, and tt read 0.0075 cycle at 7.3 cycles as before. On the step (FCW 15.66, 15.67 and 15.68) the wander doubled to 0.130 to 0.151 cycle peak-to-peak and 34 to 40 ps rms, at 7.4 to 10.6 cycles.

On the channel that the transistors ran, the model shows no sustained 16-cycle wander, so quantisation and the loop as modelled do not explain it, and the floating plates of the banks' off units (pending item ``dco_off_plates``) remain the likely cause. A lock point on one of the heavy FINE bits gives a wander of the same size with no memory at all, so the whole-loop run at slow should print its FINE codes. If they straddle a multiple of 16, the bank's step is a second candidate.

Failures and fixes
------------------

Whole loop
~~~~~~~~~~

- Step 2a ran away as soon as the transistor DCO replaced its stand-in: the phase lag grew by 0.1 cycle a reference cycle and the loop slipped cycles. The stand-in DCO sped up with FINE, while the real bank adds capacitance with every FINE bit and slows the DCO (as the band rows of the specification assume). The filter therefore raised FINE for a lagging DCO. Fix: the logic feeds the negated phase error to the filter, and the stand-in now slows with BAND and FINE like the circuit.
- The ``.meas`` result line and an ``echo`` of the same name both matched the script's reader, so the results carry their own names (``result_freq``).
- At the fast corner the loop settled within 5% from cycle 13, but the run started only 0.236 cycle from its settled phase against a planned 0.33, so the bench rightly reported no lock from a quarter period. The start phase is planned from the block runs and lands within about 0.1 cycle of the plan (tt +0.003, slow +0.06, fast -0.09), because the bias and loading differ a little between the block runs and the whole deck. The planned lag is now 0.40 cycle, which keeps every corner above a quarter period.
- The whole-loop run costs 48 to 63 CPU minutes for 50 reference cycles, the fast corner being the slowest. A 40-cycle run was tried to keep CI under an hour, but at slow the 0.40 plan starts about 0.48 cycle out, the integrator winds up during the saturated pull-in, the phase overshoots by about 0.12 cycle and settles only near cycle 19 (a 22-cycle check run at slow on commit 2c24006). That left about 21 settled cycles of 40, so the bench keeps 50 cycles. The same check at fast started 0.31 cycle out and settled from cycle 14. The three block searches run side by side.
- Listing the ``loop`` bench first in the configuration does not start it first: the runs follow the order of the locked rows, so the whole-loop runs start after the block benches, about five minutes into a sign-off run. With the fast corner's loop at about 63 minutes, a whole sign-off run is expected to take about 80 minutes on eight cores, over the hour that CI aims at. Shortening the whole-loop run is the next step (fewer time points a cycle, or a shorter pull-in).
- Band-search runs of 36 ns did not fit 28 periods of the slowest bands. The runs are now sized from the slowest band at the slow corner (about 340 MHz).
- The landed pull-in sat near 0.4 cycle for three cycles and overshot by 0.05 to 0.1 cycle, because a TDC at full scale gives the filter only its four stages of error (0.08 cycle at tt) while the real error is up to half a period, and the integrator wound up meanwhile. Fix: when the TDC reads 0 or 8 and the count agrees, the proportional path takes a fixed error of 0.2 cycle (``PHE_FULL``) with the sign of the reading, and the integrator holds. In the behavioural loop bench (``tests/rtl/loop_tb.sv``) a 0.40 start settles within 5% from cycle 5 instead of 16, and from 0.3 to 0.45 with the fine preset three codes off either way it settles by cycle 8. Letting the integrator run during full scale settled only from cycle 12 to 18 in the same cases. 0.15 cycle settled from cycle 7 and 0.25 gave no gain over 0.2.
- The block runs of the ``loop`` bench took about a third of its time. Each ``alterparam`` and ``reset`` expands the whole netlist again (about 15 s with the loop's CKV load), so the five-step band search paid that ten times. The band now comes from the periods of bands 8 and 24, which grow about linearly with the coarse capacitance, and the fine code from the parabola through codes 64, 128 and 192 of that band. Each process sets its codes by ``alter`` on DC sources.
- Stepping the codes while the ring ran, to save the start-up periods of each setting, read the oscillator up to 0.16% fast against the whole loop (slow corner, schematic), because a band's frequency depends on what the coarse switches held before. The slow loop then drifted 0.07 cycle after its pull-in and held only 16 of 28 cycles. Every setting now starts from its own operating point, as the loop does.
- ngspice takes only the first option of an ``option`` line, so ``option method=trap klu`` never turned KLU on. Every option has its own line.
- Looser tolerances were tried on a 78 ns piece of the fast loop deck (same presets, KLU on). A relative tolerance of 2e-3 cut the Newton iterations by 22% and kept CKV within 5 ps, and adding a charge tolerance of 1e-13 cut them by 38% with CKV within 6 ps. The same settings on the ``snapshot`` bench at tt, schematic, moved the TDC line edges by up to 260 ps (charge tolerance) and miscounted 15 cycles (both), and a relative tolerance of 1.5e-3 alone moved the CKVS edge by 33 ps and gave one error. CKV alone is no proof for the blocks that it clocks, so every deck keeps the default tolerances. A ``trtol`` of 14 changed nothing in the loop deck, and ``vntol`` of 1e-4 with ``abstol`` of 1e-10 cut 6% of the iterations but shifted the DCO frequency by 0.1%.
- The DTC gain run set no largest step and so stepped at 5 ps, while the loop deck stepped at up to 25 ps. Its zero-code delay read 38 ps short of the loop's at fast. Every run of the bench now shares one step and one set of tolerances.
- ngspice lowers ``trtol`` from 7 to 1 whenever XSPICE devices are in the deck ("Reducing trtol to 1 for xspice 'A' devices" in its log), so the loop deck ran at a seven times tighter truncation tolerance than every block run, including those that set its presets. That is also why the ``trtol`` trial above changed nothing. With ``set xtrtol=7`` a 120 ns piece of the fast deck (same presets, schematic, outside sign-off) took 264 CPU s instead of 432, with 5,181 accepted points against 8,861, and CKV's edges moved by at most 20 ps over 92 periods, a 0.016% change of frequency that the loop takes up like any preset error. A largest step of 40 ps instead of 25 ps saved only another 8%, with twice the rejected points, and was not kept.
- The fast pull-in ran at half its planned rate because the DCO preset was 0.4% slow. Timed after its first 20 periods, the DCO ran at 781.9 MHz at the preset (band 16, fine 69.66) against 785 MHz, a run of fine codes 50, 69 and 88 at fast on the schematic. Two errors added up. The first ten periods after enable run about 0.25% fast, and these were the ones the survey timed. The parabola through codes 64, 128 and 192 also misses the bank's local slope by a few codes. The 3 MHz shortfall ate more than half of the 5 MHz proportional kick at full scale, and the integrator needed about ten cycles to take it up. Fix: after the parabola, the bench times the fine codes eight either side of its estimate from the 18th period on, and takes the preset and the DCO gain from that secant. This moved the preset from 69.66 to 55.14 at fast, from 121.79 to 116.13 at tt and from 133.22 to 134.61 at slow. In 30-cycle runs of the loop script (schematic, outside sign-off with sign-off's header and netlist, shared machine) the phase then held from cycle 5 at tt and from cycle 6 at fast, after one overshoot of 0.06 cycle, instead of from cycle 15.
- At slow the same 30-cycle run sagged to -0.054 cycle from cycle 10 to 16 after a clean pull-in and held only 13 cycles. At a fixed code (band 3, fine 134, a 600 ns run of the loop script's DCO survey at slow, schematic) the slow DCO speeds up by 2 MHz (0.25%) over 500 ns, most of it in the first 200 ns, which points again at the floating nodes of the off bank units, whose leakage at 125 °C is large enough to move them within the run. Twice the integrator gain (KI = KP·α/2, damping about 0.8) ended the sag three cycles sooner, from the same presets, and left tt and fast unchanged (25 and 24 held). The run now lasts 38 cycles. A bank that holds its off plates at a fixed level, so that the DCO neither drifts nor remembers its earlier codes, is left open in the pending list.
- The fast corner ran 9% over its CPU ceiling with 38 cycles, while it holds from cycle 6 and shows no sag after the pull-in. It now runs 30 cycles, and slow and tt keep 38. A ``signoff sim`` of the bench at fast on commit f463034 (schematic, five to six other runs sharing the machine) held 24 cycles from a 0.35 start with the same presets as before and took 1654 CPU s, against 2286 s for 38 cycles in the sign-off run of commit 76c65cd.

- The product logic changed the run in three ways, seen first in ``tests/rtl/loop_tb.sv`` (stand-ins, commit 30c35ad). The gains did not change: the 4 MHz gear takes KP = G/32 and KI = G/128 from the DCO gain G in FINE codes a unit of FCW, which is α = 0.5 and KI = KP·α/2, the values the bench-only top took.
- The stored start first spent 29 cycles with the DTC parked while it computed K_DTC = K_REF/FCW, and 33 since the logic waits four cycles after reset for its synchronised configuration (commit 6a9d25e). At the parked code the TDC reads an end for most DCO phases, so the alignment only nulls up to four stages and the loop then pulls in from wherever the phase lay. In the stand-in bench it closed 0.41 cycle out and held within 5% from cycle 42. Both parts come before the reference step, so the run grows from 38 to 86 cycles, about twice the CPU time.
- A delayed FREF edge makes the DCO lead. Beyond the TDC's range the phase detector reads that lead as one count ahead with the TDC at its upper end, about -0.92 cycle for a lead of 0.4, and the reading is not a full-scale one because the count disagrees. The proportional path over-corrects and the integrator takes the whole reading, so the phase overshoots by 0.25 cycle, sits at the TDC's other end for about eight cycles and settles 16 cycles after the step (stepped error 0.40, 22 cycles held of 98). The bench-only top settled a 0.40 lag from cycle 5, because a lag stays inside the count and reads full scale.
- The product holds the integrator for at most three full-scale readings in the 4 MHz gear, where the bench-only top held it through every one, because a longer hold can park the loop where the fixed pull-in error offsets a frequency error. In a pull-in of more than three cycles the integrator therefore winds up, which adds to the overshoot after the alignment and after the step.
- The bench itself ran once in its stand-in form, ``python3 -m funsync.loop --standin dco,dtc,vpa,snapshot`` at tt on commit 1545697, with only the bias and output buffer on transistors. The loop closed 0.47 cycle out at cycle 35, and a count-error kick at cycle 42 left it 0.09 cycle out when the step came at cycle 48. The stepped error read 0.39 cycle, the phase held within 5% from cycle 57, and the run held 29 cycles in 10.3 CPU minutes.
- The transistor runs of commit 30c35ad (82 cycles, step at cycle 44) were started at slow, fast and tt side by side on a machine with a load of 15 to 20 on eight cores. Each got about 35% of a core (22 CPU minutes in the first 63 minutes of its deck) and was stopped by the bench's 90-minute limit, so no transistor figure of the product logic exists yet. At the 0.7 to 0.9 CPU minutes a cycle of the bench-only runs, the 86-cycle run needs about 60 to 80 CPU minutes a corner.

- The 33 parked cycles went away with a stored K_DTC. At each lock the logic keeps K_DTC, the TDC gain and the FCW of the channel beside the four stored registers, and a stored start on that same channel takes them at once and skips the divide (commit c9968aa). A write of STORED_K_REF, or a start on another channel, divides as before. The stand-in bench's stored start then locked at 2.51 us instead of 3.01 us, and the alignment came at cycle 9. The alignment still reads the TDC with the DTC parked, so the loop pulls in from up to half a period for about twelve cycles.
- A lead beyond the TDC's range overshoots, so the reference edges now come early, which the loop sees as a lag within the count. In ``tests/rtl/loop_tb.sv`` (stand-ins, DCO start phases from 1.0 to 2.05 ns) a lag of 0.28 to 0.30 period at cycle 22 settled within 5% in three to four cycles with no overshoot, against six cycles and an overshoot to the 5% edge for 0.4.
- The transistor runs of commit 8c42ab0 (48 cycles, edges 0.3 period early from cycle 22; ``signoff sim`` of the ``loop`` bench, schematic, started side by side on a machine with a load of 15 to 20 for their first 50 minutes) gave these figures.

.. list-table:: Whole loop on ``funsync_logic``, 48 cycles (schematic, commit 8c42ab0)
   :header-rows: 1

   * - Corner
     - Error at the first moved edge (period)
     - Held within 5% from cycle
     - Cycles held
     - CPU minutes
   * - tt
     - 0.365
     - 34
     - 14
     - 39.3
   * - slow
     - 0.253
     - 25
     - 23
     - 37.8
   * - fast
     - 0.302
     - 25
     - 23
     - 46.1

- At tt the pull-in after the alignment left +0.05 period when the step came, so the loop took out 0.365 period, undershot to -0.053 for five cycles and held from cycle 34. At slow the loop still sat 0.07 period short from its pull-in, the sag seen before with the bench-only top, so the moved edges read only 0.253, just over the quarter period the bench asks for. The run therefore lasts 58 cycles, which leaves 24 held cycles at tt if the first 48 cycles repeat, as they do in a deterministic deck with the same time step. That is 58 reference cycles against the plan's 38, about 47 CPU minutes at tt on this machine. A start whose alignment reads the TDC inside its range, so that no pull-in precedes the step, would bring the run back near 30 cycles.

- The stored start now searches the DTC code before it aligns. From its first reading, taken at the parked code, each reference cycle slips the accumulator back by six TDC stages (six times the TDC gain), so the code moves FREF_DLY later by six stages a cycle while it keeps following the channel's fraction. The TDC reads inside its range (1 to 7) over seven stages, so no CKV edge can pass between two readings, and the first such reading loads the accumulator from VPA and the TDC as before. The slip is applied to the accumulator itself, so the fraction that goes with each reading is the one that set its code. The predicted code runs two cycles ahead of the fraction, so the code ahead takes the slips of both cycles, and the first code of the search leaves the park a cycle before the fraction does. Every reading of the search then belongs to its own code. The search needs at most T_DCO/(6 stages) + 2 readings. On the stored channel with an unchanged K_REF the logic seeds the stored K_DTC and TDC gain and drives the stored BAND and FINE from the first CKR cycle, and searches from the third, while START still waits four cycles for its synchronised configuration. Every other stored start searches from its first ACQUIRE cycle, once K_DTC is divided. The cold start keeps its alignment at the parked code, because its acquisition lasts long enough for the pull-in.
- The first version of the early search also read at the second CKR cycle, the one at which FINE moved from 128 to the stored code. With the stand-ins (8 MHz for those 20 codes) four of 26 DCO start phases from 1.0 to 2.25 ns in ``tests/rtl/loop_tb.sv`` aligned there and then read a count one off with the TDC at its end, because the DCO changed frequency between the reading and the next edge. The search now starts one cycle after the stored codes.
- In ``tests/rtl/loop_tb.sv`` (stand-ins, 25 ps stages, commit c5abf55) the search aligned by CKR cycle 10 at every one of the 26 start phases, and with the move at cycle 13 each run took out 0.29 to 0.31 period and held within 5% from cycle 16, 22 of 38 cycles. The bench's stand-in form, ``python3 -m funsync.loop --standin dco,dtc,vpa,snapshot`` at tt (``signoff sim`` with the same command, bias and output buffer on transistors, commit c5abf55), read 0.305 period at the moved edge and held from cycle 17, 21 cycles, in 2.2 CPU minutes. Before the move its phase stayed within 0.03 period of the settled one from cycle 1 on.
- The same bench with TDC stages of 10, 25, 40 and 60 ps and the same 26 start phases (parameters of ``tests/rtl/loop_tb.sv``, the move at cycle 30 so that every search ends first, commit 4be9d6c) aligned by cycle 24, 10, 7 and 5 at the latest, within the bound of T_DCO/(6 stages) + 2 readings from cycle 2. From the alignment to the move the phase then spread by at most 0.031, 0.042, 0.054 and 0.072 period, which includes the drift before the loop closes near cycle 7 and half a stage of quantisation.
- The ``loop`` bench now lasts 38 cycles, with the reference edges moved at cycle 13. The search at fast, with 24.6 ps stages from the block runs, aligns by cycle 11 at the latest, and at tt and slow earlier, so the move never comes before the alignment.
- The transistor runs of commit e6c2e4f (``signoff sim`` of the ``loop`` bench, schematic, the three corners side by side with two to three other ngspice runs on the machine) gave these figures. A first set on commit c5abf55, whose logic differs only in how the search tests the TDC's ends, gave the same phases.

.. list-table:: Whole loop on ``funsync_logic`` with the code search, 38 cycles (schematic, commit e6c2e4f)
   :header-rows: 1

   * - Corner
     - TDC stage from the block runs
     - Error at the first moved edge (period)
     - Held within 5% from cycle
     - Cycles held
     - CPU minutes (block runs)
   * - tt
     - 31.95 ps
     - 0.292
     - 16
     - 22
     - 16.2 (3.1)
   * - slow
     - 48.85 ps
     - 0.278
     - 21
     - 17
     - 15.8 (3.1)
   * - fast
     - 24.58 ps
     - 0.305
     - 16
     - 22
     - 18.5 (3.9)

- No pull-in preceded the move at any corner. Until the loop closed near cycle 7 the DCO ran on the integer part of the stored FINE, and the phase drifted by up to 0.047 period at tt and fast and 0.026 at slow before the 4 MHz gear took it back. tt and fast took the move out in three cycles, with an undershoot of 0.012 and 0.025 period.
- At slow the move was taken out in three cycles too, but the phase went on to -0.060 period at cycle 19 and then wandered with a period of about 16 cycles (+0.035 at cycle 27, -0.022 at cycle 34), so the run held only 17 cycles. The alignment is not the cause, since the phase sat within 0.013 period of its settled value from cycle 0 to 12. The wander is the hunting that the floating off-bank plates give the slow DCO, a memory near the loop's own period, and the fix is the bank with held plates, which is not in this run.
- The block runs now cost 183 to 234 CPU s against 763 to 875 s for the deck, about a quarter, where the plan allows a tenth.
- The search costs 495 cells in ``make timing`` (37,133 on commit 65dc113 against 36,638 on 124fdfa, unplaced and unsized at the slow corner). The worst slack moved from -10.58 to -9.17 ns and the violating endpoints from 216 to 194, within the scatter of ABC's mapping, and the DTC_CODE pins keep 4.5 ns of slack.

Logic and stand-ins
~~~~~~~~~~~~~~~~~~~

- A second Icarus instance in one ngspice process stops the run ("This VVP simulation has already run and can not be reused"). The logic and every stand-in therefore share one d_cosim wrapper, with a parameter a block that selects the stand-in or the transistor cell's pins.
- Icarus 13 returns 1 for ``$isunknown`` of a known concatenation. The reset checks test each signal on its own.
- An asynchronous reset net that starts at 0 gives the registers no edge in Icarus. The benches start reset high and then pull it low.
- With the TDC saturated, PHE is limited to about 0.08 cycle, so pull-in from a large phase error is slow. A lead of L is acquired as a lag of 1 - L, because the first CKV edge after TDC_START becomes the reference. The whole-loop run therefore starts with a lag of about 0.4 cycle, which the loop pulls in within about ten reference cycles.

- The first ``funsync_logic`` took its codes straight from TDC and VPA and registered them on CKR, as ``funsync_loop`` did. TDC and VPA settle only about two CKV periods before CKR, so that path cannot close on silicon. ``funsync_logic`` registers TDC and VPA on CKR, drives FINE and BAND with the values for the next edge and predicts DTC_CODE one cycle further ahead. The loop delay is the same in a zero-delay simulation, and the 12 ns path from CKR to FINE through the two multiplies and the sigma-delta is left for the flow.
- On exact integer channels the closed-loop gain measurement read the DCO gain 20% low with the slow stand-ins, because the quarter step of FCW that the measurement applies makes the fraction busy while the DTC is still uncalibrated, and the TDC saturates. The sign-LMS now runs while FCW is stepped on such a channel.
- The reference-return rule (a VPA increment outside FCW ± 2) missed one gap in the stand-in bench by chance. A count two or more cycles off after the first lock is treated as a gap too.
- A channel load cleared the output enable, but LOCK was still high at the next CKR edge and set it again, so OUT_EN stayed high through every hop. The model's assertion (OUT_EN only with LOCK on the requested FCW) caught it at every hop, and the lock detector now re-arms only after the load.
- In the model the calibrated DTC gain sat 1.0 to 1.7% off in the 1 MHz gear at every corner, so ``dtc_gain`` and ``dtc_settle`` missed and each spur channel inherited the error at its hop. The sign-LMS counted a zero phase error as positive, and the loop spends most cycles with the TDC at mid-scale, where the error is exactly zero. Those updates carry no information, but on FCW 15.7 three cycles in ten fall in the low-fraction window and two in the high one, so they pushed K_REF one way until real errors balanced them. A zero error now makes no update, and the settling check counts updates instead of cycles. Blocks of 64 and of 32 updates delayed lock on FCW 12.3 at slow to 21.1 us, because a quiet loop makes few updates there, so the check uses blocks of 16 updates with at least two turns. With the tables of ``signoff sim`` runs of the model bench (schematic tables from commit a7eb09f at tt and d84ad84 at slow and fast, the model alone rerun on them) and this logic, the gain error at 100 us fell to 0.03%, 0.15% and 0.26% at tt, slow and fast (from 1.54% at tt before), the gain settled within 1% from 8.7 to 10.7 us, lock came at 15.9, 16.6 and 16.1 us, and the worst spur went from -30.9 to -36.7 dBc at tt. At slow the worst spur is still -31.0 dBc (FCW 12.04, 2 MHz). A step four times smaller in lock, tried first, left the gain 1.3% off.
- A gear change without integrator compensation is not caught by the model's gear assertion, because in lock the proportional term averages near zero. It is caught by ``tests/rtl/filter_tb.sv`` when removed from ``funsync_filter.sv``.
- A channel load that landed on the calibration channel after its gain measurement went from GATE to PREPARE with the calibration flag still set. On an exact integer channel (12.0 after a cold start on 12.004) ACQUIRE then waited for a settled K_REF that never comes, and the loop never locked (``load_hop`` in the ``logic`` bench, model, on the logic of commit a5e80c6). The gate now clears the flag at the hop. The gain measurement also clears its averaging flag on entry, so a measurement cut short by a load leaves no stale average. A load before the gain has been measured runs the band search again, because the hop's preload needs the measured gain.
- Near-integer cold starts locked at 21.2 to 21.6 us in the ``logic`` bench (model, tt tables and DCO gains of 271, 367 and 469 kHz a FINE code, commit a5e80c6), because the calibration channel ran a second acquisition of 200 cycles after its gain measurement and only then hopped. K_REF had settled about 40 cycles into the first acquisition. The calibration channel now hops as soon as its gain is measured and K_REF has settled, with K_DTC for the requested channel computed during the measurement's last step, where K_REF holds still. The same cases lock at 17.0 to 17.3 us (commit dbe424d). The second acquisition had also refined K_REF with small steps, and without it K_REF was left up to one coarse step off (-0.78% on 12.004 in ``tests/rtl/logic_tb.sv``). The calibration channel's first acquisition therefore steps by 1/512 of K_DTC from its 120th cycle and by 1/1024 from its 160th. That error is now 0.05% with the stand-ins, and in the model K_REF sits 0.1% under the DTC table's mean step (0.4% under before).
- The fixed schedule of finer steps on the calibration channel (1/512 of K_DTC from its 120th cycle, 1/1024 from its 160th) was tuned at tt, where K_REF settles about 40 cycles into the acquisition. At slow K_REF starts about 36% above its final value (18,700 against the reset 29,408), was still slewing at cycle 120, and then crawled on the finer steps. With the sign-LMS against the running mean of PHE the quiet loop also makes few updates, so a block of 16 updates took several microseconds, and the calibration channel waited up to 6.8 us after its gain measurement. FCW 12.004 and 15.996 locked at 23.3 and 24.7 us at slow (model alone on the slow tables of a ``signoff sim`` of the model bench on commit a5e80c6, schematic, logic of commit 5873c39). The finer steps now wait while K_REF still slews (eight updates in a row one way), and the calibration channel also takes K_REF as settled after 63 cycles on the finer steps without a slew. The same runs on the logic of commit 5645201 locked at 17.5 and 19.0 us at slow, 17.2 and 17.0 us at tt and 17.2 and 17.3 us at fast, with K_REF within 0.4% of its busy-channel value at slow. A step size that halves after every block of 16 updates with two turns and doubles after one with none was tried first, and was slower at every corner, because the blocks themselves take microseconds in a quiet loop.
- Open loop and band override followed the synchronised MODE bits on the same CKR edge as OUT_EN, so BAND and FINE moved under an open output, and the eight bits crossed with no load toggle. MODE now has its own toggle. Bits that move no code apply at the toggle, and a change of integer_n, open_loop or band_override drops OUT_EN and applies two cycles later. Open loop raises OUT_EN a cycle after its codes. In the ``open_loop`` case (commit dbe424d) OUT_EN fell 40 ns before the codes moved in both directions, and the loop relocked 15.2 us after the MODE frame that ended open loop.
- Setting integer_n while locked changed the target FCW but not the working one, so the lock detector stayed disarmed and the loop never relocked (``mode_moves`` on the logic of commit a5e80c6). A change of integer_n alone is now handled as a channel load, and the same case relocks 10.5 us after the frame.
- The model's check that OUT_EN rises only with LOCK on the requested FCW would flag open loop, whose output is on by design. The check is skipped while open_loop or out_en_force is set.
- Under a supply ramp the sign-LMS walked K_REF away with ``settled`` high. A type II loop holds a steady phase error while it follows a frequency ramp, and on FCW 15.7 three in-window cycles in ten have a low fraction and two a high one, so a constant error of one sign pushes K_REF one way. In the logic bench's ``supply_drift`` case (1.89 to 1.71 V in 100 us after lock, model on the tt tables) the landed logic (commit a5e80c6) held a mean lag of 54 ps and K_REF moved 5.4% at worst. The update now takes the sign of PHE less its running mean over 64 reference cycles, makes no update within half a TDC stage of that mean, and in the 2 and 1 MHz gears is frozen while the TDC's own running mean sits more than one stage off mid-scale. K_REF then moved 0.20% at worst in the same case (logic bench on commit c80e655). On the busy cold starts and the ``dco_gain`` cases K_REF ended within 0.31% of the DTC table's value and stayed within 1% from 5.8 to 11.3 us after reset release, with lock at 15.7 to 16.0 us.
- Busy channels near an integer and at one half missed lock, the DTC gain and the spur from reset (model bench on commit da8d935, schematic tables from its own block runs). At fast FCW 13.96 and 15.96 never locked and 13.5 locked at 21.26 us. At slow 15.99 kept K_REF 11.1% above the DTC table at 100 us, with a line of -18.1 dBc, and 13.02 kept it 2.2% high at -30.5 dBc. K_REF_PRESET is 26% below the fast DTC and 57% above the slow one. With the gain that far off, a lead past the TDC's range read as -0.88 period (a count one high with the TDC at its lagging end), and the loop settled where almost every reading sat at that end. PHE's 64-cycle mean then lay below every reading, so the sign of PHE less its mean followed the fraction alone. The sign-LMS barely moved at fast, ran the wrong way on 13.965 and 15.965, and within about 0.06 of an integer the 4 MHz gear tracked the slow sawtooth out. At slow the calibration channel of 15.99 went to its finer steps while K_REF still slewed, because noise broke every run of eight updates, and its 63-cycle test then passed 11% off. Three changes fix it. From the accumulator load on, such a lead is taken as full scale by the filter and the calibration. Fractions within 1/8 of an integer calibrate on the calibration channel, which compares PHE with a 16-cycle mean and narrows its step only after balanced blocks of updates. Between 1/32 and 1/8 of an integer the calibration resumes in lock. The first attempt, the calibration channel with balanced blocks alone, kept K_REF within 0.6% but locked at 20 to 40 us, and three fast channels ended 10 to 19% off. Full-scale leads alone still left 13.96 unlocked at slow. With all three, 317 channels at each corner (12.004 to 15.996 in 156 steps, 16.0, and 160 drawn with a fixed seed, model alone on the schematic tables of the model bench runs of commit da8d935, logic of commit 8b609d3) locked within 19.86 us, the worst at fast, and K_REF on every fractional channel ended within 0.92% of the table at 100 us. The model bench on commit 8b609d3 (schematic tables, every corner) gave the figures of ``lock_from_reset``, ``dtc_gain_from_reset`` and ``frac_spur_from_reset`` listed in the README.
- With the shorter first acquisition of the calibration channel, the ``load_calibration`` case of the ``logic`` bench missed its own trigger: its SPI frame ends about 5 us after reset release, when the acquisition had already ended, so the load landed in lock and the check that it lands on the calibration channel failed (a working version of the logic of commit ca400e7, with the case as it stood before that commit). The case now loads at the calibration channel's acquisition from its 60th cycle or at its gain measurement, before the gain is measured, and passes.
- The same freeze in every state stalled the ``no_calibration`` case. With a DTC too short for one DCO period the TDC sits at full scale from the start of acquisition, so the update froze with K_REF in mid-range and the end-of-range count never ran. The freeze is now limited to the narrow gears, where a drift can hold the TDC off-centre, and the count runs on every in-window cycle with K_REF at either end, frozen or not. CAL_FAIL now sets 32.0 us after reset release.
- Band tracking compared the integrator alone with its edge, so during a supply ramp FINE, which carries the proportional path too, reached 255 before the first band step, and the full-scale hold stopped the integrator just when the TDC saturated. Tracking now compares FINE itself with codes 16 and 239. In ``supply_drift`` the hits of the two steps that followed the start-up band fell from 71 ps to 28 and 29 ps.
- The supply slew for one TDC stage of lag is computed in ``funsync/logic_bench.py`` from the pushing, the DCO gain and the 1 MHz gear's integral gain after its measured-gain scaling, and the datasheet gives it (0.58 to 0.60 mV/us). The plan's estimate for this gear was about 92 ps of lag at 1 mV/us, and the logic's own integral gain gives 57 to 59 ps. The ramps at the computed slew (``slew_271``, ``slew_367``, ``slew_469``) lag by 23 to 28 ps, less than the 34 ps computed, because a falling supply keeps FINE between codes 16 and 82, where the DCO gain is higher than at the code where the logic measured it. The ramps raised the bench's own CPU count from about 30 s to 82 s on commit c80e655, inside its 120 s ceiling.
- In ``slew_271`` and ``slew_367`` every loss of lock came at a band-tracking step (commit c80e655). The step is the one measured at start-up between the start band and its neighbours, and the steps differ along the bank. In the tt table the step from band 8 to band 7, a carry of the binary bank, is 69 FINE codes from code 16 against 64 for the others, and the tables scaled to each corner's DCO gain stretch the spread further because they keep the band steps in hertz and scale the FINE slope. By the scaled table, the step from band 11 left about 5 codes (1.8 MHz) at 367 kHz a code, and in the bench the TDC saturated within two cycles of it and stayed there. The steps from bands 11, 10 and 9 hit 22 to 132 ps and the carry slipped a cycle in every ramp. A short discrete-time model of the loop, run outside the project (TDC of 34 ps stages, the full-scale hold, one cycle of loop delay), gave about 60 ps of phase for each MHz of error in the 4 MHz gear, against 140 ps for 1 MHz of error in the 1 MHz gear, where 2 MHz already saturates the TDC for 45 cycles. Band tracking now runs the 4 MHz gear for 16 cycles and the 2 MHz gear for 16 more after each step, and the integrator takes up each gear change as at start-up. On commit 93f0bd1 LOCK held through every step of ``slew_271`` and ``slew_367``. The hits of the steps from bands 11, 10, 9 and 7 were 30 to 113 ps with the TDC inside its range, and the carry hit 145 to 154 ps with the TDC at an end in one cycle, against the loss detector's four. These hits are now taken from the model's own phase error, because PHE stops at 158 ps at the TDC's ends.
- A step learned from the last one was tried on top of the wide gears. At the end of the 48 cycles the integrator's change from before the step replaced the estimate for the next step in the same direction, and its negative the step back. It made things worse (logic bench cases on commit 61a005e with the change, model). On the tt tables (``supply_drift``) the carry hit 172 ps against 93 ps, because the learned value carries the ramp's own drift over the window (about 3.5 codes at 1.8 mV/us, from the rate at which FINE falls between steps) and misses the carry's extra 5 codes all the same. At 367 kHz the steps from bands 10 and 9 hit 111 ps against 71 and 72 ps, because the scaled tables grow each step by about 5%. Only the step after the carry improved (27 ps against 146 ps). It was dropped. Scaling the step with the square of the frequency ratio was not built. In the tt table the steps in FINE codes stay at 64 from band to band, as they should for a ring whose band and fine capacitors scale alike, so the scaling would only fit the scaled tables. No estimate from the start-up neighbours can foresee a carry of the binary bank, and the carry is what the wide gears must absorb.
- In ``slew_469`` lock was lost 8.9 us into the ramp (1.885 V) with FINE crossing code 128. The fine bank's MSB is short, so the frequency rises from FINE 127 to 128 (0.47 to 0.55 MHz in the tt table, 0.70 MHz at 469 kHz a code) where the other codes lower it by 0.3 to 0.5 MHz. While the sigma-delta dithers between the two codes the loop gain is negative, and the loop runs until FINE has passed code 126, with the TDC at an end for 44 cycles in that case. Three windows of the wide gears were tried.

  - At each crossing of code 128 by the integrator, with half a code of hysteresis (``slew_469`` alone, model, on commit 61a005e with the change): lock was lost at the same point. The proportional path and the dither already cross 127 while the integrator is above 128, and the full-scale hold then stops the integrator, so the crossing was seen only after 19 cycles at the TDC's end.
  - When FINE after the sigma-delta first stepped from 128 to 127 following a move of two codes away (on commit cd93367 with the change): the window opened only one cycle after the TDC first read an end, and lock was lost at the same point.
  - When the TDC reads an end in two updates in a row, in lock. Without further conditions this held ``slew_469`` and also ``supply_drift`` (which had lost lock 8.3 us into its ramp), but it failed ``no_calibration`` (the model's gear assertion, as windows opened and closed with the TDC saturated throughout) and ``reference_loss`` (FINE moved 23 codes and the loop was not in the 1 MHz gear after the return). The window is therefore opened only with LOCK high, with the loop 512 cycles past its entry into lock or its last realignment, and with the TDC at the same end both times. On commit 59fcff2 the logic bench then counted no failures. ``slew_469`` held with the TDC at an end in 4 cycles of its whole ramp, and ``supply_drift`` held with its step hits at 60 to 77 ps. This is the kept design.

  The window also opens on a noisy TDC reading at the same end twice in lock. With the logic bench's 1 ps of DCO jitter it opened once in ``slew_469`` and never in ``cold_15.7``, ``hop_reach`` or ``supply_ramp`` (a probe on those cases, commit 59fcff2). The model bench on the logic bench's tt tables (``python3 -m funsync.model_bench --tables tests/cases/model_tt``, with a corner name that skips the noise budget) printed the same figures on commit 59fcff2 and on 3ee3b31 without the window: lock at 15.98 us, DTC gain error 0.227%, worst spur -38.2 dBc. That model's DCO carries the plan's jitter budget. A DCO with the schematic's simulated noise (87 ps at tt) would read the TDC's ends far more often, and that has not been run. The short MSB remains a fault of the DCO's fine bank and should be fixed there.
- The ``reference_loss`` case missed with the default DCO noise seed since the calibration change, and the landed logic missed it with seed 3. A gap can leave the returning count exactly one cycle off, inside the FCW ± 2 window of the reference-return rule, and the filter took a PHE of -0.907 cycle, so FINE moved by 29 codes before the monitor's synchronised toggle realigned. REF_LOST now also sets a flag in the CKR domain asynchronously, cleared through two CKR flops once REF_LOST falls. The first version realigned on every edge with the flag up. That walked the DTC code, because with the registered inputs and the code predicted a cycle ahead, the TDC reading after a realignment was taken with a code predicted before it, and 9 of 24 seeds failed. Realigning once at the first edge with the flag still failed seed 4, because that edge computes with the inputs registered before the gap. The flag now realigns once, at the second returning edge, the first whose registered count comes from after the gap. The sweep below ran the ``reference_loss`` case alone on the tt tables (model, commit 61a005e, repeated with the same figures on 59fcff2, and 366f24c for the logic before the flag), with the largest FINE move in the 20 cycles after the return against the case's 8 codes.

  .. list-table::
     :header-rows: 1

     * - DCO noise seed
       - FINE move before the flag (codes)
       - FINE move with the flag (codes)
     * - 1
       - 29 (two checks missed)
       - 6
     * - 2
       - 1
       - 1
     * - 3
       - 8
       - 8
     * - 4
       - 2
       - 1
     * - 5
       - 1
       - 1
     * - 6
       - 1
       - 1
     * - 7
       - 1
       - 1
     * - 8
       - 1
       - 1
     * - 9
       - 1
       - 1
     * - 10
       - 5
       - 5
     * - 11
       - 1
       - 1
     * - 12
       - 5
       - 5
     * - 13
       - 7
       - 7
     * - 14
       - 1
       - 1
     * - 15
       - 6
       - 6
     * - 16
       - 6
       - 6
     * - 17
       - 1
       - 1
     * - 18
       - 1
       - 1
     * - 19
       - 1
       - 1
     * - 20
       - 1
       - 1
     * - 21
       - 1
       - 1
     * - 22
       - 1
       - 1
     * - 23
       - 1
       - 1
     * - 24
       - 6
       - 1

  Every seed passed with the flag. The moves of 5 to 8 codes come from a first returning reading with the TDC at an end, which leaves the rest of the phase for the loop to pull in, in both logics. The logic landed before the calibration change, which missed with seed 3, was not rerun.
- The bench took the step hit from PHE, which reads 158 ps at either end of the TDC, so a saturated step read as 184 ps whatever its size. The bench now takes the hit from the model's phase error (the count error plus the delay of the gated CKV edge from the TDC's middle code) and counts the cycles with the TDC at an end.
- Starts from reset missed 20 us where TRIM steps. With slow devices and passives at 1.71 V and -40 C band 0 runs below 600 MHz at TRIM 1, so every channel ran a full binary search to band 0, a bias wait, a 16-cycle recount and a second search (4.5 us on 12.3 against 1.8 us at tt), and with fast devices at 1.89 V and 125 C the channels below about 13.3 took a recount and a second search after a step down. On the tables of the ``model_crossing`` bench the logic of commit 15eb856 locked at 20.24 us (15.996) and 20.32 us (12.004), and near-integer channels at the fast corner at up to 20.8 us (model). Fix (commit 69d7d35): every search first counts band 0 over 8 cycles and steps TRIM up there with 8-cycle recounts, a step down searches again after the bias wait with no recount, and the lock detector counts its 64 readings from the start of the 1 MHz gear while LOCK still rises only in lock. Over 117 channels and three seeds the worst lock became 18.02 us at the cold slow crossing, 19.20 us at the hot fast one and 19.26 us at the fast corner, and within 19.16 us at every other crossing (model, schematic tables of ``make model-crossings`` and ``signoff sim`` on that commit).

Near-integer gain over noise seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. Within 1/32 of an integer K_REF stays as the calibration channel hands it over, and the hand-over missed 1% of the DTC table on some DCO noise seeds. The row ``dtc_gain_seeds`` (FCW 15.99 and 15.996 from reset, seeds 1 to 16, K_REF at 100 us) gives 1.29% at tt (15.996, seed 7), 1.25% at slow (15.996, seed 14) and 0.59% at fast. These are model runs on the logic of commit eb935bc, outside sign-off, on the schematic tables of the model bench's ``signoff sim`` runs of commit 69d7d35. ``dtc_gain_from_reset`` runs one seed and gave 0.55, 0.27 and 0.14% there.

Cause. At the hand-over, 9 to 12 us after reset release, the calibration channel's sign-LMS is still a walk about the table's value.

- With the hand-over switched off, the calibration channel of 15.99 and 15.996 (seeds 1 to 20, slow tables) was 0.40% rms off at 9.5 us, 0.37% at 12 us and 0.27% at 15 us.
- The walk at K_DTC/512 moves slowly. Its mean over 10 to 15 us was 0.25% rms off, and over 25 to 49 us 0.10%.
- At slow a TDC stage is 30 to 60 ps against a signal of about 5 ps for a 1% gain error, so most in-window cycles make no update.
- The runs that miss leave K_DTC/64 up to 3.9% off (slow, 80 runs). The finer steps work that off for the rest of the calibration channel, and a block of three to six updates passes as balanced.

Attempts. Each was one change to the logic of commit eb935bc, run on FCW 12.004, 13.02, 15.99 and 15.996 with seeds 1 to 40. The runs used the slow, fast and tt tables named above and the model_crossing tables at fast, 1.89 V and 125 C from the working tree of commit c124f0a. The worst K_REF error is given in that order. Unchanged, the logic gave 1.25, 1.14, 1.29 and 0.95%, with its slowest locks at 18.16, 19.76, 16.40 and 20.18 us.

- The calibration channel's own step in the gain measurement, instead of K_DTC/512: 1.07, 1.15, 1.29 and 1.14%.
- K_DTC set to its mean over each balanced block: 1.11, 1.03, 1.55 and 1.52%.
- A mean from the first turn of the K_DTC/64 walk, taken at the first finer step and at the hand-over, with the previous change: 1.14, 0.99, 1.15 and 1.68%. Locks took up to 24.7 us at fast.
- Two balanced finest-step blocks that lean the same way widen the step and hold the hand-over: 0.99, 1.14, 1.11 and 0.94%. The slowest lock of each table set took 22.2 to 24.1 us.
- A quarter-stage dead zone on the calibration channel: 1.30% at slow and 1.00% at fast.
- The 64-cycle mean once the step has narrowed: 1.27% at slow and 1.14% at fast.
- A calibration channel 0.1875, 0.2 or 0.22 away instead of 0.25, so that each short run of its fractions meets more DTC codes: 1.30, 0.88, 1.40 and 1.22%; 1.28, 0.84, 1.21 and 0.89%; 1.49, 1.17, 1.04 and 1.38%. At 0.2 the fast corner locked at up to 20.50 us.
- Three changes were run at slow only, with seeds 1 to 20 unless stated:
  - K_REF handed over as its running mean since the step left K_DTC/64: 1.84%.
  - K_REF handed over as its running mean over the last acquisition, alone and with wider finer steps: 1.18 to 1.61% (seeds 1 to 40).
  - A block balanced only with four or more updates and a net of at most half of them, and lopsided also when all went one way: 1.25%, with 15.996 not locked by 30 us.
- The calibration resumed in lock within 1/32 as it does from 1/32 to 1/8 (slow, seeds 1 to 12, 100 us): 3.46%. The loop tracks the slow sawtooth out, so the sign-LMS follows the loop's residue instead.

Fix. None is landed. Every seed within 1% needs one of two things: more time on the calibration channel than a lock within 20 us leaves, or a calibration in lock that sees the error the loop tracks out. The row stays in ``signoff/pending``.

The blocks judged only in a quiet loop (Lock over noise seeds at the crossings, commit 97dc5d7) moved the row to 0.79% at tt, 1.10% at slow (15.99, seed 4) and 0.67% at fast on the tables of the model bench's ``signoff sim`` runs of commit e3463f0 (model). Slow still misses.

Lock over noise seeds at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. With fast devices and passives at 1.89 V and 125 C, FCW 12.004 from reset locked at 20.18 us on DCO noise seed 7 of 40, and the slowest channels at other crossings reached 20.38 us (12.0734 at fast, seed 18). These are model runs on the logic of commit e3463f0, outside sign-off, on the tables of ``make model-crossings`` on that commit and of the model bench's ``signoff sim`` runs at tt and fast there (schematic block runs). The row ``lock_hot_fast`` runs seeds 1 to 3 and gave 19.20 us.

Cause 1. The calibration channel judged its blocks of updates while the loop still pulled in. On 12.004 at that crossing K_REF starts 13% low. The TDC then sat at one end in both fraction windows, so for 1.2 to 1.5 us the updates alternated up and down, and K_REF did not move. Their block counted as balanced, and the first acquisition ended at its 100-cycle floor with K_REF 5.5% low (32,035 against about 33,900). The gain measurement then took 4.2 us instead of 3.6, and the second acquisition 2.8 us instead of 0.8.

Fix 1 (commit 97dc5d7). A block is judged only while the loop has been quiet for 8 cycles, as the gain measurement already judged it.

Cause 2. With fix 1, a sweep of 116 channels from 12.004 to 15.996 in equal steps and 16.0, seeds 1 to 10, found busy channels that do not use the calibration channel locking 3.8 to 5.5 us after the loop reached LOCKED: 12.3164 at slow (20.14 us), 13.1842 at tt, 1.71 V, 125 C (20.56 us) and 12.6635 at ff, 1.71 V, -40 C (20.58 us). LOCK waits for the calibration's settled flag, which a block of 16 updates with two turns sets. Here the block began in the slew of the acquisition and ran on into the narrow gears. At slow a quiet loop there makes two to three updates a microsecond (23 from 10.9 to 20.1 us in the run of 12.3164), so the flag rose only at 20.1 us.

Fix 2 (commit 97dc5d7). The second turn within a block sets the flag at once. The block's end still clears it when the block has fewer than two turns.

Runs on commit 97dc5d7 (model, outside sign-off, the same tables, thirteen sets: tt and the twelve crossings, two of which are the slow and fast corners):

- The sweep above: worst 19.56 us (15.8919 at ss, 1.89 V, -40 C, seed 3), 15,210 runs, no assertion.
- The four to eight slowest channels of each set, with seeds 1 to 40: worst 19.80 us (14.8852 at ss, 1.71 V, -40 C, seed 30). FCW 12.004 at the hot fast crossing gave 19.76 us (seed 35). On four of these channels a set, the unchanged logic gave 20.38 us at fast (12.0734, seed 18) and 20.18 us at the hot fast crossing.
- ``dtc_gain_seeds``: 0.79, 1.10 and 0.67% at tt, slow and fast, against 1.29, 1.25 and 0.59% before; fix 1 alone gave the same.
- The model bench on the tables of the model bench's ``signoff sim`` runs of commit e3463f0 kept every row within its limit, with no assertion. ``reset_lock_us`` at slow rose from 15.08 to 16.14 us (13.96 from reset), and ``reset_gain_error_pct`` at fast from 0.14 to 0.48%.

The margin at the hot fast crossing is 0.24 us. About 4 us of that start goes to the band search with its TRIM step down, and the fixed 5 us of the 2 and 1 MHz gears follow the calibration. On 12.0734 at fast (seed 3) the gain measurement waited out its 96-cycle limit on the lower neighbour band, where FINE moved between 123 and 140 across the fine bank's carry at 128.

Model and noise budget
~~~~~~~~~~~~~~~~~~~~~~

- The first block runs of the ``model`` bench loaded the DCO with the whole snapshot, counter and output buffer and ran the snapshot with the TDC for 48 cycles, at 0.8 CPU s a nanosecond. The DCO now runs into a 37 fF lumped load (a fully loaded check moved the table by at most 0.02% at every corner) and the TDC line is swept alone over 400 ps.
- A table of DCO periods that only adds the band and fine bits was up to 1.8% off at band 31, fine 255. A quadratic term fitted at that corner of the table brings the check point at band 16, fine 128 within 0.36%.
- An assertion that failed the run wiped every row's figure. The count of failed assertions is now printed as ``model.assertions`` and judged by its own row.
- Running the spur channels as one chain of hops carried one channel's calibration into the next (-23.1 dBc on the eighth hop at slow, -49.4 dBc on the same channel reached from 15.7). Each spur channel now has its own run, calibrated on FCW 15.7 and hopped once.
- An unsettled DTC gain printed the run length of about 100 us, which passed ``dtc_settle``. The calibration runs last 120 us, so an unsettled gain prints 120.
- The reference for ``dtc_gain_from_reset`` first required the DTC table to rise at every code up to one DCO period. In the clean-clone ``.ci/run`` of commit fe1ecf5 mismatch samples 1, 3 and 5 at tt stopped there, because a code fell below its neighbour (by 9.7 ps in sample 1), and ``frac_spur_mismatch`` had no value for them. The fit is a least-squares slope that such a step barely moves, so it now ends at the first code past one period (commit 3e12d77), and the same samples gave -39.39, -36.24 and -33.31 dBc.
- The noise budget's first DCO estimate read L(1 MHz) of -40 dBc/Hz, because its fit of the kick steps could not follow the ring's drift over its first 20 periods (about 2.6%). One least-squares fit of all kick steps with a slow drift term brings the residual to 0.007 ps.
- The model bench at slow failed on the gate fine bank (commit 3a2a51e, ``model: dco_survey: 16 edges at band 8, fine 0``), because the survey sized each run's window from a line of the old bank, whose band 8 ran about 30% faster. The windows now come from the tt period line of the new bank with a 0.75 margin (commit 551f16e). The three corners then gave these figures (``signoff sim`` of the ``model`` bench with no mismatch samples, schematic tables, tt on 3a2a51e and slow and fast on 551f16e, which differ only in that window).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Lock, worst of seven channels (us)
     - 17.74
     - 18.18
     - 18.68
   * - DTC gain error (%) and settling (us)
     - 0.178, 9.34
     - 0.596, 13.24
     - 0.149, 9.32
   * - Worst line of the phase spectrum (dBc)
     - -36.66
     - -39.71
     - -37.13
   * - Jitter (ps)
     - 80.16
     -
     -
   * - Failed assertions
     - 0
     - 0
     - 0

- The slow spur of -33.5 dBc that the output register gave on the old fine bank (commit b6d4043) was the noise threshold on FCW 15.960, and it is gone with the gate bank, whose carries never step back.
- At -40 °C ``.noise`` reads the thermal noise of the fully-on DCO enable switch as NaN, the trap that sign-off describes for the 5 V device. The budget leaves such a device out and names it in its output (0.8% of the white noise at tt).
- The DCO term of the noise budget came out at 90.6 ps at tt (L(1 MHz) -72.3 dBc/Hz), against 6 ps in the plan. About 88% of it is flicker of the bias cell's diode (1 um by 0.5 um, two fingers), mirrored 19 times into every ring stage through an unfiltered VBN. A check from the DCO's gain on VBN (1.77 GHz/V) and the VBN noise (162 nV/rtHz at 1 MHz) gives -73.9 dBc/Hz for the bias alone. Without the bias noise the DCO gives 7.7 ps.
- The lock figure took the first rise of LOCK, so a loop that dropped out ten cycles later passed ``lock_time``. The bench now takes the last rise after which LOCK never falls and LOCK_LOST never rises, and a hold run lasts until that lock has held 500 cycles (10 µs), 2,500 cycles at most. A channel without such a lock reads its whole run, at least 40 µs, so the row misses. The lock channels now include the near-integer 12.004 and 15.996. With today's logic these lock at 21.50 and 21.20 µs at tt, and the others at 13.42 to 15.88 µs (the model alone at commit 3606151 on the tables of a ``signoff sim`` of the bench at tt, commit a5e80c6, schematic). ``lock_time`` misses until the logic drops the second acquisition after the calibration channel.
- Three checks of the tables were only logged. A failed import of the DTC delay run fell back to a straight line, which carries no INL and so hides the spur that the INL causes. TDC code edges that missed readings of the snapshot sweep, and a DCO table off at its check code, printed a figure and went on. The failed import, more than one missed reading and a misfit above 0.5% now fail the run, after the tables are written for inspection. The tt run above had a misfit of -0.207% and no missed reading.
- The spur figure read only the exact harmonics of the fractional offset. A line between them went unseen (a -31 dBc tone at 3 MHz on FCW 12.04 read -171 dBc in a noiseless 10 µs record like the bench's), and the short records read the loop's noise at the harmonics as spurs. The bench now searches the whole phase spectrum from 10 kHz to 25 MHz for lines that stand 13 dB above the local noise, and each channel reads its worst line or, where the noise could hide a higher one, the noise threshold. A record of 25,050 cycles (501 µs) resolves 10 kHz, five bins of the window. The longer records raised the ten spur runs from 47.6 to 218.6 CPU s at tt (Icarus), about 170 CPU s more a corner on a bench that took 613 CPU s at tt before, mostly ngspice.
- In the tt run above no spur channel shows a line above the noise. The thresholds run from -44.7 to -38.0 dBc, the highest on FCW 15.96, where the loop's noise peaks near 0.65 MHz, so ``spur_dbc`` reads -38.0 dBc. The harmonic reading of the same tables in the ``signoff sim`` run itself gave -36.7 dBc at 1 MHz on FCW 15.98, from a 10 µs record whose bins were 100 kHz wide. A line at that level would stand 5 dB above the threshold of the 501 µs record, so that reading was noise. The model's DCO jitter is still the plan's assumed 1 ps, and the thresholds will rise with the simulated noise. The search therefore takes several records of one channel and counts a line only where it stands in every record.
- The ``signoff sim`` of the bench at slow on commit f72167b (schematic) then failed its own TDC check, with 2 of the 11 readings of the gate sweep missed. The first row past the gate setup reached the TDC pins 144 ps late and read code 3, a late decision of the latch at its threshold that the model does not carry. That row also pulled the median offset from the CKV edge to the pins from 225 to 230.2 ps, so edge 1 fell just below the row at 282 ps, which read 0. The offset now leaves out rows more than 20 ps from the median. This moves the slow edges 5.2 ps later and leaves the late row as the one miss, and tt had no miss before or after. With the edges refit from that run's logged sweeps, the model alone at commit b21c651 locked at 13.90 to 15.70 µs on the busy and integer channels and at 21.14 and 21.48 µs on 12.004 and 15.996, held the DTC gain within 0.042% at 100 µs, and found no spur line above the noise, whose thresholds reached -38.9 dBc (FCW 15.996).

- The TDC check then failed runs whose edges were right. In the ``signoff sim`` of the model bench on commit a5e80c6 (schematic) the edges, moved by the constant offset, missed 0, 2 and 0 readings of the gate sweep at tt, slow and fast, and 0, 4, 2, 2 and 3 in tt mismatch samples 1 to 5. The fit of b21c651 takes slow to 1 and leaves the samples as they were. Part of this is the latch's late decision just past the gate setup, which a constant offset cannot carry, so the model reads such a row low. In lock CKVS parks near mid-scale, 130 to 236 ps past the setup and far outside the 30 ps or so where the latch decides late, so the locked figures do not depend on it (Real-number model, Blocks). The check now compares each reading with the code that the line gives at the row's own delay at the TDC pins, where the edges were measured, and accepts either code within one line step (6 ps) of an edge. The readings that the offset misses are printed as the model's approximation near the setup and fail nothing. At slow the late row reads code 3 at 596 ps, 5 ps below the line's third edge, so it is accepted within the step. Recounted from the logged sweeps of that run, and from the two decks alone at commit 578838b on the same headers and netlists (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - At the pins, a5e80c6
     - By the offset, a5e80c6 with the fit of b21c651
     - At the pins, 578838b
     - By the offset, 578838b
   * - tt
     - 0
     - 0
     - 0
     - 0
   * - slow
     - 0
     - 1
     - 0
     - 1
   * - fast
     - 0
     - 0
     - 0
     - 0
   * - tt sample 1
     - 0
     - 0
     - 0
     - 0
   * - tt sample 2
     - 3
     - 4
     - 0
     - 1
   * - tt sample 3
     - 0
     - 2
     - 0
     - 1
   * - tt sample 4
     - 2
     - 2
     - 0
     - 0
   * - tt sample 5
     - 1
     - 3
     - 0
     - 1

- In samples 2 and 4 of a5e80c6 the gate's TDC read a code high or low 10 to 21 ps from the line's edges, well outside the step. ngspice draws each device's mismatch in netlist order, and the TDC followed the snapshot in the gate deck but only two kit inverters in the line deck, so the two runs of a sample simulated two different TDCs. A deck of one NMOS at 0.9 V gate and drain with the header of sample 2 (seed 2) drew 44.1 µA, 31.6 µA with a second NMOS placed ahead of it, and 44.1 µA with the second placed after it. The TDC is now the first instance of both decks. The nominal corners kept their edges within 0.1 ps of that run, while each sample draws a new snapshot. Every offset miss at 578838b is the first row past the setup, which reached the pins 4 to 185 ps later than the median of the other rows (185 ps in sample 3, reading code 4 where the model gives 0).
- Where no gate row reads code 0, the line starts 150 ps below the lowest row. In sample 2 at 578838b that start was 211 ps, and the line reached code 8 only in its last two cycles (607 and 613 ps). A TDC slower by a few ps there would stop the run, because a line that does not cross code 8 fails.
- The model's TRIM ratio was one figure a code at band 16 and FINE 128. With slow devices at 1.71 V and -40 C TRIM 5 gives 1.44 times the frequency of TRIM 1 at band 0 and 1.51 at band 16, more than a band step apart (scratch block runs on the schematic of commit 15eb856), so the model put band 0 4.6% too fast there. ``trim_ratio.txt`` now holds each code at bands 0, 8, 16 and 31, and the DCO model interpolates in the band. The block runs take 220 CPU s against 60 s (commit c124f0a).
- The block runs of the model bench stopped at the crossings: the DCO survey's window floor was above band 8 at slow devices, 1.71 V and -40 C (441 MHz), the TRIM 0 runs' window was too short there, and the TDC line sweep ended before code 8 at tt, 1.71 V and -40 C (648 ps). The floor and windows were widened and the sweep runs 100 cycles, 600 ps (commit c124f0a).

DTC delay table
~~~~~~~~~~~~~~~

- The model's DTC table first came from code 0, the 15 coarse steps and each fine bit alone at coarse code 0, by superposition. Code 31 then missed its direct reading by -4.2 ps at tt and -9.0 ps at slow, because a fine bit adds 1 to 2 ps less alone than inside a loaded bank. A repeat run showed the effect is not the run's history. The table now measures the fine bank once with coarse cell 1 on (each bit alone, each bit cleared from the full bank, and the full bank) and checks six mixed codes in the same run. Against the ``dtc`` bench it is within 1.73 ps at tt, 3.41 ps at slow (the bench's own scatter at 125 °C) and 1.46 ps at fast, in 120 to 205 CPU s.
- The last coarse step is about one LSB short at every corner. It lies outside one 600 MHz period, so neither the loop nor the ``dtc`` bench's span reaches it.
- Tight tolerances only around the timed edges, as in the ``dtc`` bench, cut the table run's Newton iterations by 39% at tt (128 against 234 CPU s, ``signoff sim`` of ``dtc_table`` on commits 25a84a6 and 430005b, schematic). The table then stood 0.70 ps rms and 2.3 ps at most from the tight sweep of the same day, against 0.50 and 1.5 ps before, and its INL read 2.78 ps against 1.92 ps. Each entry adds up several measured steps, and with them their scatter. The change was reverted, so the table still costs about 4 CPU minutes of each model run.

bias and dco
~~~~~~~~~~~~

- NMOS varactors with source and drain on the control line kept about half their gate capacitance when off, and the ring stuck near 180 MHz. The coarse bank uses MIM units behind minimum switches.
- A fine bank of MOS capacitors alone cut band 0 from 1126 to 887 MHz and reached only two band steps. Bits 4 to 7 are MIM units behind switches, bits 0 to 3 minimum NMOS gates.
- The fast-to-slow ratio was 2.2 at band 31 because a ``res_high_po`` bias current moved the wrong way with temperature. The bias uses ``res_xhigh_po``, whose negative temperature coefficient partly cancels the devices', and the inverters were widened. The ratio is now 1.30 to 1.61 over the bank (``dco`` bench).
- ``m=`` does not scale the kit poly resistor, so the bias was short of current. The resistor is two explicit legs.
- The bias start-up bench printed -0.1 us because ``>`` in the control language is not element-wise. The 2% test is built from ``abs()``.
- Under the planted band-swap fault the dco bench crashed at slow instead of missing band_overlap, and a crash is no catch. Each sweep run lasted 24 periods of the band before it, so a band made much slower by the swapped bits did not fit its window, the measure failed and the negative period that followed gave an invalid time step. Each sweep run is now sized from the band before it, and a run whose measure fails is run again with a window long enough for the slowest band at the slow corner.
- Frequencies read about 0.4% fast over the first cycles after enable. The bias node VBPD holds 0.5277 V from the operating point to 30 ns (tt), so the bias is not the cause. A band's frequency also depends by 0.2 to 0.3% on what the coarse switches held before, which points at their floating nodes. The dco bench measures from the twelfth rising edge.
- The ring frequency rises by about 0.8 GHz/V with supply at a fixed code, and about 85% of that remains with the bias held. Inverter drive sets the speed of a lightly starved ring, so only heavier starving or a regulated ring supply would reduce it. This is left open (see the pending list).

snapshot and tdc
~~~~~~~~~~~~~~~~

- Long-channel inverters made the 150 ps setup chain 500 ps long. Plain inverters give 147 ps at tt.
- A subcircuit parameter named ``ln`` collided with ngspice's ``ln()`` function, and an internal node ``q`` collided with the port ``Q`` because SPICE ignores case. Both were renamed.
- Plain 0.84/1.68 um inverters gave 41 ps a stage. Low-threshold NMOS brings the line to about 32 ps, short of the 25 ps aim.
- Comparing neighbouring taps gave only even codes, because alternate taps cross at different common modes. Comparing each tap against half the supply stalled the comparator for 150 ps. The line is now a true and complement pair joined by weak cross-coupled inverters, and each bit compares the pair.
- The gate window first mapped to TDC codes 2 to 6, because the TDC start was faster than the CKVS insertion delay plus the comparator aperture. A replica start buffer in the TDC moves the window to code 0, and code 4 sits 130 to 236 ps past it at every corner (``snapshot`` bench).
- A CKV edge within a few picoseconds of the gate threshold makes the latch decide late, by up to 54 ps at slow. CKR and VPA still agree with the CKVS that was taken, which is what the timing requires.
- Code widths range from 10 to 60 ps at tt (about 0.7 LSB), because the comparators load the line as they evaluate. This is left for the noise budget.
- The ``snapshot`` bench's reference cycle is six CKV periods less 10 ps, 3.625 of them high. At slow and 800 MHz CKR rises up to 3.495 periods after FREF_DLY, and after FREF_DLY falls the done flag and two more CKV edges clear the retimer in up to 2.35 periods, so a cycle needs about 5.85 periods. A low phase of 2.25 periods fell 18 ps short. Against the seven-period bench, cycle by cycle at the same CKV phase in single-corner ``signoff sim`` runs (schematic), every cycle took the same CKV edge, the printed delays and margins moved by at most 8 ps, and CKR, CKVS and the TDC taps by up to 22, 18 and 38 ps outside the decision window. A run at a relative tolerance of 1e-4 sits up to 21, 12 and 50 ps from either, so these moves are within the bench's own error.
- The ``snapshot`` bench swept the CKV phase in 10 ps steps through the whole period, 126 cycles at 800 MHz and 166 at 600 MHz. The gate can only take another CKV edge where FREF_DLY meets a CKV edge at its threshold, and the VPA sample moves against the counter only where CKVS comes late, which is there too. Each sweep now steps 10 ps through a fine window of CKV edges about 60 to 280 ps after FREF_DLY and 94 or 96 ps through the rest of the period, 33 cycles at 800 MHz and 37 at 600 MHz. The FREF source is a piecewise-linear wave that the deck builds before each sweep. A fine step keeps the cycle of six CKV periods less 10 ps, and a coarse step walks the phase back down the period with a cycle of six periods plus the step, so only the low phase grows. The post script refuses a sweep that leaves a hole of over 110 ps anywhere in the period, or of over 15 ps within 30 ps of the gate threshold that it measures.
- We compared this sweep with the 10 ps sweep of the clean-clone run of 84f173d (the same circuit and drivers), cycle by cycle at the same CKV phase, at tt, slow and fast (``signoff sim`` runs of commit 1d66b20, schematic). The fine window lies on the old 10 ps grid. Every cycle took the same CKV edge and both runs counted 0 errors. The gate window (``gate_window_ps``) was the same to the printed digits at every corner (143.521, 204.78 and 108.437 ps). The latest refused edge (``gate_refused_ps``) was the same at slow and fast, and 1.6 ps earlier at tt (138.574 against 140.212 ps), where the cycle took its edge at 1806.2 ps in both runs but the refused CKV edge before it came 1.6 ps earlier. The phases of the old sweep scatter by up to 2.5 ps about their grid in the same way. The late CKVS figure moved by 0.06, 1.5 and 0.3 ps at tt, slow and fast, In single cycles CKVS and CKR moved by up to 12 and 20 ps, about as far as the run at a relative tolerance of 1e-4 above moved them (12 and 21 ps), and TDC_START by up to 10 ps. The TDC read one code apart in three cycles at tt, slow and fast each, and with fewer cycles its aperture is fitted more loosely (31.8, 69.6 and 22.4 ps against 26.5, 48.7 and 20.5 ps). ``park_margin_ps`` is printed only where a cycle reads code 4, which at the coarse step happened only at fast (135.4 against 138.7 ps).
- The VPA latches are transparent while CKVS is high and take the counter bits as it falls with CKV, half a CKV period after the edge that the counter counted. The bench now prints ``count_margin_ps``, the smallest time over the sweep from the closing of a VPA latch (its enable through half the supply) to the nearest transition of any of the five counter bits. It is 509.7, 449.6 and 555.2 ps at tt, slow and fast (commit 1d66b20, schematic). The row ``snapshot_count_margin`` in ``signoff/funsync.toml`` holds it to at least 100 ps. That covers the latch's setup at every corner, which is 61, 94 and 43 ps at tt, slow and fast for a falling bit (39, 61 and 24 ps for a rising one), from one-off runs of one latch with its enable inverters and four more latches on the enable, the bit stepped in 2.5 ps steps over 400 ps around the close (schematic, not kept). The latch has no hold time, since a bit that switched after the close was never taken.
- Before that row, a counter clocked half a CKV period late (a planted copy at tt) gave no error, because the samples landed on the counter's transitions but resolved consistently. The same fault is now kept as ``tests/faults/snapshot_late_counter.patch``. On a copy at tt (commit 1d66b20) it gave 0 errors and a count margin of 60.4 ps, and ``snapshot_count_margin`` failed. Sampling on the CKVS rise instead of its fall, and a low phase cut to 1.75 periods, were both caught by ``snapshot_timing`` earlier. A ``[[fault]]`` entry runs the snapshot bench again at all three corners in a copy of the project after every row, about 1,400 CPU s (the sum of the three runs below), against 693 s for the three faults listed now, so the patch is not listed there. ``tests/test_snapshot_post.py`` reads the margin from short records of the clean and the planted run instead.
- We also drove CKV through a copy of the DCO's output stage (the 0.84/0.42 um and 2/1 um inverters of ``circuits/dco.sp``) into the loop's load on CKV, in place of the kit inv_2 into 8 fF (a working version of the deck on commit 8b01953, ``signoff sim`` runs, schematic). CKV then reached its pin 52 and 36 ps later at tt and fast, where the snapshot still counted 0 errors and the count margin fell to 472.7 and 499.3 ps. At slow it counted one error: at 800 MHz a CKV edge 14.5 ps past the gate threshold, just outside the 10 ps decision window, gave a CKVS 20.4 ps late against the 20 ps that the bench allows there, and the count margin fell to 382.1 ps. The copy's input is the bench's 40 ps source edge, sharper than the ring node that drives the stage in the DCO. The deck keeps the inv_2 until that case is understood, and the case stands in ``signoff/pending``.
- The two CKR retimer flip-flops (``Xretime1`` and ``Xretime2``) have no reset, and the DCO holds CKV low while DCO_EN is low, so a power-up state of 1 lets CKR follow FREF_DLY from reset release. The logic counted its configuration cycles on CKR and started the band search, or the stored start's DTC code search, without waiting for DCO_EN, so its first step counted with the DCO off. The model's snapshot now takes this state from ``RETIME_START``, and the TDC word it holds until the first CKVS from ``TDC_WORD_START``. With the retimers high, the model bench at fast (commit da8d935 with these options, schematic tables) first locked FCW 12.0 at 46.72 us and held it only 5.87 us to the end of the run, and 12.3 never locked in 52.59 us, against 17.40 and 18.64 us with the retimers low. In the case ``stored_retime_high`` of the ``logic`` bench (tt tables, TDC word 1) the code search ended on the held word, STORED_MISS rose 0.32 us after reset release and the loop locked at 16.06 us, against 2.66 us. The sequence now also waits for DCO_EN through a synchroniser on CKR, and a code search reading counts only when VPA has moved since the cycle before. With the retimers low DCO_EN is seen before the fourth CKR edge, so the start keeps its timing, and ``tests/rtl/loop_tb.sv`` aligned on the same cycle as before. The model's check on CKR with DCO_EN low became a check on a sequence step or an alignment with DCO_EN low. The model bench on commit 8b609d3 gave ``retime_high_lock_us`` of 17.12, 16.02 and 17.38 us at tt, slow and fast, and ``stored_retime_high`` locked at 2.62 us.

dtc
~~~

- A switch from the capacitor plate to ground left unselected plates floating and clamped by the junction, so the delay drifted 1.1 ps over 50 cycles. Each unit is now a grounded MIM joined to the delay node by a transmission gate, so a unit switched off holds its charge.
- With a 0.42 um PMOS in the gate the unit RC was large at slow and unit steps varied 25% from light to heavy load. A 1 um PMOS brings this to about 10%.
- One driver a bank let the delay node couple into the gate line, and the largest bank recovered more slowly (a -0.2 LSB step at code 8). Every unit has its own driver behind two buffers.
- A 1 um cell driver gave a 6 ps LSB at fast, and 2 um gives 4.0 ps.
- ``tran 10p`` silently capped the step at 10 ps and cost 4 minutes a microsecond. The bench sets its tolerances instead.
- The INL stretch row misses at slow (3.58 ps against 3 ps on the schematic, 3.60 ps with KLU in the sign-off run of commit 2540464, 3.05 ps in that of 76c65cd). The last run drives the code from piecewise-linear sources instead of pulse trains, with the same edges, and its delays differ from the earlier whole sweep by 0.33 ps rms and 1.25 ps at most, so the INL figure at slow carries about half a picosecond of the bench's own scatter. The first units of a lightly loaded bank add about 7.6 ps each against 8.4 ps once the bank carries load, which bows each 32-code segment by 1.5 ps. A small fixed preload on each delay node or a wider gate PMOS should straighten it, and neither has been tried.
- The zero-code delay is 2.0 ns at tt and 2.6 ns at slow. The code must change only after FREF_DLY has risen and settle before the next FREF edge, which the loop meets because DTC_CODE changes on CKR.
- The ``dtc`` bench first swept from code 0 to eight codes past the span of one 800 MHz period at the corner (155 codes at slow, 223 at tt, 320 at fast), in runs of at most 160 codes side by side. A first trial in two halves at slow (commit 2014fff, ``signoff sim``, schematic) read every code of the second half about 2.4 ps longer than one whole sweep did, with a 3.3 ps step at the junction, and the INL at 3.43 ps instead of 3.62 ps. At 125 °C the delay reads a few picoseconds longer shortly after units are switched off than about a microsecond later, which points at leakage on the cut-off plates. Each later run therefore repeated the last code of the run before it. This sweep stays as ``make dtc-sweep CORNER=...`` (bench ``dtc_sweep``, outside CI).
- The sweep cost 1815, 1121 and 2471 CPU s at tt, slow and fast in the clean-clone run of commit 84f173d, three times the budget. Nearly all of it is time points, about 2200 Newton iterations a code. The timed rising edge takes about 40% of the time points of a code at tt, and the untimed falling edge and the code change take more, although neither is measured.
- The ``dtc`` bench now reads codes 0 to 63 one by one and, in each later segment of 32 codes up to the one that holds the sweep's last code, its first, middle (fine code 16) and last code. Each later segment takes the fine profile of segment 1 (codes 32 to 63), stretched to meet its own first and last readings, and the INL is fitted over these delays as before. Segment 0 is read whole, because with coarse cell 1 off the fine bank reads up to 2 ps differently. The middle code is a check, and the bench prints its worst miss (``segment_miss_ps``, 0.5 to 0.9 ps in the runs below) and fails a run that misses by more than three quarters of the mean step. The range comes from the full code and code 0 of the same run, as before.
- Tight tolerances (reltol 6e-4, chgtol 2e-16) now hold only from 0.5 ns before each timed reference edge to 7.5 ns after it, and the rest of the run runs on reltol 1e-3 and chgtol 1e-14. The deck stops the transient at each window edge, sets the options and resumes, which ngspice honours for a run started by ``run`` from the deck's own ``.tran``. This alone cut the Newton iterations of the slow sweep by 40%, and its delays moved by 0.51 ps rms against the tight sweep, with no trend over the codes. The bench fails a run in which FREF_DLY rises past the tight window.
- Read alone at slow, the segments gave an INL of 3.61 ps against 3.05 ps for the sweep, because segment 4 read 1.7 ps longer on average than in the sweep. The run reaches each later segment about a microsecond earlier than the sweep does, which points again at leakage on the cut-off plates. At 85 °C and above the run therefore applies every code up to the end of its last segment in turn, at the pace of the sweep, and holds the tight window only around the codes it reads. The other codes then cost about a third of a tight code. Below 85 °C the segments are read alone, and at tt that gave the sweep's INL within 0.03 ps.
- A looser pair outside the windows (reltol 2e-3, chgtol 1e-13) cut another 29% of the iterations at slow, but put a spurious FREF_DLY edge into the run and moved the INL to 4.23 ps (commit d46bbfc). It was not kept.

The runs below are single-corner ``signoff sim`` runs of the ``dtc`` bench on the schematic, made while other ngspice runs shared the machine, so a Newton iteration cost between 1.6 and 3.3 ms and the iteration counts compare the variants better than the CPU times. The sweeps at tt and slow ran on commit 430005b, whose bench is that of 84f173d, and the sweep at fast through ``make dtc-sweep`` on commit 50aa334, which runs the same decks. The segment runs alone ran on a working version equal to the cold path of commit 80817e4, the ordered segment run at slow on one equal to its hot path, the ordered segment run at tt on commit 08db3cc and the phased sweep on a working version before commit d46bbfc.

.. list-table:: The dtc bench against the full sweep, schematic
   :header-rows: 1

   * - Variant
     - Corner
     - Newton iterations
     - CPU s
     - ``dtc.range_ns``
     - ``dtc.inl_ps``
   * - Full sweep, tight throughout
     - tt
     - 568,131
     - 1583
     - 2.9785
     - 1.914
   * - Segments alone, tight windows
     - tt
     - 128,689
     - 345
     - 2.9782
     - 1.891
   * - Segments in sweep order, tight windows
     - tt
     - 232,936
     - 792
     - 2.9782
     - 1.916
   * - Full sweep, tight throughout
     - slow
     - 356,069
     - 750
     - 4.3700
     - 3.054
   * - Full sweep, tight windows
     - slow
     - 214,782
     - 709
     - 4.3710
     - 3.229
   * - Segments alone, tight windows
     - slow
     - 106,108
     - 292
     - 4.3710
     - 3.611
   * - Segments in sweep order, tight windows
     - slow
     - 164,772
     - 527
     - 4.3710
     - 3.159
   * - Segments in sweep order, looser pair outside the windows
     - slow
     - 116,939
     - 358
     - 4.3711
     - 4.235 (one spurious edge)
   * - Full sweep, tight throughout (``make dtc-sweep``)
     - fast
     - 847,781
     - 2194
     - 2.0518
     - 1.368
   * - Segments alone, tight windows
     - fast
     - 157,731
     - 439
     - 2.0519
     - 1.583

Against the tight sweep, the delays of the kept runs differ by 0.53 ps rms at tt and 0.38 ps rms at fast (segments alone) and 0.55 ps rms at slow (in sweep order), the size of the scatter between two tight runs whose time steps fall differently. Two runs of the same first 64 codes, one of them without sign-off's ngspice settings, differed by 0.52 ps rms. The INL is the largest of the residuals, so part of each figure is that scatter. At tt the sweep's largest residual (-1.91 ps at code 70) stands about 1 ps below those of fine code 6 in the other segments.

The kept bench at commit 80817e4 gave the figures below (``signoff sim`` at one corner at a time, schematic, on the shared machine), next to the sweep's figures and CPU in the clean-clone run of commit 84f173d. The tt and slow runs repeated the segment runs above to the last digit, in 365 s at tt against 345 s. Later commits add checks and comments only, and build the same decks byte for byte. At fast the INL reads 0.21 ps above both that sweep and the sweep of the same day (1.368 ps), whose largest residual sits at code 0, while the segment run's sits at code 286 (fine code 30), where the profile of segment 1 peaks.

.. list-table:: The dtc bench at commit 80817e4 against the sweep of commit 84f173d, schematic
   :header-rows: 1

   * - Corner
     - Run
     - CPU s (84f173d)
     - ``dtc.range_ns`` (84f173d)
     - ``dtc.inl_ps`` (84f173d)
   * - tt
     - segments alone, 79 codes
     - 365 (1815)
     - 2.978 (2.98)
     - 1.891 (1.91)
   * - slow
     - segments in sweep order, 73 of 160 codes timed
     - 460 (1121)
     - 4.371 (4.37)
     - 3.159 (3.05)
   * - fast
     - segments alone, 88 codes
     - 439 (2471)
     - 2.052 (2.05)
     - 1.583 (1.37)


vpa
~~~

- First cut: Q settled 365 ps after CKV at tt and gave 170 errors at 1.5 GHz. The clock buffer had a fanout of about nine and the Q inverter also drove the count logic. Fix: larger low-threshold clock buffers, a separate inverter for the internal logic, low-threshold evaluate and pull-down devices. Q now settles in 215 ps at tt and 284 ps at slow (``vpa`` bench).
- A precharge PMOS cut to 0.42 um could not precharge within the low phase at 1.5 GHz (30 errors). It went back to 0.84 um.
- Reset released 0.7 period after a CKV rise left too little recovery time, so the bench releases it just after a falling edge.

outbuf
~~~~~~

- A single gate latch resolved late when OUT_EN changed near a CKV rise and cut the first pulse to 29% of a period at slow. Fix: a master latch on the CKV falling edge ahead of the gate latch, which gives a late sample the whole low phase. The narrowest pulse is now about 48% at every corner (``outbuf`` bench).

Logic timing
------------

``make timing`` synthesises ``funsync_logic`` with Yosys and ABC onto the sky130hd ``ss_100C_1v60`` library, unplaced and unsized, and times it in OpenSTA with CKR at 20 ns, a 5% derate and the pin budgets of ``rtl/funsync_logic.sdc``. It does not run in CI. It gave a worst setup slack of -45.1 ns on commit a5e80c6 (18,803 cells), on the path from the TDC input register through the TDC-gain multiply of the phase error and the KP multiply of the filter to the FINE pins, which show the filter's value for the next edge. On commit 2681cd0, with the repairs of start-up loads, calibration and band tracking, it gives -57.0 ns (19,372 cells). The row ``setup_slack`` waits for the flow.

We then restructured the path without changing the logic's behaviour in any cycle. The phase error's TDC term takes only nine values, one for each TDC ones count. They are kept in a table of registers that is loaded from the value TDC_GAIN takes at the coming edge, so the registered TDC reading only selects an entry (commit fa81c20).

Identity was checked against the RTL of commit 4aa32b4. Both were run through the logic bench (``python3 -m funsync.logic_bench --rtl``, tt tables) with a trace added to ``funsync_logic`` that writes every output at each rising and falling CKR edge. For all 42 cases and the reset test, the 259,479 trace lines and the case logs (less ``cpu_seconds``) were identical, and the bench gave ``failures = 0`` and ``unknown_outputs = 0``. The ``funsync_loop`` bench and the phase and filter benches printed the same lines as before.

``make timing`` gives -43.99 ns on commit fa81c20 (19,602 cells), against -57.02 ns before. The worst FINE pin went from -47.25 to -33.99 ns, and 341 endpoints violate against 358 before (OpenSTA on the same netlists). The worst path still starts at the TDC input register and ends at ``load_value_q``, which band tracking loads when the FINE value for the next edge crosses an edge of the bank. It still holds the KP multiply, because KP follows the gear and the gain and its next value is not formed.

Two further steps kept identity in the same check and were reverted:

- The filter output took the proportional term in use directly instead of adding the gear compensation back. It gave -45.35 ns (19,351 cells), 1.4 ns worse than the table alone.
- The filter formed its KP, KI and gear-change products for each TDC term ahead of the select. It gave -61.85 ns (40,435 cells), because the table registers then drive 33 multipliers.

The DTC code prediction, the calibration's load divider, the hop and band-estimate products and the gain measurement have not been split.

``make timing`` then took the flow's own cell mapping: the ABC speed script of the stock flow, called with the 20 ns CKR period as delay target, which the script does not read (Integer parts on the FINE path), and the driving cell and load of its sky130hd platform. The area-driven mapping before it laid every adder and multiplier out as a ripple of ``maj3`` cells at about 0.9 ns each, which the flow does not do. On commit e6d6b1a the two mappings gave:

.. list-table:: ``make timing`` on commit e6d6b1a (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Mapping
     - Cells
     - Worst slack (ns)
     - Violating endpoints
   * - ABC area-driven (before)
     - 19,602
     - -43.99
     - 341
   * - Flow's ABC speed script, 20 ns target
     - 23,234
     - -14.65
     - 369

With the flow's mapping the violating endpoints fall into five families, each with its worst slack: the TDC and VPA input registers through the filter to the FINE pins (-13.70 ns), the integrator, the modulator and band tracking, and through the band search to the BAND pins (-9.54 ns); the measured gain through the band-step and hop products to ``load_value_q`` and the state (-14.65 ns); the working FCW through the hop, near-integer and code-prediction arithmetic to the state and ``fcw_next`` (-13.27 ns); the calibration's load divider, one step of which takes -13.36 ns; and the integrator into the gain and FCW registers (-13.08 ns).

Control arithmetic
~~~~~~~~~~~~~~~~~~

The mapping lays a carry chain of more than about 20 bits out as a ripple that misses the 20 ns cycle, even alone between two registers, and a product's final adder is such a chain. We therefore restructured the state machine's arithmetic, the calibration and the DTC code prediction so that a register-to-register path holds at most one short chain (commits adf60a0 to 4676369). The filter, the phase error and band tracking were left as they were.

- The band-step estimate is formed over four registers: copies of its operands that load only in MEASURE, the product as a sum word and a carry word, their sum in three carry-select parts, and the estimate. Its operands settle long before a measurement step reads it.
- The load divider keeps its remainder below the divisor and shifts the next dividend bit in below it, so one step compares 22 bits instead of 46. Its quotients and their timing are unchanged.
- The sign-LMS update compares the phase reading with the mean plus and minus the dead zone, added before the reading arrives. The sum behind the PHE mean and both K_DTC updates are carry-select adders.
- The VPA increment test marks the readings that pass a cycle ahead in a 32-bit mask, so a realignment is known early in the cycle.
- The DTC code's 1 - frac is kept in registers a cycle ahead, as its low 16 bits and a flag for a zero fraction: one value for the next step and one for each of the nine TDC readings of a realignment, formed from the table's next entries. The product starts from a register, and the TDC reading only selects. The realigned lead value has its own adder.

The code prediction assumes that FCW holds still between the edge that forms the value and the edge that uses it. The logic moves FCW two edges before the realignment that follows, so only the code of the edge between differs, and the realignment drops the reading taken with it. A random check against the RTL of commit 430005b gave the same codes and phase errors in all other 195,503 cycles, with TDC readings, VPA, K_DTC, TDC_GAIN, park and realignments drawn at random. The divider gave the same quotients in 3,000 random divisions of each width, and the band-step product and the VPA mask matched the direct forms in 300,000 random operands each. These checks ran outside the repository.

Apart from the DTC code of that one edge, the logic does what it did. A trace of the state, the measured gain and LOCK of the 12.3 slow case of ``tests/rtl/logic_tb.sv`` equals that of commit 430005b, and the lock times that the bench prints are the same.

Six attempts changed what the loop does and were taken back or replaced:

- Registering the phase reading ahead of the whole LMS update delayed every K_DTC step by a cycle. In the 12.3 slow case of ``logic_tb`` the acquisition then ran to its 511-cycle limit and ended at 12.86 µs against 9.28 µs, and the loop locked at 22.71 µs. The update now reads the live reading and only compares it.
- Taking only the PHE mean's reading a cycle late still kept that case from locking within the bench's 20 µs. The mean's sum is now a carry-select adder on the live reading.
- Ending each measurement step four cycles after its last sample, with the differences formed in two halves afterwards, made that case lock at 21.32 µs.
- Ending each step two cycles after its last sample, with the differences taken from sums offset by the base value, the band-step estimate and the quarter change, passed ``logic_tb`` but failed two cases of ``funsync.logic_bench`` on commit 858968f. In ``slew_469`` the loop lost LOCK for 71 cycles 8.6 µs into the supply ramp, which it holds with the direct average.
- K_REF formed over four registers, four cycles behind K_DTC instead of one, made ``no_calibration`` assert a jump of the average FINE from 117 to 168 codes at the change to the 2 MHz gear. The limit checks read K_REF, so they then acted on a K_DTC four cycles old.
- The hop product formed over four registers, with GATE waiting until they had followed the last change of FCW, the mode or the gain, decided a hop two cycles later. The model at slow on commit 316f056 then asserted in the hop to 12.004 that FINE averaged 103.0 codes after the change to the 2 MHz gear against 100.1 before (2.8 allowed). The same hop run with the direct hop arithmetic and otherwise the same logic gave no assertion.

The measurement average, K_REF and the hop arithmetic therefore keep their direct forms, and with them their violating paths. With the first two restored, the two bench cases pass again.

.. list-table:: ``make timing`` before and after (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
   * - 430005b
     - 23,234
     - -14.65
     - 369
   * - 4676369
     - 26,155
     - -15.56
     - 236

On commit 4676369 the load divider and the gain divider meet the cycle, the gain no longer reaches the state through the band-step product, and the TDC reaches the PHE mean and K_DTC within the cycle. These control paths still violate, each family with its worst slack from the script's list:

- The integrator through the direct measurement average into the gain (-14.77 ns), the state (-7.60 ns), ``step_up`` and ``step_down`` (-5.45 ns), the FCW (-3.44 ns), and ``base_value``, ``step_raised`` and the sum (-1.62 to -1.35 ns), and the base value through the neighbour tests into the state (-5.42 ns).
- The requested FCW through the direct hop arithmetic into ``fcw_next``, the state and the preload (-14.06 to -9.23 ns).
- The TDC input register through the reading's select and the code product to ``phase.code_q`` (-4.59 ns). This path met the cycle in the runs of commits 8e5d7ed to ec76230 with the same structure and missed by 2.58 to 4.59 ns since, so the mapping moves it by a few nanoseconds from one netlist to the next.
- The working FCW through the K_REF product (-4.02 ns) and into the lead accumulator (-0.32 ns).

The worst path, -15.56 ns, and the other violating endpoints are on the filter, band tracking, the band search, the pins and the status word, which takes the BAND pins' value.

On commit 4676369 the logic bench (``python3 -m funsync.logic_bench``, tt tables) gave ``failures = 0`` of 42 cases and ``unknown_outputs = 0``, and ``make test`` passed. The model at slow (``signoff sim`` of the ``model`` bench with no mismatch samples, schematic tables) gave a lock time of 17.36 µs as in the clean-clone run of commit 84f173d, whose logic is that of 430005b, a DTC gain error of 0.105%, a DTC settling time of 9.8 µs, a worst spur of -39.45 dBc and no assertion. At tt it gave 17.22 µs, 0.0475%, 10.7 µs and -38.26 dBc with no assertion, against 17.22 µs, 0.05%, 10.7 µs and -38.3 dBc in that clean-clone run. The lock time did not change at either corner.

Filter and band search
~~~~~~~~~~~~~~~~~~~~~~

Beside the control arithmetic, on the RTL of commit 430005b, we shortened the FINE and BAND paths without a cycle more in the loop, so FINE still follows the TDC reading of the same CKR edge (commits 195e9ab to 7b03860):

- The filter registers KP and KI, which the logic forms from the gear decoded one cycle ahead. A gear takes effect at the next edge and ``gear`` is the gear in use. The 4 MHz gear of a band-tracking step is taken from the cycle that decides the step, so it still comes with the integrator load.
- With each gain the filter registers three times the gain and its products by TDC_GAIN and by PHE_FULL. The update flag arrives late, so the products are formed for an update and for none and chosen after the multipliers. The integral gain carries the gear compensation, so the integrator takes one rounded product.
- The filter takes the count term and the registered TDC reading in place of PHE. The count term is two rows of shifted registers, chosen by the low two and the upper three bits of the count. The TDC term is four steps less one step for each stage that reads one, so it needs no ones count and keeps the count of bubbled readings. Rows are negated by inversion and a carry. A full-scale reading takes the PHE_FULL product in place of the TDC rows.
- The phase detector registers the expected count, so the count term is a 5-bit subtract from registers.
- The TDC term is exact, no longer rounded to 6.10 before the gains, and each sum is rounded once. PHE in the filter therefore moves by less than one LSB against the table.
- The sigma-delta is folded into the sum. FINE is the integer part of y plus 16 times the modulator, and the next modulator its fraction, with the clamps of y found from the same sum. The filter bench checks FINE, the modulator and the integrator against clamp-then-modulate and the exact error for 10,000 random cycles of readings (a quarter of them with bubbles), gains, presets and loads near both ends of the range.
- Band tracking compares the registered FINE with the bank edges, one cycle after the FINE value it acts on.
- The band search compares its running count with bounds of the final choice that are registered once the first neighbour's count is in. BAND during the search then comes through a 9-bit add and short compares. The decisions are unchanged, which the RTL logic bench (identical output) and a check of the bounds against the error comparison in 200,000 random cases showed.

Two first versions failed and were changed:

- The search registered its next band, so each band reached the DCO one cycle later. The decisions were the same, but the acquisition started from another phase. The case ``busy 12.3 slow`` of ``tests/rtl/logic_tb.sv`` then locked at 20.3 us instead of 18.5 us, past its 20 us bar, because the DTC calibration slewed longer in ACQUIRE. We kept the band timing and shortened the decision instead.
- With the gear registered, the 4 MHz gear of a band-tracking step came two cycles after the integrator load. In ``slew_469`` the step from band 8 to 7 then hit 183 ps, the TDC sat at an end for 4 cycles and LOCK fell for 68 cycles, so the case failed. With the gear from the deciding cycle the hit is 151 ps, with the TDC at an end in 1 cycle, and LOCK holds.

On commit d5e9a00 the logic bench (``python3 -m funsync.logic_bench``, tt tables) gave ``failures = 0`` and ``unknown_outputs = 0`` in 108.6 CPU s, and with ``tests/faults/gear_compensation.patch`` applied it failed ``gear_change`` only. ``make test`` passed. The whole loop on transistors at tt (``signoff sim`` loop bench, schematic, filter of commit ea0fb41, whose arithmetic the later commits keep) held lock for 33 cycles, as on main, at 2.79 mW.

The model at tt on commit d5e9a00 locked in 17.4 us against 17.22 us on commit 84f173d. It gave a DTC gain error of 0.08%, settling in 8.8 us, a worst spur of -38.96 dBc, the same 87 ps of jitter as before and no failed assertion (``signoff sim`` model bench, schematic tables). Commit 99276cd, before the gear taken at a tracking step, gave the same figures. In ``tests/rtl/logic_tb.sv`` (``make test`` on commit d5e9a00, stand-ins) the seven start-up cases locked between 13.3 and 18.5 us, within 1.6 us of their times on commit 430005b and under their 20 us bar.

``make timing`` gave the following, against the families listed above for commit 430005b:

.. list-table:: ``make timing`` of the restructured FINE and BAND paths (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
     - FINE pins (ns)
     - BAND pins (ns)
     - Integrator, modulator (ns)
   * - 430005b (before)
     - 23,234
     - -14.65
     - 369
     - -13.70
     - -9.54
     - -13.38, -6.75
   * - ea0fb41
     - 30,747
     - -8.99
     - 309
     - -8.99
     - -1.09
     - -2.25, -1.81
   * - 7b03860
     - 32,898
     - -10.08
     - 328
     - -10.08
     - -2.13
     - -3.39, -3.28

The gain no longer reaches band tracking, and the worst paths to ``load_value_q``, ``band_target`` and ``band_pending`` (-4.58, -3.63 and -2.61 ns on commit 7b03860) start at the working FCW. Commit 7b03860 adds the gear taken at a band-tracking step, which puts the runaway and the bank-edge compare ahead of the gain products (-5.08 ns into the integral TDC product), and the TDC stage rows, which made the TDC side of the FINE pins shorter than the count side. We did not run the two changes apart, so their shares of the 1.1 ns are not known.

The FINE pins still miss their 12 ns by about 10 ns. The path is now the count subtract or the TDC stage rows, a carry-save tree of about eight rows and one carry chain of about 40 bits, then the clamps and the output multiplexers. ABC recovers area on every path up to the longest one in the netlist, about 20 ns, and knows nothing of the 8 ns output delay, so it lays the final adder out as a ripple of ``maj3`` cells of 0.3 to 0.9 ns each, as it did before. Closing the pins therefore needs an add on the pin path that is narrow by construction, which has not been designed. The gain products miss by up to 5 ns for the same reason, as ABC takes the multipliers to about 20 ns before the 5% derate.

Filter on the control arithmetic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We merged the filter and band search above onto the control arithmetic in commit db65240. The phase detector keeps the DTC code formed a cycle ahead and takes the registered expected count, and the lead value ``lead_next`` now loads ``acc_lead``. No other file needed a change.

On commit db65240 ``make test`` passed, and the logic bench (``python3 -m funsync.logic_bench``, tt tables) gave ``failures = 0`` of 42 cases and ``unknown_outputs = 0`` in 103.5 CPU s. In ``tests/rtl/logic_tb.sv`` (stand-ins) the seven start-up cases locked between 13.27 and 18.50 µs.

.. list-table:: ``make timing`` of the merged logic (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
   * - 4676369 (control arithmetic)
     - 26,155
     - -15.56
     - 236
   * - 7b03860 (filter, on 430005b)
     - 32,898
     - -10.08
     - 328
   * - db65240 (both)
     - 35,453
     - -10.90
     - 192

The worst path on commit db65240 runs from the VPA input register through the count term of the filter to the FINE pins. The other violating endpoints fall into these families, each with its worst slack:

- The integrator into the gain (-4.70 ns), ``band_target`` (-3.54 ns), ``load_value_q`` (-3.44 ns), ``load_q``, ``band_pending``, ``align_soon`` and ``measure_step`` (-3.07 to -2.38 ns).
- The TDC input register into the filter's integral TDC product (-4.38 ns), its PHE_FULL product (-2.43 ns), ``phase.code_q`` (-1.85 ns), the proportional TDC product (-1.75 ns), ``phase.expected_q`` (-0.46 ns) and K_DTC (-0.36 ns).
- The working FCW into ``fcw_next`` (-4.04 ns), the state machine's registers (-3.84 to -3.26 ns), ``preload_delta`` (-0.97 ns), K_REF (-0.24 ns) and ``phase.acc_lead`` (-0.15 ns).
- The VPA input register into the modulator (-3.77 ns), the registered FINE (-3.12 ns), the integrator (-2.23 ns) and the BAND pins (-1.54 ns).
- The base value into ``measure_step`` (-2.15 ns) and the gain divider's done flag into the proportional TDC product (-1.23 ns).

The model at slow and fast (``signoff sim`` of the ``model`` bench with no mismatch samples, schematic tables) and the whole loop on transistors (``loop`` bench, schematic) gave, against the clean-clone run of commit 1fca52e:

.. list-table:: Model and transistor loop, commit 1fca52e against db65240 (schematic)
   :header-rows: 1

   * - Figure
     - Slow, 1fca52e
     - Slow, db65240
     - Fast, 1fca52e
     - Fast, db65240
   * - Model lock time (µs)
     - 17.36
     - 18.28
     - 17.32
     - 17.42
   * - DTC gain error (%)
     - 0.105
     - 0.1185
     - 0.1299
     - 0.1496
   * - DTC settling (µs)
     - 9.797
     - 9.637
     - 9.375
     - 9.415
   * - Worst spur (dBc)
     - -39.45
     - -38.93
     - -43.08
     - -43.09
   * - Model assertions
     - 0
     - 0
     - 0
     - 0
   * - Loop lock held (cycles)
     - 32
     - 32
     - 24
     - 26

The loop runs took 29.2 and 31.2 CPU minutes and drew 2.53 and 3.12 mW at slow and fast. The model bench prints no jitter at these corners. Every figure meets its bar, but the model's lock time at slow grew by 0.92 µs, which leaves 1.72 µs to the 20 µs bar.

The slow lock time is that of the cold start on FCW 15.996. We ran that channel alone on the slow tables of the model bench, with the logic of commits 7fbb2d3, db65240 and a39ed70 and a monitor of the state machine and the calibration added outside the repository. LOCK rose at 16.96 µs on 7fbb2d3 and at 18.38 µs on the other two, which the bench reads as 16.86 and 18.28 µs after the reset release. The state sequences agree until the gain measurement ends at 9.1 µs. Commit 7fbb2d3 then goes to PREPARE, but db65240 sends the calibration channel back to ACQUIRE for 58 cycles, reaches PREPARE at 10.56 µs and LOCKED 1.42 µs later than 7fbb2d3.

- The calibration reports K_DTC settled when a block of 16 LMS updates holds two turns. On 7fbb2d3 the slew of K_DTC turned at 5.34 µs and the block closed with two turns at 5.48 µs. With the restructured filter the slew ran on to 6.52 µs, and MEASURE began at 6.66 µs before a block with turns had closed.
- A busy calibration channel makes no LMS update in MEASURE, so the flag stayed low through the measurement. The channel then went back to ACQUIRE until its count of finer steps reached 63, which stands in for the flag.
- K_DTC ended at the same value in both, within 0.005%, and the measured gain differed by 1.4%.

So the longer start is not a fault of the filter. Its exact TDC term moves the readings a little, and the slew then ends too late for the settling block. The refinement behaves as designed, and we left it unchanged. Judging the open block when MEASURE begins would save the 1.42 µs, but it changes the calibration and needs the logic and model benches again.

Integer parts on the FINE path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make timing`` on commit a39ed70, which joins the filter above to the phase detector of commit 7fbb2d3, gave 35,523 cells, a worst slack of -10.03 ns and 198 violating endpoints. The eight FINE pins miss by 9.29 to 10.03 ns, from the expected count of the phase detector through the count term. The other families, each with its worst slack, are these:

- The requested FCW into ``fcw_next`` (-4.22 ns) and the state machine's registers (-3.37 to -2.98 ns).
- The expected count into the modulator (-3.90 ns), the integral and proportional TDC products (-3.75 and -2.83 ns), the integrator (-2.57 ns) and the registered FINE (-2.22 ns).
- The base value into ``load_value_q``, ``band_target`` and ``measure_step`` (-3.26 to -1.76 ns), and the integrator into the gain, ``align_soon``, ``load_q`` and ``band_pending`` (-2.94 to -2.13 ns).
- The TDC input register into ``phase.code_q``, K_DTC and the calibration's settling count (-2.10 to -0.71 ns), and the VPA input register into the BAND pins (-1.29 ns).

We then tried to shorten the FINE path to one narrow add without a cycle more in the loop (commit f031d8c):

- Each term of the filter output is split at 2^-4 of a FINE code. FINE is the sum of the integer parts and the top four fraction bits of seven terms, a 12-bit add, and the clamp is found from the sum of the parts above 256 codes without a second add.
- The exact sum less FINE is the next modulator. It keeps the carries that the split drops along with the fractions, so they are noise-shaped into the next cycles and the mean of FINE stays exact. The modulator then ranges from 0 to 1.25 codes.
- The TDC term takes two rows chosen by the ones count, and preset plus integrator is kept in a register of its own, so no add comes ahead of the split.

The filter bench checked FINE plus the next modulator against the exact sum, the bound of the modulator, and the clamps in the same random cycles as before, and passed. The logic bench (``python3 -m funsync.logic_bench``, tt tables) gave ``failures = 0`` of 42 cases and ``unknown_outputs = 0`` in 93.6 CPU s.

.. list-table:: ``make timing`` of the split output path (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
     - FINE pins (ns)
   * - a39ed70
     - 35,523
     - -10.03
     - 198
     - -9.29 to -10.03
   * - f031d8c
     - 35,049
     - -9.48
     - 249
     - -9.32 to -9.48

The pins gained only 0.55 ns. The path now runs from the VPA input register through the count select (7.0 ns) and the carry-save rows (8.4 ns) into a chain of ten ``maj3`` cells of about 0.9 ns each (17.4 ns), then the clamp and the pin multiplexers (21.5 ns). ABC laid the 12-bit add out as a carry chain, as it did the 40-bit one. We looked for the cause with two test modules outside the repository, mapped and timed by the same commands. A 9-bit add of three registers with its clamp reached its pins in 4.70 ns alone, and in 8.39 ns once a 24-bit multiply between two registers, 12.05 ns long, was added to the same module. The speed script holds no delay target of its own, so the ``-D`` option does not reach it, and ABC recovers area on every path up to the longest one in the netlist. In the full logic that is about 20 ns, so any FINE logic that has a smaller and slower form is laid out at about 20 ns, whatever its depth in the RTL. The same stretch, with the 5% derate on top, would account for register paths that miss by 0.1 to 4 ns, but we have not checked them one by one. The violating endpoints grew because the 20-bit level and the 21-bit modulator miss on every bit (-3.90 and -3.08 ns), where only the 8-bit modulator missed before.

``tests/rtl/logic_tb.sv`` failed two checks on commit f031d8c:

.. list-table:: ``logic_tb`` cases that changed (stand-ins)
   :header-rows: 1

   * - Case
     - a39ed70
     - f031d8c
     - Bar
   * - ``busy 12.3 slow`` lock (µs)
     - 18.50
     - 20.48
     - 20
   * - ``integer 16 slow`` measured gain (codes a unit of FCW)
     - 105.4
     - 89.0
     - 106.6 within 10%

In the 16.0 slow case the long measurement step, a quarter of FCW off the channel, starts from a DTC far from its gain, and in both commits the loop slips cycles with the TDC at full scale while the sign-LMS walks K_DTC down. On commit a39ed70 K_DTC reached its value after about 140 cycles and the loop went quiet. On commit f031d8c the LMS steps came to alternate about 6% above that value, the loop never went quiet, and the step ended at its limit of 226 cycles with the integrator still moving. A FINE that differs by a code in a few cycles is enough to tip this start, and the 12.3 slow case is the one that the registered search band already pushed past its bar (Filter and band search). The model bench was not run on this commit. Run alone on its slow tables, as for FCW 15.996 above, the cold starts on FCW 12.004 and 15.996 locked at 19.42 and 18.60 µs, against 17.46 and 18.28 µs with the logic of a39ed70. We took the attempt back in commit a7c685a.

Closing the pins in this mapping therefore needs either a FINE path with no smaller slow form or a shorter longest path in the whole logic.

- FINE kept in registers for each reading it can take, with only a select on the pin path. With 32 count errors and 11 TDC rows these are a few hundred values, formed a cycle ahead from the integrator's own sum.
- A cycle more of loop delay, with gears designed for it.
- The multipliers and the hop arithmetic cut below about 11 ns, so that ABC stops stretching other paths there. The flow itself could instead map the pin logic as a block of its own.

None of these has been built.

The logic therefore stays that of commit a39ed70. On commit a7c685a ``make test`` passed, and the model bench (``signoff sim`` with no mismatch samples, schematic tables) gave the figures below, equal at slow and fast to those of commit db65240 above. Every lock time channel locked within 20 µs, the slowest being 15.996 at slow and fast and 12.004 at tt.

.. list-table:: Model bench on commit a7c685a (schematic tables)
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
   * - Lock time (µs)
     - 18.28
     - 17.40
     - 17.42
   * - DTC gain error (%)
     - 0.1185
     - 0.0816
     - 0.1496
   * - DTC settling (µs)
     - 9.637
     - 8.857
     - 9.415
   * - Worst spur (dBc)
     - -38.93
     - -38.96
     - -43.09
   * - Jitter (ps)
     - not printed
     - 87
     - not printed
   * - Assertions
     - 0
     - 0
     - 0
   * - CPU (minutes)
     - 8.76
     - 10.37
     - 10.22

The whole loop on transistors at slow (``signoff sim`` of the ``loop`` bench, schematic) held lock for 32 cycles on commit a7c685a, as on db65240, at 2.53 mW and in 30.6 CPU minutes. It carries the direct code prediction of commit 7fbb2d3, which the loop bench uses and the earlier runs did not.

One output register and two-term gains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

FINE and BAND now come from one register that loads, at the CKR edge after the capture, the codes the logic used to drive combinationally. The filter therefore has the whole cycle from the TDC and VPA input registers to its own registers, and FINE moves 1.15 to 1.4 reference cycles after the FREF edge that was measured. No register was added inside the filter.

KP and KI are each the sum or difference of two powers of two. The logic rounds the measured gain G and 5G to such a pair (mantissa 1, 1.125, 1.25, 1.5, 1.75, 1.875 or 2, from the four bits below the leading one) over two register stages whenever the gain changes, and each gear takes its pair shifted. A gear change then only selects a code. The rounding stays within 10% of the exact value, in steps of at most 20% (1.25 to 1.5).

.. list-table:: Gains per gear, G in FINE codes a unit of FCW
   :header-rows: 1

   * - Gear
     - KP
     - KI
     - α = KP/G
   * - 4 MHz
     - 5G/16
     - G/32
     - 0.3125
   * - 2 MHz
     - G/4
     - G/32
     - 0.25
   * - 1 MHz
     - G/8
     - G/128
     - 0.125

The filter takes PHE from the phase detector's nine-entry TDC table, so the carry-save rows, the gain products registered with three times the gain and the products formed for both update cases are gone. When KP changes, the update keeps the proportional term of the last update's gain, and the change of that term at the same error waits in a register and enters both sums at the next update, so FINE does not step at a gear change and the sums take only registers besides the two terms of the new error. The hop's FCW change and product have a register each inside GATE's wait, which is now four cycles, and the hop and band-estimate products drop the low bits of FCW and the gain (less than 0.2 FINE code on the preload). Each measurement step takes its first average sample in its settling cycle, so the average is a register when the step ends.

Lock and loss with the added delay:

- Loss of lock takes six bad readings in a row, the old four cycles plus the 1.15 to 1.4 cycles of added delay rounded up. With five, ``slew_469`` lost lock at the carry step from band 8 to 7 (261 ps, five readings at an end) on commit a0307fa.
- The runaway still opens the wide gears after two updates at one end. Three, tried first with loss at five readings, let the fine bank's backward step at FINE 127 to 128 in ``slew_469`` run to five end readings and a loss 8.5 µs into the ramp.
- In lock, a lead just past the TDC's range, which reads as a count one high with the TDC at its lagging end (PHE near -0.88 period), is taken as full scale. The 4 MHz gear in lock takes 0.3 period as the full-scale error, so its pull-in rate stays near 0.1 period a cycle as before, and its integrator does not hold. Before these, the carry steps in ``slew_271``, ``slew_367`` and ``slew_469`` hit 240 to 380 ps with seven to nine readings at an end and lost lock (logic bench on the uncommitted first version).
- Before lock the 4 MHz gear holds its integrator for at most six full-scale readings instead of three, because with three the stored start in ``tests/rtl/loop_tb.sv`` wound up during its pull-in, ran through the TDC's range, took a -0.92 reading and limit-cycled to the end of the run. Taking slips as full scale and 0.3 period as full scale before lock as well, with a hold of three, lengthened the cold starts on 12.3 and 12.004 to 20.78 and 21.02 µs in the logic bench, so both apply in lock only.
- Open loop raised OUT_EN in the same cycle as its codes reached the pins (``open_loop`` case). OUT_EN now waits until the output register holds them.
- The model bench's gear-change check read FINE at the edge where ``gear`` changed, which the output register makes one edge early, so the planted fault of ``tests/faults/gear_compensation.patch`` passed. The check now takes gear and PHE one edge late, and with the patch applied ``gear_change`` fails with an 11-code step.

The band search waits three cycles after each band instead of two, one of them for the output register.

``make timing`` (unplaced, unsized, ss_100C_1v60, this machine):

.. list-table::
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
     - Worst path
   * - 124fdfa (before)
     - 36,638
     - -10.58
     - 216
     - TDC input register through the filter's count term to the FINE pins, 22.58 ns
   * - a0307fa
     - 24,338
     - -2.11
     - 103
     - band register through the track-step select and a 28-bit ripple to ``load_value_q``, 22.09 ns
   * - b6d4043
     - 24,281
     - -1.15
     - 103
     - base value through the neighbour test to ``band_target``, 20.85 ns

No pin violates any more. FINE and BAND leave a register at 0.69 ns, and DTC_CODE meets its 12 ns with 4.46 ns to spare on commit b6d4043. On commit b6d4043 the violating endpoints, each family with its worst slack, are ``band_target`` and ``load_value_q`` from the measurement and tracking arithmetic (-1.15 and -1.13 ns), the filter's pending change, modulator, integrator and FINE (-0.88 to -0.40 ns), the output register ``fine_out`` (-0.56 ns), the gain (-0.53 ns) and the phase detector's code and expected count (-0.42 and -0.25 ns). ABC recovers area on every path up to the longest one, so these cluster near the worst, and on commit a0307fa the 28-bit adder into ``load_value_q`` was laid out as a ripple of ``maj3`` cells at 0.87 ns each. The cell count stays above the goal of 15,000. Of about 25,000 generic cells the phase detector's code prediction and TDC table take about 7,900, the calibration about 4,400 and the filter about 4,900; the first two were not changed here.

Until the gain is measured, the 4 MHz gear takes KP = G/4 and KI = G/64 of the reset gain, except on a calibration channel (commit b6d4043). At slow the reset gain is 28% high, and with the full gear ``logic_tb``'s busy 12.3 slow case did not lock by 20 µs and left K_REF 17% off (on commit 124fdfa it locked at 16.95 µs). With the stand-ins' narrow TDC and K_REF starting 17% high, the full gear with the added delay hunted across the TDC's range in ACQUIRE, slipped a cycle every few readings and starved the LMS. A hold of three or ten readings, a full-scale error of 0.3 period or of twice the TDC's half range, and slips taken as full scale before lock did not fix it. The gentler gear on a calibration channel too left K_REF 1.10% off on the near-integer case, so a calibration channel keeps the full gear.

Checks on commit b6d4043:

- The logic bench (``python3 -m funsync.logic_bench`` with one worker instead of four, tt tables) gave ``failures = 0`` and ``unknown_outputs = 0`` in 68.0 CPU s. With ``tests/faults/gear_compensation.patch`` applied to a copy, only ``gear_change`` failed. The cold starts locked in 14.16 to 17.28 µs and the near-integer channels in 17.02 and 18.98 µs.
- The band-tracking hits grew with the slower 4 MHz gear and the added delay. The carry steps (band 8 to 7 and 7 to 6) hit 223 to 295 ps with the TDC at an end in three to five cycles, the worst 294.8 ps in ``slew_367``, against 133 to 160 ps and at most one cycle on commit 124fdfa. The other steps hit 36 to 138 ps, and ``supply_drift`` 46 to 154 ps with no cycle at an end. The carry leaves about 8 to 10 FINE codes (3.4 to 3.7 MHz), twice the 1.8 MHz assumed in the architecture (Logic, Timing), because no estimate from the start-up neighbours foresees a carry of the binary bank.
- ``make test`` passes: pytest, lint, synthesis and the six benches. In ``logic_tb`` the cases locked in 13.21 to 20.58 µs (the start gap, whose bar is 26 µs), busy 12.3 slow at 19.54 µs.
- ``tests/rtl/loop_tb.sv`` settles within 0.05 period 5 cycles after the 0.3-period step, as its bar asks, and holds for 21 cycles.

The model (``signoff sim`` of the ``model`` bench, no mismatch samples, schematic tables):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 124fdfa
     - tt, a0307fa
     - tt, b6d4043
     - slow, a0307fa
     - slow, b6d4043
     - fast, b6d4043
   * - Lock, worst of seven channels (µs)
     - 17.52
     - 19.08
     - 19.08
     - 19.30
     - 19.30
     - 18.62
   * - DTC gain error (%)
     - 0.155
     - 0.160
     - 0.061
     - 0.281
     - 0.004
     - 0.085
   * - Worst spur (dBc)
     - -38.36
     - -37.24
     - -37.14
     - -33.37
     - -33.52
     - -43.23
   * - Assertions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The longest lock is on FCW 12.004 at tt and slow and on 12.3 at fast. A fast run started on commit a0307fa compiled part of its channels after the worktree had moved on, so it is not listed. On commit b6d4043 at tt the other six channels locked in 14.10 to 17.44 µs, and FCW 12.004 leaves 0.92 µs to the 20 µs bar. The slow spur misses the specification's -35 dBc on both commits. On commit a0307fa it is the noise threshold on FCW 15.960, with no line above the noise, so the noise near that channel's offset has risen with the lower gain and the added delay of the 4 MHz gear. The clean-clone run of commit 1fca52e gave -39.45 dBc at slow.

Stored-calibration start
------------------------

The stored start (MODE bit 8) reuses the band, integrator, K_REF and DCO gain of an earlier lock. The four values live in CKR registers that each LOCK rise loads and that an SPI write at 0x14 to 0x17 replaces. They and the register block are reset by POR_N alone, so RST_N restarts the loop and keeps them. A written value is taken straight from the register block once its write toggle has passed two synchroniser flops and one more, because it has stood still for two CKR cycles by then. Their reset values are parameters of ``funsync_logic`` (BAND_RESET, INTEGRAL_RESET, K_REF_RESET and DCO_GAIN_RESET), so a bench can start the logic in this mode with no SPI traffic.

The stored start reuses the full start's steps. START loads BAND and the gain, PREPARE computes K_DTC from the stored K_REF with the DTC parked, and ACQUIRE loads the integrator and realigns the accumulator from VPA and TDC in the gear that MODE names. From there the loop goes straight to LOCKED. No band step is measured, so band tracking takes the estimate of 3% of the channel, loaded at the end of the acquisition.

The synchronisers of FCW and MODE still restart from the reset parameters at RST_N, while the register block now keeps its values. A start on the first CKR edge would therefore have run on FCW_RESET and MODE_RESET, and the toggles' first values would have read as a load and a mode change. START now waits four CKR edges, takes FCW and MODE from the synchronisers and counts toggles as events only from then on. This adds 80 ns to every start. The 42 older cases of the logic bench still gave no failures with it (commit 95c2f2c).

Checks on commit 95c2f2c:

- ``tests/rtl/logic_tb.sv`` (stand-ins) starts one instance in the stored mode from parameters alone, with a zero bias wait and the 2 MHz gear named. DCO_EN rose one FREF cycle after BIAS_EN, and LOCK came at 3.01 us with no band search. An instance whose default stored values leave the channel out of reach fell back and locked at 16.73 us.
- ``tests/rtl/reset_tb.sv`` writes the stored values and MODE while RST_N alone is low. The start that followed locked 3.19 us after the release on the written band, and MODE and the stored values read back afterwards. POR_N then returned MODE and STORED_BAND to their reset values. No output was unknown at any time.
- The logic bench (model, stand-in tables, ``python3 -m funsync.logic_bench``) gave ``failures = 0`` over the 42 older cases and the seven stored ones, with ``unknown_outputs = 0``, in 150.5 CPU s. The stored cases and their start times are in the datasheet.

.. list-table:: ``make timing`` before and after the stored start (unplaced, unsized, ss_100C_1v60)
   :header-rows: 1

   * - Commit
     - Cells
     - Worst slack (ns)
     - Violating endpoints
   * - a39ed70 (before)
     - 35,523
     - -10.03
     - 198
   * - 95c2f2c (stored start)
     - 36,692
     - -8.67
     - 197

The worst path ends at the FINE pins in both. The 1,169 added cells are the stored, published and written registers, their read multiplexer and the control of the stored start. The cause of the better slack was not looked for.

The model at tt (``signoff sim signoff/funsync.toml model --corner tt --samples 0``, schematic tables from the same run) ran on an export of commit a39ed70 and on commit 95c2f2c:

.. list-table:: Model at tt before and after the stored start (schematic)
   :header-rows: 1

   * - Figure
     - a39ed70
     - 95c2f2c
   * - Lock time, worst of seven channels (µs)
     - 17.40
     - 17.52
   * - DTC gain error (%)
     - 0.0816
     - 0.1553
   * - DTC settling (µs)
     - 8.857
     - 8.876
   * - Worst spur (dBc)
     - -38.96
     - -38.36
   * - Model assertions
     - 0
     - 0
   * - CPU (minutes)
     - 9.87
     - 10.89

The worst channel is 12.004 in both. Each channel locked 0.04 to 0.32 µs later than before, of which 0.08 µs is the wait in START. The rest was not traced, and the DTC gain error and the spur moved within their limits. The stored mode itself is not run by the model bench.

Stored band steps, stored margin and loads of the word in use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four faults of the stored start and of channel loads were found in the logic bench (model, tt tables in ``tests/cases/model_tt``). Each now has a case of its own, which failed on commit 124fdfa and passes on commit a280140. The whole bench gave ``failures = 0`` and ``unknown_outputs = 0`` over 53 cases on a280140 (92.1 CPU s) and again on 22ef910 (82.5 CPU s), run one case at a time.

- A load during the stored start left band tracking without steps (``stored_load_ramp``). The steps were loaded only where the stored acquisition went to LOCKED, and the load's hop went through the gears instead, so ``step_up`` and ``step_down`` stayed 0. With a load of 15.75 during a stored start on 15.7 and the supply rising from +30 to +70 mV over 133 us, the step to band 9 left the integrator at 109.7 codes instead of moving it by about -64, and LOCK_LOST was set with the output on. START now loads the steps from the stored registers, so a hop keeps them. The case held lock through the ramp, with a step of -64.1 codes.
- The stored margin fired on a channel in reach (``stored_supply_40``). With the supply 40 mV above the stored lock, FINE passed 239 in the first cycles of the 4 MHz pull-in, and the start fell back and locked at 16.26 us. The margin is now the integrator at 112 codes from mid-scale, the limit of a hop's reach, and the case locked in 2.68 us with no band search. ``stored_fallback`` still falls back, 0.58 us after reset release.
- The 3% band-step estimate is 89 codes at 600 MHz with the gain a full start measures there, against a measured step of about 64 (``stored_relock_12.0``). After a full start on 12.0, a stored start from its values and a supply fall of 80 mV over 200 us, LOCK fell at the first tracking step for 134 cycles and LOCK_LOST was set. The stored registers now keep the two measured steps (STORED_STEP_UP and STORED_STEP_DOWN at 0x18 and 0x19, signed with 7 fractional bits, reset values STEP_UP_RESET and STEP_DOWN_RESET). The stored start used -64.2 and 65.4 codes and held lock through both steps. The logic bench gives its other stored cases the steps from the tables, and ``tests/rtl/reset_tb.sv`` writes them under RST_N and reads them back after the lock.
- A load of the FCW in use gated the output and relocked (``load_same``). A load is now ignored unless it changes the channel in use, which in integer-N is the integer part, or CAL_FAIL is set. A load that keeps the channel only takes the word, outside the control's priority chain, so that it takes no cycle from the sequence. The case checks a load of 15.7 in lock on 15.7, a load of the same word during the relock after a change into integer-N (relock 10.47 us after the MODE frame), and a load of 15.3 in integer-N on 15.0, which held lock and applied when integer-N was left. The first form of the fix also ignored the retry after a failed calibration, which ``no_calibration`` now checks. On commit 22ef910 a load of the same word there cleared CAL_FAIL 0.62 us after its frame.

The band-step estimate is now formed only in the gain measurement. Synthesis (``make synth``) counted 38,207 cells on commit a280140 and 38,127 on 22ef910, against 37,647 on commit 124fdfa, for the two stored steps with their written and published copies and the read multiplexer. ``make timing`` (unplaced, unsized, ss_100C_1v60) gave 37,235 cells, -9.46 ns of worst slack and 204 violating endpoints on commit cdae504, against 36,638 cells, -10.58 ns and 216 on an export of 124fdfa. The worst path ends at the FINE pins in both, and the cause of the better slack was not looked for.

Stored pull-in with the output register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With FINE from the output register and the 4 MHz gear at α = 5/16, the ``loop`` bench no longer held 20 cycles. On commit 3a2a51e (the new fine bank, ``signoff sim`` of the ``loop`` bench, schematic) it held 15, 17 and 19 cycles at tt, slow and fast, from 0.308, 0.338 and 0.292 period at the moved edge. Two things cost the cycles:

- The loop closed only near cycles 8 to 10, after START's four-cycle configuration wait, PREPARE and the first ACQUIRE cycle, although the search had aligned earlier at tt and slow. Until then the DCO ran on the integer part of the stored FINE, and the phase drifted by up to 0.056 period before the move.
- The pull-in ran at 0.2 period times α, about 0.06 period a cycle. FINE moves 1.15 to 1.4 cycles after a reading, so after the first reading back inside the TDC's range the phase still moves by one more full-scale step. With the range's edge about three stages from the lock point, that step carried the phase through zero by 0.05 to 0.08 period (commits 2abc5fb and 3a2a51e), and the linear loop then took it back slowly.

The stored start now changes in three ways (commit c8e7073):

- On its own channel the loop closes at the search's alignment. The filter loads the stored integrator at the hit, runs in START and PREPARE with the stored gain and the full 4 MHz gear, and PREPARE no longer reloads it.
- In the acquisition of a stored start the first three full-scale readings of a run take 0.3 period and later ones 0.15, so the bulk of a large error goes at about 0.09 period a cycle and the last step before the range is small enough not to carry the phase past the 5% band.
- The first reading back inside the range takes twice its error less 1.25 times the full-scale error, with the integrator held, which stops the phase near zero. Only the first run of a stored start is boosted, because a boosted return from an overshoot limit-cycled in a phase-only sweep with narrow TDC stages and high loop gain.

Cold starts keep their rules, and the stored rules end with the acquisition.

Attempts in ``tests/rtl/loop_tb.sv`` (stand-ins, move at cycle 13, start phases 1.0 to 2.2 ns), each after the first with the early closure and a brake of twice the reading less the full-scale error:

.. list-table::
   :header-rows: 1

   * - Full-scale error in the stored acquisition
     - TDC stages (ps)
     - Cycles held
   * - 0.2 period (commit 3a2a51e, no brake, default start)
     - 25
     - 15
   * - 0.2 period
     - 25 to 40
     - 17 to 19, with the range reached only at cycle 18 or 19
   * - 0.25 period
     - 25 to 40
     - 16 to 20
   * - 0.3 period
     - 25 to 40
     - 19 to 21
   * - 0.3 for two readings, then 0.2
     - 24.6 to 49
     - 18 to 20
   * - 0.3 for three readings, then 0.15, brake at 1.25 times (commit c8e7073)
     - 24.6 to 49
     - 20 to 21

With 20 ps stages the search can end after a move at cycle 13, and those runs are not counted.

A phase-only sweep of the same rules (gain within 5%, 1.15 to 1.4 cycles of delay, the three corners' stages, a residual frequency error of 0.005 period a cycle, not kept in the project) agreed on the order but not on every margin. It also showed that closing the loop late, near cycle 11, costs most of the gain.

The transistor runs of commit c8e7073 (``signoff sim`` of the ``loop`` bench, schematic, move at cycle 13) held 20, 20 and 21 cycles at tt, slow and fast, from 0.325, 0.332 and 0.304 period at the moved edge, in 17.2, 17.0 and 20.4 CPU minutes. The phase reached 0.038, 0.048 and -0.021 period at cycle 18, so tt and slow held with no cycle to spare. Before the move the phase stayed within 0.013 period at fast, but at tt and slow it still reached 0.035 and -0.055 period after the early closure while the integrator took up the stored code's error, so the move read 0.33 there.

The search aligns on a reading no later than cycle 11 for stages of 21 ps or more, and the smallest stage of the three corners is 24.6 ps at fast, so the bench now moves the reference edges at cycle 12 (commit ccedb73). In ``tests/rtl/loop_tb.sv`` every start phase then read 0.297 to 0.329 period at the moved edge and held 21 or 22 cycles with stages of 24.6 to 49 ps, and 20 to 22 cycles with 21 and 22 ps. The bench's checks are unchanged: 0.05 period, at least 0.25 period at the moved edge and 20 held cycles of 38.

Fine bank and held plates
-------------------------

The landed fine bank had four binary MOS bits and four binary MIM bits. At tt its bits weighed 1, 1.90, 3.68, 6.90, 14.79, 29.14, 57.97 and 114.21 LSB, so FINE 127 to 128 raised the frequency by 1.17 LSB, and the sigma-delta's dither across that code made the loop locally unstable. The off units of both banks also left their plates floating. A floating plate crept up for 300 to 400 ns after it was cut off, so the frequency at a fixed code moved by 0.2 to 0.25% at slow and depended on earlier codes.

The fine bank is now made of NMOS gates alone, all at 0.5 um length, on R3:

- Bits 0 to 3 weigh 1, 8, 16 and 32 units, where a unit is 0.03 um of gate width. Bits 0 and 1 each switch one gate on and a minimum gate off, because they are narrower than a minimum gate.
- FINE7 to FINE4 drive a thermometer decoder of kit cells inside the cell, and each of its 15 outputs switches one gate of 64 units (1.92 um). The port stays FINE[7:0].
- Every carry therefore moves 7 units, against a mean step of about 4 units, so a carry lowers the frequency by about 1.75 mean steps in the middle of the bank, and a step with no carry by about 0.25.
- Each gate's source and drain are driven by an inverter of about one minimum inverter per 0.5 fF of gate.

An off gate loads R3 with its overlap and fringe capacitance, about 1.2 fF/um, whatever the code. The driver's junctions sit on the gate's source and drain, which the driver holds at a rail, so they do not load R3. The bank is therefore kept no wider than the plan needs, about 3.4 band steps at slow, where the range is least.

The coarse bank keeps its MIM units. Each of their plates has a keeper, a 0.42/0.5 um NMOS that mirrors a diode on VK and sinks about 0.5 uA, so an off plate settles within a few cycles.

We tried the following on the way (schematic, runs outside the repository on this branch unless a commit is named). Steps are in mean steps of the bank (LSB), read in one run through all 256 codes at 20 ps steps, which scatter by about 0.3 LSB.

- Fifteen MIM thermometer units of 1.35 um with the four MOS bits at 1, 2.1, 4.2 and 8.4 minimum gates (tt, band 8): the upper carries came out at about 3.6 LSB and the bank's mean step at 0.40 MHz. Units of 1.28 um gave 2.2 to 2.8 LSB at tt but 3.8 to 6.3 LSB at slow, where the MOS bits' ratios had moved.
- MOS bits made of one wide and one minimum gate each, so that the gate ends cancel, at 1, 4, 8 and 16 times bit 0, with MIM units of 1.31 um: the upper carries were 0.7 to 1.3 LSB at tt, 2.6 to 3.5 at slow and -2.3 to -4.7 at fast. A MIM unit was 1.23 times bits 0 to 3 together at slow and 0.79 times at fast, so no MIM size holds every carry above 1 LSB at all three corners.
- The same bank with minimum-length MOS thermometer units (8.42 um each): every carry stayed above 0.7 LSB at slow and fast in the noisy reading, but the gates keep 0.8 fF/um when off, and band 2 at slow fell from 802 to 652 MHz. At 0.5 um length and with the minimum gates kept (2.64 um units) the slow corner's highest band reached only 748 MHz. Without the minimum gates, which a 0.5 um gate does not need because its change between on and off grows with its width alone (within 0.03 fF at every corner), the bank above landed.
- The keepers first sank 0.1 uA from a diode twice their width. A 14 ns reading of one code still fell by 2.1 LSB over the first 80 ns at tt. With 0.5 uA keepers on a diode of their own size the frequency at a fixed code still fell by 0.27% from cycle 12 to 500 ns at slow (band 2, fine 134, 10 ps steps). A diode ten keepers wide, fed about 5 uA, holds their gate node VK against the load of about 100 keeper gates, and the same reading fell by 0.06%, all of it within the first 50 ns. Keepers of 1 uA gave 0.04%, so the keepers' strength is not what remains.

The dco bench now also steps the band nearest 785 MHz through all 256 fine codes in one run, each code held for 2.5 ns and 6.5 periods of the band's fine-255 run and read over five cycles at 10 ps steps, and prints the smallest frequency drop over every carry (code 2k-1 to 2k) in mean steps of the bank as ``fine_carry_min_lsb``. The row ``fine_carry`` in ``signoff/funsync.toml`` holds it to at least 1 LSB. The figures below come from ``signoff sim`` of the bench at each corner on commit 103ef17 (schematic). The reruns at -40 °C that ``--corner`` adds were stopped, the one at slow after its band sweep, which gives the last row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Smallest carry step (``fine_carry_min_lsb``), at code
     - ≥ 1
     - 1.199, 248
     - 1.259, 248
     - 1.211, 208
   * - Mean fine step over the scanned band (MHz)
     -
     - 0.430
     - 0.425
     - 0.396
   * - The same scaled to 800 MHz (MHz)
     - ≤ 0.5
     - 0.442
     - 0.471
     - 0.410
   * - Fine range of the scanned band (band steps)
     - ≥ 3
     - 4.20
     - 3.43
     - 5.36
   * - Band nearest 785 MHz at fine 128 and its frequency (MHz)
     -
     - 3, 788.5
     - 0, 760.2
     - 9, 786.4
   * - Lowest band frequency, fine 255 (MHz)
     - ≤ 600
     - 411.0
     - 331.0
     - 507.1
   * - Highest band frequency, fine 0 (MHz)
     - ≥ 800
     - 938.9
     - 822.4
     - 1064.6
   * - Least band overlap (%)
     - ≥ 20
     - 311.6
     - 242.6
     - 418.3
   * - Ceiling (MHz)
     - ≤ 1500
     - 938.9
     - 822.4
     - 1064.6
   * - The highest band at -40 °C (MHz)
     - ≥ 800
     -
     - **616.6**
     -

- Every carry steps down by at least 1.2 LSB, and the smallest carries sit near the top of the bank, where the frequency is lowest and a step of one gate moves it least. The mean step scales with the square of the frequency, so the table scales it from the band's fine-128 frequency.
- The bench took 869, 865 and 880 CPU s at tt, slow and fast, with three to six other ngspice runs sharing the machine.
- At slow 800 MHz now lies at fine code 42 of band 0 (code 21 before), well clear of the band tracking's margin of 16 codes. At tt and fast 785 MHz lies in bands 3 and 9.
- A step with no carry moves the frequency by 0.26 to 0.28 LSB on average, with a spread of 0.04 to 0.09 LSB between codes. At fast one such step read backwards, -0.19 LSB from code 136 to 137, against at least 0.07 everywhere else. The short deck below, run on codes 127 to 140 of band 9 at fast, read that step at +0.40 LSB and the next carry at 1.64 against the bench's 2.17, so the bench misread code 137 by about 0.5 LSB. Elsewhere in that range the two agree within 0.15 LSB, which is the bench's real scatter at 10 ps.

The narrower bank came from a short deck of 36 codes (0, 255, and the carries at 2, 16, 128, 184 and 200 to 254, each held 12 ns and read like the bench), at band 0 under the headers that ``signoff sim`` writes for each corner (schematic, outside the repository). At slow it reads the same as the bench to 0.1 MHz on the same cell.

.. list-table:: Short deck at band 0, tt, slow and fast
   :header-rows: 1

   * - Bank
     - Top (MHz)
     - Smallest carry (LSB, code)
     - Fine range (band steps)
   * - 1, 4.5, 9, 18 and 37 units of 0.06 um
     - 920.7, 809.1, 1041.2
     - 1.009 (216), 1.034 (248), 0.482 (242)
     - 4.59, 3.87, 5.51
   * - 1, 8, 16, 32 and 64 units of 0.03 um (commit 103ef17)
     - 937.2, 821.8, 1061.3
     - 1.242 (248), 1.251 (248), 1.137 (248)
     - 4.17, 3.51, 5.02

- The wider carries (7 units against 3.5 and 4.5) lift the smallest carry by about 20%, because the mean step grows with them and the no-carry step shrinks to about a quarter of it. The bank is 13% narrower in gate width, which gave back only 1.6 to 1.9% of the top, because the ring's own nodes carry most of R3's load.
- The first bank's figures at tt and fast (831.6 and 857.8 MHz at the top, 0.978 LSB at code 248 at fast, the deck run by hand) do not reproduce. The short deck gives 920.7 and 1041.2 MHz for that cell under the same headers, and agrees with ``signoff sim`` on the new bank (937.2 against 938.9 MHz at tt, 1061.3 against 1064.6 at fast). The model at tt on commit 638279f also fitted that bank up to 922.4 MHz. Only the slow figures of the first bank stand.

- The drift bench (``make drift``) now also holds one code (fine 134 at the band nearest 800 MHz) for 500 ns at the corner's own temperature and supply and prints the largest change from 50 ns on (``hold_drift_pct``) and the change from cycle 12 (``hold_start_pct``). The same reading, run alone at slow (schematic, 10 ps steps), gave 0.215% and 0.213% on the landed bank (band 3, fine 134), and 0.0006% and -0.065% on this one (band 0, fine 134). The plates now hold from 50 ns on, and the first 50 ns after enable are the keepers' gate node and the plates settling from the operating point. ``make drift`` itself was not run.
- On the first bank, the committed bench holds each code for 2.5 ns and 6.5 periods of the band's fine-255 run, so the reading stays inside its code on slow bands, where the 11 ns hold let the reading at slow and -40 °C (557 MHz) run into the next code. On commit 638279f ``signoff sim`` at slow gave 1.063 LSB at code 248 against 1.065 with the 11 ns hold, and the same band figures (924 CPU s).
- On the first bank, the model at tt (``signoff sim`` of the ``model`` bench with no mismatch samples, commit 638279f, schematic tables) fitted the DCO table from 403.4 to 922.4 MHz with a misfit of -0.365% at band 16, fine 128, and a pushing of 0.536 GHz/V. It locked in 17.22 us, with a DTC gain error of 0.106%, settling in 8.88 us, a worst spur of -38.38 dBc, 80.17 ps of jitter (87 ps before) and no failed assertion, in 6.48 CPU minutes. The whole loop on transistors was not run on this bank.
- On the narrower bank (commit 103ef17, same command) the model at tt fitted the DCO table from 411.3 to 938.9 MHz with a misfit of -0.297% at band 16, fine 128, and a pushing of 0.548 GHz/V. It locked in 17.1 us, with a DTC gain error of 0.218%, settling in 9.335 us, a worst spur of -38.73 dBc, 84.44 ps of jitter and no failed assertion, in 7.96 CPU minutes. The whole loop on transistors, ``make drift`` and ``make crossings`` were not run on this bank.
- ``tests/faults/dco_band_swap.patch`` still applies to the new cell (its last context line follows the new fine bank comment). On a copy at slow, the band sweep of the bench alone (the scan left out, schematic) gave a least band overlap of -100% at bands 15 and 16, so ``band_overlap`` still fails under it.
- On commit 103ef17 the patch still applies, and the same check at slow (the scan left out, overlap read from the sweep file) again gave -100% at bands 15 and 16.
- The loop bench's DCO presets (``funsync/loop.py``) take a parabola through fine codes 64, 128 and 192 and then a secant over 16 codes around the estimate. The new bank falls steadily through every code, so neither needed a change, and a secant of 16 codes always spans one upper-bit carry and the average of the lower ones.
- The scan costs most of the bench: 889 to 952 CPU s a corner on the first bank, with two runs sharing the machine, against the 3 CPU minutes that the sign-off time budget gives the dco bench. The bench also runs at -40 °C for ``band_high_cold``, in the band-swap fault's reruns and at the crossings, none of which reads the scan.
- We tried two cheaper scans on the short deck at slow on commit 103ef17, against the same deck at 10 ps (137 CPU s). At 20 ps steps (86 s) the carries moved by up to 0.2 LSB (code 242 from 1.387 to 1.188, code 254 from 1.385 to 1.551). At 10 ps with a 1 ns settle, four cycles read and a 7.5 ns hold (107 s) the smallest carry moved by 0.02 LSB but the unit carries by up to 0.1 LSB (code 128 from 1.765 to 1.667), so the larger code changes had not settled. Both steps at 20 ps with the shorter hold misread two codes. The bench keeps its 10 ps scan. A bench of its own for the scan, with a short band search, would leave it out of the four dco runs of a sign-off that never read it (slow at -40 °C and the fault's three reruns), but not cut the three that do.

Crossings
---------

Each block's shortest bench ran once outside CI at four crossings of the specification's ranges that the sign-off corners leave out (``make crossings`` on commit 4494d37, schematic, ``benches/crossings.toml``). The ``presets`` entry is the ``loop`` bench's block runs alone (DCO survey, DTC gain, TDC transfer). The ``snapshot`` and ``dtc`` benches were not run there, because each takes 1000 to 2200 CPU s a corner.

.. list-table:: Block benches at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - Bias start (us)
     - Counter errors
     - Output pulse (%)
     - DCO low / high (MHz)
     - Presets
   * - ss, 1.71 V, -40 C, high R and C
     - 0.090
     - 1 (at 1.5 GHz)
     - 47.1
     - 238 / 744
     - 785 MHz out of reach
   * - ff, 1.71 V, 125 C, low R and C
     - 0.033
     - 0
     - 48.3
     - 590 / 1246
     - found
   * - ff, 1.89 V, -40 C, high R and C
     - 0.033
     - 0
     - 48.1
     - 277 / 962
     - band 2, fine 90.1
   * - ss, 1.71 V, 125 C, low R and C
     - 0.037
     - 0
     - 48.6
     - 517 / 1059
     - found

Two cases failed, both at slow devices and high-resistance passives when cold:

- The DCO tops out at 744 MHz, short of 800 MHz. The bias cell's current falls to 25 uA there (75 uA with low-resistance passives), because a resistor-defined reference scales with 1/R and the starved ring slows further with the higher threshold. The row ``band_high_cold`` in ``signoff/funsync.toml`` holds the case at the slow corner at -40 C, and the starving-current trim below mends it.
- The counter's first word after reset release settled to 1.52 V at the falling edge that samples it (1.5 GHz, 304 ps after the rising edge, against 261 ps for every later word), one error against the bench's 10% band. The DCO reaches only 744 MHz at this crossing, so 1.5 GHz never clocks the counter there, and the words at 600 and 800 MHz are clean. The case is listed in the pending list and not kept as a row.

Starving-current trim
---------------------

With the gate fine bank the bands missed 600 to 800 MHz at three crossings of the supply and temperature range (``signoff sim`` of the dco bench on commit df2ceb9, schematic). Band 0 at fine code 0 reached only 616.6 MHz with slow devices and high-resistance passives at 1.71 V and -40 C, and 729.2 MHz with typical devices at 1.71 V and -40 C. Band 31 at fine code 255 stayed at 637.3 MHz with fast devices and low-resistance passives at 1.89 V and 125 C. The cause is the beta multiplier, whose current runs from 26 uA at the first crossing to 86 uA at the last, while the ring's own speed moves the same way.

A scratch deck, not kept, fed the dco from a second diode whose PMOS mirror was swept from 0.5 to 3 times the core current (schematic, on the bias and dco of commit 0618fb6). The lightly starved ring gains much less frequency than current:

- At ss, 1.71 V, -40 C band 0 at fine 0 went from 409 to 872 MHz, but from 617 to 803 MHz for twice the current, about a third as much frequency as current.
- At ff, 1.89 V, 125 C band 31 at fine 255 fell from 638 to 521 MHz at half the current, and the top of band 0 was 1391 MHz at three times the current.

The bias therefore has an output diode of the same unit as the core diode, fed by (TRIM + 1) half units of the core current through equal switched PMOS legs. TRIM resets to 1, the core current, so that a single step down halves the current, which is all the hot fast crossing needs, and six steps up reach four times it for the cold slow one. The band search steps TRIM when it ends on band 0 still slow or band 31 still fast at FINE 128 (see the datasheet, Bias trim). At TRIM 1 the frequencies came out 0.3 to 1.6% below those of the bias before the trim, from the switch in series with each leg and the second diode (band 0 at fine 0 read 607 MHz against 617 MHz at ss, 1.71 V, -40 C, and 720 against 729 MHz at tt, 1.71 V, -40 C, in the same scratch deck).

The dco bench steps TRIM as a search for channels at 600 and 800 MHz would, sweeps the band plan at every code between, and runs the fine scan at the code a search for 785 MHz leaves. ``make dco-crossings`` on commit 667ec51 gave the table in the datasheet (Oscillator banks). Three findings from that run are in the pending list:

- At tt, 1.71 V, 125 C the fine scan stopped at 2.0 us on a time step too small at the enable source, so the codes above 170 kept the last reading. The band plans of that run had finished.
- At ss, 1.89 V, -40 C the fine scan at TRIM 2 stepped 0.61 mean steps at the carry into code 196, against the 1 LSB that the row ``fine_carry`` asks at the sign-off corners.
- At the slow corner the fine scan now runs at TRIM 2, and its least carry step is 1.01 mean steps (code 214), against 1.26 at TRIM 1 before.

Sign-off time
-------------

Sign-off starts its runs in the order of the locked rows, one core each, so the three whole-loop runs and the three snapshot runs start first and the block benches fill the other cores. Every bench has a CPU ceiling at its worst corner, counted in a full sign-off run where eight runs share the machine: ``loop`` 35 minutes, ``dtc`` and ``snapshot`` 10, ``dco`` 3, and ``vpa``, ``outbuf`` and ``bias`` 2. The attempts below ran on this machine while four to eight other ngspice runs shared it, which made a run about 1.7 to 2.4 times slower than the same run alone (the ``vpa`` bench took 63 s alone and 140 s shared). Figures are from the schematic.

.. list-table:: Attempts, CPU seconds at tt, slow and fast on a shared machine
   :header-rows: 1

   * - Bench
     - Change
     - tt
     - slow
     - fast
     - Kept
   * - ``loop``
     - Landed: 50 cycles, ten ngspice processes of block runs, default tolerances (earlier timing)
     - 2880
     -
     - 3780
     -
   * - ``loop`` block runs
     - One process for each search, codes set by ``alter``
     -
     -
     - 596
     - no
   * - ``loop`` block runs
     - Codes stepped within one run, TDC transfer in 18 cycles
     -
     - 370
     - 443
     - no (0.16% frequency error)
   * - ``loop`` block runs
     - Every setting from its own operating point, TDC transfer in 12 cycles of seven CKV periods
     - 309
     - 306
     - 361
     - yes
   * - ``loop``
     - 28 cycles, pull-in at full scale, codes stepped within one run, relative tolerance 2e-3
     - 1903 (21 held)
     - 1633 (16 held)
     - 2144 (19 held)
     - no
   * - ``loop``
     - 32 cycles, fresh presets, relative tolerance 2e-3 and charge tolerance 1e-13
     - 1570 (25 held)
     - 1415 (21 held)
     - 1892 (25 held)
     - no (tolerances)
   * - ``dtc``
     - Landed
     - 2360
     - 2171
     - 2320
     -
   * - ``dtc``
     - KLU
     - 1909
     - 1769
     - 1935
     - yes
   * - ``dtc``
     - Reference at 10 ns, 40 codes (tt)
     - 12% less
     -
     -
     - no (code 0 moved 7.6 ps)
   * - ``dtc``
     - Charge tolerance 1e-15, 40 codes (tt)
     - 30% fewer iterations
     -
     -
     - no (delays moved up to 6.3 ps, range 5.6 ps)
   * - ``dtc``
     - ``method=gear``, 60 codes (tt)
     - 58% more
     -
     -
     - no (delays +3.8 ps, range -16 ps)
   * - ``dtc``
     - ``itl4`` 40, or ``abstol`` 1e-10 with ``vntol`` 1e-5, 60 codes (tt)
     - 0 to 3% less
     -
     -
     - no (the 30% rejected points are truncation rejections)
   * - ``dtc``
     - Code sweep in Gray order, 60 codes (tt)
     - 1.5% fewer iterations
     -
     -
     - no
   * - ``dtc``
     - Relative tolerance 1e-3 or charge tolerance 5e-16, 60 codes (tt)
     - 17 to 20% less
     -
     -
     - no (window INL +0.7 to +1.0 ps)
   * - ``dtc``
     - Reference pulse of 1.5 ns, so the untimed edge trails the timed one, 60 codes (tt)
     - 9% less
     -
     -
     - no (delays -4.6 ps, range +8 ps)
   * - ``dtc``
     - Relative tolerance 3e-4 with charge tolerance 1e-15, whole sweep
     -
     - 1008 (4% fewer iterations)
     -
     - no (INL 3.62 to 4.59 ps)
   * - ``dtc``
     - Code change once a period, 8 ns after the reference edge as in the loop, and a sweep from code 0 to 8 codes past the span of one 800 MHz period at the corner
     - 1468
     - 948
     - 2160
     - yes
   * - ``snapshot``
     - Landed
     - 2268
     - 2070
     - 2725
     -
   * - ``snapshot``
     - Seven CKV periods a reference cycle, four of them high
     - 1942
     - 1649
     - 2426
     - yes
   * - ``snapshot``
     - ``method=gear``, ``trtol`` 20, smooth sources, ``vntol``, ``abstol``, ``itl4`` (tt, 100 ns)
     - 3% to 35% less
     -
     -
     - no (CKVS or CKR moved 9 to 72 ps, or no gain)
   * - ``snapshot``
     - ``abstol`` 1e-10, with or without ``vntol`` 1e-5, or ``itl4`` 25, 20 cycles at 800 MHz (fast)
     -
     -
     - 0 to 1% fewer iterations
     - no (Newton never reaches its limit, every rejection is a truncation rejection)
   * - ``snapshot``
     - Largest step 50 ps, ``trtol`` 10, ``xmu`` 0.4, or ``method=gear`` with ``trtol`` 14, 20 cycles at 800 MHz (fast)
     -
     -
     - 2% more to 14% more
     - no (edges moved 12 to 43 ps)
   * - ``snapshot``
     - CKV from a smooth source without breakpoints, 20 cycles at 800 MHz (fast)
     -
     -
     - 16% less
     - no (CKV misplaced by up to 40 ps, CKR moved 78 ps)
   * - ``snapshot``
     - Six CKV periods a reference cycle, 3.625 of them high
     - 1879
     - 1696
     - 2403
     - yes (12% fewer iterations)
   * - ``snapshot``
     - 10 ps steps only within a fine window around the gate threshold, at most 100 ps elsewhere, 70 cycles
     - 418
     - 514
     - 494
     - yes (25% of the iterations)
   * - ``snapshot``
     - As above, with 20 ps steps from the fine window to about 500 ps over the middle TDC codes, 800 MHz sweep only
     - 337
     -
     - 417
     - no (25% more iterations than the kept sweep at 800 MHz)
   * - ``dco``
     - Landed
     - 452
     - 384
     - 489
     -
   * - ``dco``
     - Codes set by ``alter``, runs sized from the band before, six cycles at 40 steps
     - 144
     - 132
     - 147
     - yes
   * - ``vpa``
     - One counter a run, each as long as its count and wrap
     - 37 (141 before)
     - 40 (143)
     - 37 (137)
     - yes
   * - ``outbuf``
     - Narrowest pulse in a post script
     - 21 (65 before)
     - 21 (63)
     - 23 (48)
     - yes

   * - ``loop``
     - 36 cycles, start lag 0.45, default tolerances (sign-off run of 2540464)
     - 2624 (28 held)
     - 2240 (25 held)
     - 3020 (21 held)
     - replaced
   * - ``loop``
     - ``set xtrtol=7``, 120 ns piece of the deck
     -
     -
     - 264 (432 before)
     - yes
   * - ``loop``
     - Largest step 40 ps instead of 25 ps, 120 ns piece of the deck
     -
     -
     - 337 (366 before)
     - no (twice the rejected points)
   * - ``loop``
     - 36 cycles with ``xtrtol``
     -
     -
     - 2172 (20 held)
     - no (presets)
   * - ``loop``
     - 30 cycles, ``xtrtol``, presets from the local secant
     - 1726 (25 held)
     - 1615 (13 held)
     - 2033 (24 held)
     - no (slow)
   * - ``loop``
     - The same deck and presets with KI = KP·α/2, 30 cycles
     - 25 held
     - 15 held
     - 24 held
     - yes
   * - ``loop``
     - 38 cycles, ``xtrtol``, local secant, KI = KP·α/2 (the sign-off run below)
     - 1912 (33 held)
     - 1843 (32 held)
     - 2286 (32 held)
     - yes
   * - ``dtc``
     - Sweep of more than 160 codes in two runs side by side, each later run repeating one code (the sign-off run below)
     - 1729
     - 1030
     - 1986
     - yes (wall time halved at tt and fast)
   * - ``dtc``
     - Tight tolerances only from 0.5 ns before each reference edge to 7.5 ns after it, whole sweep
     -
     - 709 (40% fewer iterations)
     -
     - inside the segment run
   * - ``dtc``
     - Codes 0 to 63 and three codes of each later segment, alone, tight windows
     - 345
     - 292
     - 439
     - yes below 85 °C (INL 3.61 ps at slow)
   * - ``dtc``
     - The same codes timed within every code in sweep order
     - 792
     - 460
     -
     - yes at 85 °C and above

The loop rows come from the loop script run by ``signoff sim`` at one corner at a time: the block-run rows without a cycle count from working versions before commit 14ee00c, the 28-cycle row from 14ee00c, the 32-cycle row and the kept block runs from 76f08af, and the first 36-cycle row from the sign-off run of 2540464 (its block runs took 304, 288 and 356 s there). The rows after it ran the loop script or its deck outside sign-off with sign-off's header and netlist, the two 120 ns pieces of ``xtrtol`` without sign-off's ngspice settings, and the last row is the sign-off run below. The ``dtc`` and ``snapshot`` rows come from single-corner ``signoff sim`` runs or pieces of their decks while the machine was shared, the side-by-side ``dtc`` row from the sign-off run below, and the three ``dtc`` rows after it from the runs under dtc above (commits 08db3cc and 80817e4 and working versions on the way). The landed loop times are from an earlier session's own notes.

The last two ``snapshot`` rows are single-corner ``signoff sim`` runs while four to six other runs shared the machine, the kept row with the deck and post script of commit 1d66b20. It gives ngspice's own elapsed time on one full core at tt and fast and the sampled CPU time at slow (518 s elapsed). The 20 ps variant was a working change of that deck, run while the machine was busier and stopped after its 800 MHz sweep. Newton iterations are the steadier measure. The kept sweep took 114,500, 101,000 and 142,900 at tt, slow and fast, against 453,000, 402,100 and 557,100 in the clean-clone run of 84f173d. The loop deck's ``set xtrtol=7`` does nothing here, because ngspice tightens ``trtol`` only for XSPICE devices and this deck has none (its log has no such note). KLU was already on.

The CPU time of every bench in one run, the clean-clone ``.ci/run`` of commit aebb736 with an empty HOME, comes from each bench's own count where it prints one (``cpu_minutes`` of the ``loop`` and ``model`` benches and ``cpu_s`` of the ``dtc`` bench, from the operating system's accounting of their runs) and otherwise from sampling ``/proc`` every two seconds for each ngspice process in the run's folders. Eight to ten runs shared the eight cores for most of it. The whole run took 3999 s and ended in SIGNOFF FAIL, because the fault ``dtc_fine_msb`` guards ``frac_spur``, which already misses at slow without it. The fault now stands in ``signoff/pending`` until that row is met.

.. list-table:: CPU seconds in the sign-off run of commit aebb736, schematic
   :header-rows: 1

   * - Bench
     - Ceiling
     - tt
     - slow
     - fast
   * - ``loop`` (block runs and whole loop)
     - 2100
     - 2048
     - 1957
     - 2065
   * - ``model`` (block runs, model and, at tt, the noise budget)
     - 480
     - 658
     - 463
     - 520
   * - ``model``, each of five mismatch samples at tt
     - 480
     - 509 to 526 (three whole runs)
     -
     -
   * - ``snapshot``
     - 600
     - 2090
     - 1838
     - 2381
   * - ``dtc`` (two runs side by side at tt and fast)
     - 600
     - 1565
     - 1032
     - 2201
   * - ``dco``, and at slow also at -40 °C
     - 180
     - 165
     - 162 and 157
     - 178
   * - ``dco`` under the band-swap fault
     - 180
     - 544 for the three corners
     -
     -
   * - ``model`` under the fine-bank fault
     - 480
     - 750 for the three corners, each stopped at its DTC table
     -
     -
   * - ``vpa``
     - 120
     - 42
     - 43
     - 44
   * - ``bias``
     - 120
     - under 2
     - under 2
     - under 2
   * - ``logic`` (no corner)
     - 120
     - about 30
     -
     -

The ``snapshot`` bench with the fine window (commit 72f6301, whose deck and post script are those of 1d66b20) ran once more at tt and fast in single-corner ``signoff sim`` runs, with CPU time sampled from ``/proc`` every two seconds while seven to ten other processes shared the eight cores. The slow run is the one in the attempts above. Its figures are from the schematic.

.. list-table:: CPU seconds and count margin of the ``snapshot`` bench at commit 72f6301, schematic
   :header-rows: 1

   * - Corner
     - CPU s, sign-off run of aebb736
     - CPU s now
     - ``count_margin_ps``
     - ``errors``
   * - tt
     - 2090
     - 557 (418 with fewer runs sharing)
     - 509.7
     - 0
   * - slow
     - 1838
     - 514
     - 449.6
     - 0
   * - fast
     - 2381
     - 652 (494 with fewer runs sharing)
     - 555.2
     - 0

The model runs of the other two mismatch samples stopped at their DTC table (316 and 264 s by sampling).

The ``outbuf`` bench has no row, so sign-off does not run it (21 to 23 s on its own).

A second clean-clone ``.ci/run`` at commit 0067d55, which only moves code within the ``dtc`` scripts, passed in 2727 s with the same figures for every row. Its own counts gave the ``loop`` bench 1991, 1906 and 2297 s and the ``dtc`` bench 1480, 943 and 2241 s at tt, slow and fast, so a run's CPU time varies by about 10% with how the runs happen to overlap.

The clean-clone ``.ci/run`` of commit 84f173d (empty HOME, ``CI=true``) on this machine took 5472 s and ended in SIGNOFF OPEN, with the rows of the specification taking 4134 s of it. The benches' own counts gave the ``loop`` bench 1997, 1958 and 2043 CPU s at tt, slow and fast, the ``model`` bench 708, 551 and 609 s and 558 to 695 s a mismatch sample, the ``dtc`` bench 1815, 1121 and 2471 s and the ``logic`` bench 108 s. The model runs grew by about three minutes each with the 501 us spur records, and as the eight model runs start ahead of the snapshot runs, the snapshot bench at fast started 24 minutes into the run and ended the rows.

The ``loop`` bench is now inside its ceiling at every corner, the fast corner with under 2% to spare after its run was cut to 30 cycles. The ``dco``, ``vpa``, ``bias`` and ``logic`` benches are inside theirs. The ``dtc`` bench stayed 1.7 to 4 times over. It is bound by time points, not by simulated time, and no solver setting cut it without moving the edges it measures (the attempts above). The ``snapshot`` bench now takes a quarter of its former Newton iterations and 514 to 652 CPU s, within a third of its former time at every corner, but over its 600 s ceiling at fast when seven or more other runs share the machine (652 s, against 494 s with fewer). The ``model`` bench is up to 37% over, mostly in its DTC table (200 to 270 s) and, at tt, the noise budget (about 110 s). The run no longer fits the hour. The eleven model runs start ahead of the snapshot runs, because their rows come first in the locked file, so the snapshot bench at fast ended about 55 minutes in, and the faults (693 s) run only after every row. These budgets and the CI time stand in ``signoff/pending``.

Since then the ``dtc`` bench reads its codes in segments with tight tolerances only around the timed edges (under dtc above). On commit 80817e4 it took 365, 460 and 439 CPU s at tt, slow and fast in single-corner ``signoff sim`` runs on the shared machine, against 1583, 750 and 2194 s for the sweep on the same machine that day. Its count in a clean-clone run is still to come.

The clean-clone ``.ci/run`` of commit 1fca52e (empty HOME, ``CI=true``) on the same machine took 3382 s and ended in SIGNOFF OPEN with exit 0: 2094 s for the rows, 1283 s for the three faults, all caught, and the tests. Its figures equal those of 84f173d apart from the DTC's INL, since the logic does what it did. The table gives every bench's CPU time in that run, from the bench's own count where it prints one (``cpu_minutes`` of ``loop`` and ``model``, ``cpu_s`` of ``dtc``, ``cpu_seconds`` of ``logic``) and otherwise from ngspice's own elapsed time, summed over a bench's decks, which on a shared machine is at least the CPU time. The budgets are the plan's, counted on this machine: the dtc and snapshot benches at a third of their landed CPU at the worst corner (2471 and 2381 s), a model run at a third of the loop run, and the loop in reference cycles.

.. list-table:: CPU seconds in the clean-clone run of commit 1fca52e, schematic
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Budget
   * - ``loop``
     - 1982 (38 cycles)
     - 1916 (38 cycles)
     - 1972 (30 cycles)
     - 30 reference cycles
   * - ``model``
     - 873
     - 698
     - 754
     - 661 (a third of the loop run)
   * - ``model``, mismatch samples 1 to 5
     - 728, 721, 743, 746, 725
     -
     -
     - 661
   * - ``dtc``
     - 280
     - 386
     - 351
     - 824
   * - ``snapshot``
     - 536
     - 460
     - 610
     - 794
   * - ``dco``
     - 122
     - 138 (184 more at -40 °C)
     - 183
     -
   * - ``vpa``
     - 44
     - 45
     - 45
     -
   * - ``bias``
     - 2
     - 2
     - 2
     -
   * - ``logic``
     - 112
     -
     -
     -

The dtc and snapshot benches are now inside their budgets at every corner, and the run fits the hour on this machine. The model runs stay 6 to 32% over a third of the loop run. They took 12 to 15 CPU minutes each here, against 11 to 12 in the run of 84f173d, because with the dtc and snapshot runs shorter more model runs shared the machine at once. The loop still runs 38 cycles at tt and slow until the off bank plates are held.

The clean-clone ``.ci/run`` of commit df9e069 (empty HOME, ``CI=true``) took 3758 s and ended in SIGNOFF OPEN: 1993 s for the rows, 1763 s for the three faults, all caught, and the tests. It runs the ``dco`` bench at three more settings for the crossing rows, and the model bench carries the busy channels from reset and the starts with the retimers high. The table is built as the one above, ngspice's elapsed time summed over a bench's decks where the bench prints no count.

.. list-table:: CPU seconds in the clean-clone run of commit df9e069, schematic
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Budget
   * - ``loop``
     - 1040 (38 cycles)
     - 989 (38 cycles)
     - 1203 (38 cycles)
     - 30 reference cycles
   * - ``model``
     - 497
     - 354
     - 371
     - 347 (a third of the loop run)
   * - ``model``, mismatch samples 1 to 5
     - 370, 372, 305, 307, 307
     -
     -
     - 347
   * - ``dtc``
     - 116
     - 142
     - 132
     - 824
   * - ``snapshot``
     - 248
     - 231
     - 337
     - 794
   * - ``dco``
     - 968 (1024 more at 1.71 V and -40 °C)
     - 932 (1078 more at -40 °C)
     - 990 (905 more at 125 °C)
     -
   * - ``vpa``
     - 18
     - 17
     - 17
     -
   * - ``bias``
     - 1
     - 1
     - 1
     -
   * - ``logic``
     - 71
     -
     -
     -

In that run the model runs stand 2 to 43% over a third of the loop run, and the ``loop`` bench still runs 38 cycles against the plan's 30. The ``dco`` bench's fine scan, about 900 to 1080 s a setting, now runs at six settings, which the ``dco_cpu_budget`` row of the pending list counts.
