Design notes
============

These notes keep the results of each step of the design and every failure met on the way, with its cause and fix. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every circuit figure here is from the schematic.

Closing the loop
----------------

The loop was closed first with behavioural stand-ins for every analog block, and the stand-ins were then replaced by transistor cells one block at a time. Stand-ins live in ``model/standin.sv`` and run inside the same d_cosim instance as the logic (``benches/loop/funsync_mixed_cosim.sv``), because ngspice can run only one Icarus simulation a process. Each step is a run of ``python3 -m funsync.loop --standin LIST`` at tt on FCW 15.7 (785 MHz), started about 0.4 DCO cycle late, with 60 reference cycles in steps 0 and 1 and 50 after. Step 4 is the ``loop`` bench at tt in a sign-off run of commit 2ffb169 on the schematic. It settled within 5% of a period from cycle 16 and stayed there, with an overshoot of 0.054 cycle after the pull-in (``doc/lock_transient.png``). The start phase was planned at 0.40 cycle from the block runs and measured at 0.403 cycle.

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

Logic and stand-ins
~~~~~~~~~~~~~~~~~~~

- A second Icarus instance in one ngspice process stops the run ("This VVP simulation has already run and can not be reused"). The logic and every stand-in therefore share one d_cosim wrapper, with a parameter a block that selects the stand-in or the transistor cell's pins.
- Icarus 13 returns 1 for ``$isunknown`` of a known concatenation. The reset checks test each signal on its own.
- An asynchronous reset net that starts at 0 gives the registers no edge in Icarus. The benches start reset high and then pull it low.
- With the TDC saturated, PHE is limited to about 0.08 cycle, so pull-in from a large phase error is slow. A lead of L is acquired as a lag of 1 - L, because the first CKV edge after TDC_START becomes the reference. The whole-loop run therefore starts with a lag of about 0.4 cycle, which the loop pulls in within about ten reference cycles.

bias and dco
~~~~~~~~~~~~

- NMOS varactors with source and drain on the control line kept about half their gate capacitance when off, and the ring stuck near 180 MHz. The coarse bank uses MIM units behind minimum switches.
- A fine bank of MOS capacitors alone cut band 0 from 1126 to 887 MHz and reached only two band steps. Bits 4 to 7 are MIM units behind switches, bits 0 to 3 minimum NMOS gates.
- The fast-to-slow ratio was 2.2 at band 31 because a ``res_high_po`` bias current moved the wrong way with temperature. The bias uses ``res_xhigh_po``, whose negative temperature coefficient partly cancels the devices', and the inverters were widened. The ratio is now 1.30 to 1.61 over the bank (``dco`` bench).
- ``m=`` does not scale the kit poly resistor, so the bias was short of current. The resistor is two explicit legs.
- The bias start-up bench printed -0.1 us because ``>`` in the control language is not element-wise. The 2% test is built from ``abs()``.
- Under the planted band-swap fault the dco bench crashed at slow instead of missing band_overlap, and a crash is no catch. Each sweep run lasted 24 periods of the band before it, so a band made much slower by the swapped bits did not fit its window, the measure failed and the negative period that followed gave an invalid time step. Each sweep run is now sized from the band before it, and a run whose measure fails is run again with a window long enough for the slowest band at the slow corner.
- Frequencies read 0.4% fast while the bias nodes recovered from the start. The dco bench measures from the twelfth rising edge.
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

dtc
~~~

- A switch from the capacitor plate to ground left unselected plates floating and clamped by the junction, so the delay drifted 1.1 ps over 50 cycles. Each unit is now a grounded MIM joined to the delay node by a transmission gate, so a unit switched off holds its charge.
- With a 0.42 um PMOS in the gate the unit RC was large at slow and unit steps varied 25% from light to heavy load. A 1 um PMOS brings this to about 10%.
- One driver a bank let the delay node couple into the gate line, and the largest bank recovered more slowly (a -0.2 LSB step at code 8). Every unit has its own driver behind two buffers.
- A 1 um cell driver gave a 6 ps LSB at fast, and 2 um gives 4.0 ps.
- ``tran 10p`` silently capped the step at 10 ps and cost 4 minutes a microsecond. The bench sets its tolerances instead.
- The INL stretch row misses at slow (3.58 ps against 3 ps on the schematic). The first units of a lightly loaded bank add about 7.6 ps each against 8.4 ps once the bank carries load, which bows each 32-code segment by 1.5 ps. A small fixed preload on each delay node or a wider gate PMOS should straighten it, and neither has been tried.
- The zero-code delay is 2.0 ns at tt and 2.6 ns at slow. The code must change only after FREF_DLY has risen and settle before the next FREF edge, which the loop meets because DTC_CODE changes on CKR.

vpa
~~~

- First cut: Q settled 365 ps after CKV at tt and gave 170 errors at 1.5 GHz. The clock buffer had a fanout of about nine and the Q inverter also drove the count logic. Fix: larger low-threshold clock buffers, a separate inverter for the internal logic, low-threshold evaluate and pull-down devices. Q now settles in 215 ps at tt and 284 ps at slow (``vpa`` bench).
- A precharge PMOS cut to 0.42 um could not precharge within the low phase at 1.5 GHz (30 errors). It went back to 0.84 um.
- Reset released 0.7 period after a CKV rise left too little recovery time, so the bench releases it just after a falling edge.

outbuf
~~~~~~

- A single gate latch resolved late when OUT_EN changed near a CKV rise and cut the first pulse to 29% of a period at slow. Fix: a master latch on the CKV falling edge ahead of the gate latch, which gives a late sample the whole low phase. The narrowest pulse is now about 48% at every corner (``outbuf`` bench).

CPU time of the benches
-----------------------

Single-threaded ngspice at tt on this machine, one run each.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - dco
     - 135 s, measured before every sweep run was lengthened to fit the slowest band (not timed since)
   * - bias
     - 3 s
   * - loop (block runs and whole loop)
     - 58 min (shared machine)
   * - dtc
     - 1248 s
   * - snapshot
     - 1343 s
   * - vpa
     - 63 s
   * - outbuf
     - 27 s
