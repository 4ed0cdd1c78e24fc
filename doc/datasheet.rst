Funsync datasheet
=================

Funsync makes a 600 to 800 MHz clock from a 50 MHz reference. The output frequency is FCW × 50 MHz, with FCW from 12.0 to 16.0 in steps of 2^-16. The logic starts the PLL from reset without any register access, finds the band, calibrates the DTC, measures the oscillator gain, steps the loop through its bandwidth gears and releases the output only once the loop has locked on the requested FCW.

Ports
-----

The analog part (``funsync_top``) and the logic (``funsync_logic``) are joined by the codes below. The converter sees only the ports marked as external.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Direction
     - External
     - Function
   * - FREF
     - in
     - yes
     - 50 MHz reference, into the DTC and the sequencer
   * - RST_N
     - in
     - yes
     - Asynchronous reset, active low, for the loop logic and the variable-phase counter. The registers keep their values
   * - POR_N
     - in
     - yes
     - Asynchronous power-on reset, active low, for the register block and the stored values
   * - SCLK, SCS_N, SDI, SDO
     - in, in, in, out
     - yes
     - Register interface, SPI mode 0, 24-bit frames
   * - CKOUT
     - out
     - yes
     - Sampling clock, FCW × FREF, gated until lock, into 150 fF
   * - LOCK, LOCK_LOST, REF_LOST, CAL_FAIL, FCW_REFUSED
     - out
     - yes
     - Status pins, also in the STATUS register
   * - VDDA, VSS
     - supply
     - yes
     - 1.8 V ±5% for the analog blocks
   * - BIAS_EN, DCO_EN
     - logic to analog
     - no
     - Bias and oscillator enables from the sequencer
   * - TRIM[2:0]
     - logic to analog
     - no
     - Starving-current trim of the bias, a binary code. A higher code raises the current and so the frequency at every BAND and FINE
   * - BAND[4:0], FINE[7:0]
     - logic to analog
     - no
     - Coarse and fine bank codes. A higher code lowers the frequency
   * - DTC_CODE[8:0]
     - logic to analog
     - no
     - DTC delay code, a higher code adds delay
   * - OUT_EN
     - logic to analog
     - no
     - Enable of the glitch-free output gate
   * - CKR, TDC[7:0], VPA[4:0], DIV32
     - analog to logic
     - no
     - Retimed reference (the loop clock), thermometer TDC word, sampled edge count and the counter's top bit

Start-up sequence
-----------------

The sequence runs by itself after reset release and reaches lock on the reset FCW (15.7, 785 MHz) without an SPI frame. LOCK and OUT_EN stay low throughout. Times are counted in reference cycles of 20 ns and are given in the table for the default registers.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Time
     - What happens
   * - Bias
     - 0.2 us
     - BIAS_EN rises on the third FREF edge after reset release, once reset has passed the FREF synchroniser, and DCO_EN follows BIAS_WAIT FREF cycles later.
   * - Band search
     - 2.4 us
     - FINE is held at 128 and the DTC at code 0. A first count of band 0 over 8 cycles checks that the fastest band reaches the channel. Five binary steps from band 16 then count DCO edges against FCW, over 8 cycles in the first three steps and 16 in the last two. Every count follows three settling cycles, one of them for the BAND output register. The nearer of the two final neighbours is kept, and K_DTC is then computed for the channel. TRIM is 1 throughout, unless an end band misses the channel (see Bias trim).
   * - Acquisition, 4 MHz gear
     - 1 to 10 us
     - The accumulator is loaded from VPA and TDC, so the phase error starts near zero. The DTC calibration runs with its largest step. The step ends after at least 4 us (2 us on a calibration channel whose K_REF has stopped slewing, 1 us on integer channels) once the count has agreed and the TDC has stayed within 2 stages of mid-scale for 16 cycles, and after 10 us at most.
   * - Gain measurement
     - 3 to 5 us
     - FCW is stepped by 0.25 toward mid FINE and back, and BAND to each neighbour and back. Each step waits until the loop has been quiet for 8 cycles and then averages the integrator over 8 cycles. The settled changes give the DCO gain and the two band steps in FINE codes. On an integer channel the stepped FCW is held for 1.2 to 4.5 us, until the loop has been quiet for 16 cycles, and the DTC calibration runs there, because an uncalibrated DTC would saturate the TDC at the stepped fraction and bias the measured gain.
   * - 2 MHz gear
     - 2 us
     -
   * - 1 MHz gear
     - 3 us
     -
   * - Lock count
     - 0 to 1.3 us
     - 64 cycles in a row with the count in agreement and the TDC within 2 stages of mid-scale, counted from the start of the 1 MHz gear, so LOCK rises as the gear ends when its last 64 readings were good. On a fractional channel the DTC gain must also have settled: its sign-LMS updates have turned twice within a block of 16, a flag that the end of a block without two turns clears.

The snapshot's two CKR retimers have no reset, so CKR either starts with the DCO or, when they power up high, follows the reference from reset release with the DCO off. The logic therefore starts the sequence only after four CKR cycles, when the register values have passed their synchronisers, and once DCO_EN has passed a two-flop synchroniser on CKR. With the retimers low the first condition is the later one.

The DTC calibration stays frozen while the loop runs on an integer channel. Within 1/8 of an integer the DTC code ramps too slowly for the sign-LMS to see a gain error in the 4 MHz gear, because the loop tracks most of the error out. Such a channel runs its acquisition and gain measurement on a calibration channel at FCW ± 0.25 (toward the band centre) and then hops to the requested FCW inside FINE, with the integrator preloaded. It acquires again for about 1 us in the 4 MHz gear and goes on through the gears. Between 1/32 and 1/8 of an integer the calibration resumes in lock with the 1 MHz gear's steps, and within 1/32 it stays frozen.

On the calibration channel the sign-LMS compares PHE with its mean over 16 cycles instead of 64 and starts with steps of K_DTC/64. Its updates are judged, only while the loop has been quiet for 8 cycles, in blocks that end after 16 updates or 16 cycles in the update window. A block with at most four more updates one way than the other is balanced and moves to the next finer step (K_DTC/256, then K_DTC/512), and a block with ten or more is lopsided and moves back. The first acquisition ends after 100 cycles once the first balanced block has come, and after 200 otherwise. The calibration goes on at K_DTC/512 through the gain measurement whenever the loop has been quiet for 8 cycles. K_REF is handed over after a balanced block on the finest step, or after two in a row for a fraction within 1/32 of an integer, which calibrates no further. K_DTC for the requested FCW is computed during the last measurement step, and the hop waits until K_REF has been handed over.

From the accumulator load on, a lead past the TDC's range, which the snapshot reads as a count one high with the TDC at its lagging end, is taken as a full-scale lead by the filter and by the calibration. With the reset K_REF_PRESET up to 57% off the DTC's gain, such leads read as -0.88 period otherwise held the loop with most readings at the TDC's lagging end, where the sign of PHE less its mean carries no gain error.

The logic bench runs the logic with behavioural stand-ins for the DCO (gains of 271 to 469 kHz a FINE code), the DTC (LSB of 4 to 7.4 ps) and the snapshot TDC (25 ps stages), with 1 ps rms of jitter on every DCO half period. These are stand-in results, not transistor or model figures, from ``make rtl-test`` (``tests/rtl/logic_tb.sv``) on commit 8b609d3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Channel
     - Lock after reset release
     - K_REF error at the end of the case
     - Measured DCO gain error
   * - 15.7, 400 kHz, 5 ps
     - 17.1 us
     - 0.13%
     - 1.5%
   * - 12.3, 469 kHz, 7.4 ps
     - 17.2 us
     - 0.08%
     - 0.8%
   * - 14.55, 271 kHz, 4 ps
     - 17.1 us
     - -0.29%
     - -1.1%
   * - 12.0 (integer), 271 kHz, 4 ps
     - 16.3 us
     - frozen
     - 0.2%
   * - 16.0 (integer), 469 kHz, 7.4 ps
     - 17.1 us
     - frozen
     - -0.4%
   * - 12.004 (near an integer), 400 kHz, 5 ps
     - 18.9 us
     - 0.02%
     -

Bias trim
---------

The bias current falls at the cold slow crossing and rises at the hot fast crossing, so that band 0 may not reach a channel near 800 MHz or band 31 may stay above one near 600 MHz. The band search therefore sets TRIM, the bias's starving-current trim. Every full start (reset release, or a stored start that falls back) begins at TRIM 1, the ``TRIM_RESET`` parameter of ``funsync_logic``. Only the band search changes TRIM, and hops, band tracking and every other step keep it.

- Every search first counts band 0, the fastest band, at FINE 128 over 8 cycles. If it counts fewer edges than the channel, TRIM steps up by one, the logic waits BIAS_WAIT reference cycles (10, 0.2 us) for the bias and at least the three settling cycles of a search step, and counts band 0 again over 8 cycles. The full bias wait is reused because a step moves the current by less than the start from zero that it was set for.
- While band 0 is still slow, TRIM steps again with no search in between. Once band 0 reaches the channel, the binary search runs from band 16 at that TRIM.
- When the binary search ends on band 31, the slowest band, and band 31 counts more edges than the channel, TRIM steps down by one, and after the bias wait the binary search runs again from band 16, since one step spans several bands. If it ends on band 31 still fast, TRIM steps down again.
- A search that ends on band 0 still slow (the first count read band 0 just fast enough) steps TRIM up and counts band 0 again over 16 cycles. It keeps band 0 if the count lies within half a band step of the channel (half the edge difference of the two final neighbours), and otherwise searches again from band 16.
- A search never steps TRIM back against an earlier step. At TRIM 7 (or 0) with the channel still out of reach, the search ends on the end band as it would with no trim, and the start goes on from there.

The first count adds 11 cycles (0.22 us) to every search. A step up at the first count adds the bias wait and an 8-cycle count, 0.38 us with the default BIAS_WAIT, and the binary search runs once. A step down adds the bias wait and a second binary search, about 2.0 us.

The logic bench runs these starts on the tt tables with every frequency scaled, so that the end band misses the channel at TRIM 1 (model, ``signoff sim`` of the logic bench on commit 69d7d35). The TRIM ratios of these tables come from the model bench's block runs at tt, at bands 0, 8, 16 and 31 and FINE 128 (1.00 at TRIM 1; 0.73 and 0.67 at TRIM 0, 1.12 and 1.15 at TRIM 2 and 1.28 and 1.35 at TRIM 7, at band 0 and band 31).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Case
     - TRIM at the end
     - Lock after reset release
     - Remark
   * - FCW 16.0, table scaled by 0.75 (``trim_up``)
     - 2
     - 13.82 us
     - One step up at the first count, then a search that ends on band 2. The same channel on the unscaled table locks at 13.72 us
   * - FCW 16.0, table scaled by 0.675 (``trim_near``)
     - 3
     - 13.58 us
     - Two steps up at the first count, then a search that ends on band 1
   * - FCW 12.0, table scaled by 1.35 (``trim_down``)
     - 0
     - 16.60 us
     - One step down, then a search that ends on band 15. The unscaled table locks at 14.90 us
   * - Stored start after the ``trim_up`` lock (``trim_stored``)
     - 2
     - 2.89 us
     - STORED_TRIM applied, then the bias wait, with no band search
   * - FCW 16.0, table scaled by 0.35 (``trim_limit``)
     - 7
     - none in 40 us
     - Six steps up at the first count, 0.38 us each

In ``trim_limit`` the channel stays out of reach at TRIM 7, and the logic behaves as it does for any channel out of reach. The loop runs the acquisition, gain measurement and gears with FINE against its end, BAND stays at 0, and LOCK and OUT_EN stay low (logic bench on commit 69d7d35). No status bit marks such a channel. On the TRIM ratios of band 16 alone and the search before the first count (commit 608117f) band tracking moved the same case from band 0 to band 1. Its scale lies far beyond every crossing of the specification's ranges, where TRIM 5 at most is needed (Range and trim).

Stored-calibration start
------------------------

With the stored bit of MODE set, the start after RST_N release reuses the band, loop filter integrator, K_REF, DCO gain, band steps and TRIM of an earlier lock instead of measuring them. The converter uses it to relock quickly after a power-down, and it writes the seven stored registers back first if POR_N has cleared them. The sequence is as follows.

- The bias wait and the DCO enable run as in the full start, at TRIM 1.
- TRIM takes STORED_TRIM once the configuration has passed its synchronisers. If that changes TRIM, nothing else happens until BIAS_WAIT reference cycles have passed, and BAND, FINE and the code search below start only then. With STORED_TRIM at 1 the start is unchanged.
- BAND takes STORED_BAND and FINE the integer part of STORED_INTEGRAL. On the channel of the stored lock, K_DTC and the TDC gain are taken as that lock left them, and BAND and FINE take their stored values from the first reference cycle after reset release. On another channel, or after a write of STORED_K_REF, K_DTC is computed from STORED_K_REF with the DTC held at code 0, which takes about 0.5 us.
- The integrator is loaded from STORED_INTEGRAL. The accumulator is aligned by a search of the DTC code. The first reading is taken at code 0, and every reference cycle after it the code moves FREF_DLY later by six TDC stages, one fewer than the span between the TDC's two ends, so no CKV edge can pass between two readings. At the first reading inside the range (1 to 7) whose count has moved since the cycle before, the accumulator is loaded from VPA and that reading, and the phase error starts within a stage of zero. A count that has not moved means that the DCO is still off and the TDC holds its power-up word. The search ends at most T_DCO/(6 stages) + 2 reference cycles after it starts (10 cycles at 785 MHz with the 24.6 ps stages of the fast corner, 13 at 600 MHz). On the channel of the stored lock it starts at the third CKR cycle after reset release, and otherwise when acquisition starts. The loop acquires in the gear that bits 5:4 of MODE name, with its gains from STORED_GAIN, for at least 50 cycles and until the count has agreed and the TDC has stayed within 2 stages of mid-scale for 16 cycles.
- The loop then enters the lock count in the 1 MHz gear. The stored K_REF counts as settled, so LOCK and OUT_EN rise after 64 quiet cycles, and the DTC calibration goes on in lock.

Band tracking works as after a full start, with STORED_STEP_UP and STORED_STEP_DOWN as its band steps. A channel load during the stored start hops as any load does and keeps these steps.

The stored values may come from another supply or temperature, and the channel may then lie outside FINE's reach in the stored band. If LOCK has not risen within 400 reference cycles (8 us) of the stored start, or if a filter update leaves the loop filter integrator 112 FINE codes or more from mid-scale before lock, the logic sets STORED_MISS (STATUS bit 13), sets TRIM back to 1 and restarts from the band search with the full start. The margin is judged on the integrator and not on FINE, because FINE also carries the proportional swing of the 4 MHz gear during the pull-in. STORED_MISS stays set until a CLEAR write or the next reset, and no stored start is tried while it is set.

The logic bench ran the stored start on FCW 15.7 with stored values taken from the tables, as a lock on them would leave them (model, stand-in tables, ``python3 -m funsync.logic_bench``). The lock times come from commit e6c2e4f, whose stored start searches the DTC code before it aligns, and the K_REF errors from commit 95c2f2c, before the stored K_DTC and the search. The stored gain is 0.90 of FREF over the DCO gain where the loop sits, as the gain measurement leaves it, the stored band steps are the FINE changes that keep the frequency in the neighbouring bands, and the acquisition ran in the 4 MHz gear. The first three rows use the tt tables scaled to each corner's DCO gain, and the others the tt tables themselves.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Case
     - Lock after reset release
     - K_REF error at 100 us
   * - Stored values of the channel, 271 kHz a FINE code
     - 2.66 us
     - -0.35%
   * - The same at 367 kHz
     - 2.66 us
     - -0.15%
   * - The same at 469 kHz
     - 2.66 us
     - -0.01%
   * - Stored FINE 10 codes high
     - 2.66 us
     - 0.19%
   * - Stored K_REF 5% high
     - 2.66 us
     - -0.11%
   * - Stored FINE 20, supply 10 mV below the stored lock (falls back)
     - 15.92 us
     - 0.08%
   * - RST_N again 1.27 us into the stored start
     - 2.65 us after the second release
     - -0.25%
   * - Supply 40 mV above the stored lock
     - 2.68 us
     - -0.16%

In the fallback case the stored band reaches the channel at FINE 20 at the stored supply, and 10 mV less needs a FINE code below 16. On commit 95c2f2c the margin was reached and the band search started 1.0 us after reset release. The row with the supply 40 mV high comes from commit a280140. Judged on FINE (commit 124fdfa), FINE passed 239 in the first cycles of the pull-in, and the same start fell back and locked at 16.26 us. With the stored K_REF 5% high, K_REF came within 1% of the DTC table 9.4 us after reset release, so the output ran for about 6 us with the DTC gain more than 1% off.

Two more stored cases of the logic bench (model, tt tables, commit a280140) run band tracking on the stored steps. A stored start on 15.7 at a supply 30 mV high, with a load of 15.75 during its acquisition, locked 11.89 us after reset release and held LOCK and OUT_EN while the supply rose to 70 mV high over 133 us, with one band step of -64.1 codes. A stored start on 12.0 from the values that a full start had left locked in 2.67 us and held lock while the supply fell by 80 mV over 200 us, with band steps of 65.5 and 65.4 codes.

Timing
------

TDC and VPA are registered at the CKR edge, because they settle only about two CKV periods before it. FINE and BAND come from one register that the next CKR edge loads, so the banks never see a glitch and the filter has the whole cycle. FINE therefore moves 1.15 to 1.4 reference cycles after the FREF edge that was measured. DTC_CODE is a register output, predicted one reference cycle further ahead, and has the 12 ns from CKR to the next FREF edge.

Modes
-----

The mode register (0x04) is zero after reset, which selects normal fractional-N operation.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Bit
     - Name
     - Effect
   * - 0
     - integer_n
     - The fraction of FCW is dropped and the DTC calibration is frozen.
   * - 1
     - open_loop
     - BAND and FINE come from BAND_SET and FINE_SET, the DTC is held at code 0 and the output is on from the reference cycle after the codes. The sequence waits until the bit is cleared.
   * - 2
     - band_override
     - The band search is skipped. BAND is BAND_SET, acquisition starts from FINE_SET, and band tracking is off.
   * - 3
     - gear_force
     - The loop filter uses the gear in bits 5:4 in every closed-loop step.
   * - 5:4
     - gear
     - 0 = 4 MHz, 1 = 2 MHz, 2 = 1 MHz (3 is read as 1 MHz).
   * - 6
     - cal_freeze
     - K_REF keeps its value, and lock no longer waits for the DTC gain to settle. In the model at tt, a busy channel started from reset with cal_freeze and the reset K_REF_PRESET did not lock.
   * - 7
     - out_en_force
     - OUT_EN is held high.
   * - 8
     - stored
     - The start after reset release skips the band search, the calibration channel and the gain measurement and begins from the stored values (see Stored-calibration start). It is ignored under band_override.

A MODE write takes effect on its own load toggle, three to four reference cycles after the rising edge of SCS_N. Bits 3 to 8 apply at once, and the stored bit acts at the next start. A change of integer_n, open_loop or band_override first drops LOCK and OUT_EN, and the new mode applies, moving BAND or FINE, only after OUT_EN has been low for two reference cycles. Leaving open loop or changing band_override then restarts the sequence, and a change of integer_n alone is handled as a channel load.

The loop gains follow the measured DCO gain G (FINE codes per unit of FCW): KP = 5G/16, G/4 and G/8 and KI = G/32, G/32 and G/128 in the 4, 2 and 1 MHz gears (α = KP/G of 0.3125, 0.25 and 0.125 a reference cycle). Each gain is the sum or difference of two powers of two, rounded from the measured gain to within 10%. Until the gain is measured, the 4 MHz gear takes KP = G/4 and KI = G/64 of the reset gain, except on a calibration channel. At every gear change the integrator takes up the change of the proportional term, so FINE does not step.

Register map
------------

A frame is 24 SCLK rising edges in SPI mode 0, MSB first: a write bit, a 7-bit address and 16 data bits. A frame with any other count of edges changes nothing. Written values take effect at the rising edge of SCS_N and reach the loop two reference cycles later. LOAD and MODE reach it a cycle later through their load toggles. The read-only loop values hold still while SCS_N is low, so SCS_N must fall at least 60 ns before the eighth SCLK rising edge of a read.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - Address
     - Name
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - ID
     - 15:0
     - 0x0F51
     - Read only.
   * - 0x01
     - FCW_INT
     - 4:0
     - 15
     - Integer part of the requested FCW.
   * - 0x02
     - FCW_FRAC
     - 15:0
     - 0xB333
     - Fraction of the requested FCW, in units of 2^-16.
   * - 0x03
     - LOAD
     - any
     -
     - A write applies FCW_INT and FCW_FRAC as a channel load (see Channel loads). A word outside 12.0 to 16.0 inclusive is refused, the last valid FCW is kept and FCW_REFUSED is set.
   * - 0x04
     - MODE
     - 8:0
     - 0
     - See the mode table.
   * - 0x05
     - BAND_SET
     - 4:0
     - 16
     - BAND for band_override and open_loop.
   * - 0x06
     - FINE_SET
     - 7:0
     - 128
     - FINE for open_loop, and the acquisition start under band_override.
   * - 0x07
     - BIAS_WAIT
     - 7:0
     - 10
     - FREF cycles from BIAS_EN to DCO_EN, and reference cycles of wait after every TRIM change.
   * - 0x08
     - K_REF_PRESET
     - 15:0
     - 29408
     - Starting DTC gain in DTC codes per reference period, unsigned with 3 fractional bits (3676.0, the geometric middle of the corners). Used until the first calibration update.
   * - 0x09
     - TDC_STAGE
     - 7:0
     - 108
     - TDC stage delay in DTC codes, unsigned with 4 fractional bits (6.75).
   * - 0x0A
     - DCO_GAIN
     - 15:0
     - 34871
     - Starting DCO gain in FINE codes per unit of FCW, unsigned with 8 fractional bits (136.2, 367 kHz a code). The gain measurement replaces it and is held within half and twice this value.
   * - 0x0B
     - GAIN_MEASURED
     - 15:0
     -
     - Read only. DCO gain in use, in the format of DCO_GAIN.
   * - 0x0C
     - TRIM
     - 2:0
     -
     - Read only. Bias trim in use (see Bias trim).
   * - 0x10
     - STATUS
     - 13:0
     -
     - Read only. 0 lock, 1 lock_lost, 2 ref_lost, 3 cal_fail, 4 fcw_refused, 7:5 state, 12:8 band, 13 stored_miss.
   * - 0x11
     - K_REF
     - 15:0
     -
     - Read only. Calibrated DTC gain, in the format of K_REF_PRESET.
   * - 0x12
     - TRACK_COUNT
     - 15:0
     -
     - Read only. Band-tracking steps since reset.
   * - 0x13
     - CLEAR
     - any
     -
     - A write clears LOCK_LOST, FCW_REFUSED and STORED_MISS.
   * - 0x14
     - STORED_BAND
     - 4:0
     - 16
     - Band of the last lock, or the value written since.
   * - 0x15
     - STORED_INTEGRAL
     - 15:0
     - 0x8000
     - Loop filter integrator of the last lock as a FINE code, unsigned with 8 fractional bits (128.0).
   * - 0x16
     - STORED_K_REF
     - 15:0
     - 29408
     - K_REF of the last lock, in the format of K_REF_PRESET.
   * - 0x17
     - STORED_GAIN
     - 15:0
     - 34871
     - Measured DCO gain of the last lock, in the format of DCO_GAIN.
   * - 0x18
     - STORED_STEP_UP
     - 15:0
     - 0xdff7
     - Integrator change for BAND + 1 at the last lock, in FINE codes, two's complement with 7 fractional bits (-64.07).
   * - 0x19
     - STORED_STEP_DOWN
     - 15:0
     - 9136
     - Integrator change for BAND - 1 at the last lock, in the format of STORED_STEP_UP (71.38).
   * - 0x1A
     - STORED_TRIM
     - 2:0
     - 1
     - TRIM of the last lock, or the value written since.

POR_N resets every register to the value in the table. RST_N leaves the registers as they are, and the loop takes FCW and MODE from them when it starts. The seven stored registers are loaded from the loop each time LOCK rises. A written stored value replaces the loop's value a few CKR cycles after the frame, and it reads back from then on. A write while RST_N is low is taken before the following start.

The state field of STATUS reads 0 before the sequence starts and in open loop, 1 in the band search, 2 while K_DTC is computed for a channel, 3 in acquisition, 4 in the gain measurement, 5 in the 2 and 1 MHz gears, 6 in lock or lock count, and 7 while the output is gated for a channel load or a mode change.

Lock and loss of lock
---------------------

LOCK rises only on the requested FCW, after the lock count above, and OUT_EN rises with it through the glitch-free gate. Loss of lock is a TDC reading of 0 or 8, or a count disagreement, for 6 cycles in a row. It drops LOCK and sets the sticky LOCK_LOST flag, and the output stays on. LOCK returns after another lock count.

The DTC calibration fails when K_REF sits at either end of its range (2048 to 6144 codes a reference period) for 256 updates, or when one DCO period needs more than the DTC's 511 codes. CAL_FAIL is then set and the output is never released. A channel load clears the flag and tries again.

Channel loads
-------------

A channel load drops LOCK and OUT_EN first, and no code moves until OUT_EN has been low for two reference cycles. A new FCW whose FINE setting is predicted to stay at least 16 codes from either end is reached by preloading the integrator with the FCW change times the measured gain, and the loop acquires again from the 4 MHz gear. In the logic bench a hop from 15.7 to 15.8 relocked within 10 us. A new FCW beyond that reach starts the band search again. K_REF is kept across hops, so a channel load after the first calibration needs no calibration channel. Loss detection starts again at the new lock, and a hop never sets LOCK_LOST.

A load that leaves the channel as it is changes only the requested word. This is a load of the FCW in use, or in integer-N a load with the same integer part, whose fraction applies when integer-N is left. LOCK and OUT_EN stay as they are and the loop is not restarted, also during a start-up or the relock that follows a mode change. Only while CAL_FAIL is set does a load of the same channel restart the sequence, so that it tries the calibration again. Otherwise a relock on the same channel needs RST_N. In the logic bench (model, commit a280140) a load of 15.7 while locked on 15.7 left LOCK and OUT_EN high, where on commit 124fdfa it gated the output and relocked.

A load during start-up restarts the sequence from the step that the new channel needs. Until the gain measurement is complete the band search runs again. After it, a channel within FINE's reach is reached by a hop as above, from the calibration channel or from the gears. In the logic bench (model) loads during the calibration channel's acquisition and during the gain measurement locked 13.8 and 13.6 us after the load, and loads at the hop from the calibration channel and in the gears 7.9 us after it.

Band tracking
-------------

In lock, when FINE (the filter output with its proportional path) comes within 16 codes of either end, BAND steps one band toward the centre and the integrator moves by the band step measured at start-up or stored, with the output on. The loop then runs 16 cycles in the 4 MHz gear and 16 in the 2 MHz gear before it returns to the 1 MHz gear. Each gear change is taken up by the integrator, so FINE does not step with it. Every step is counted in TRACK_COUNT, and no further step is made for 48 cycles. The same window opens, with no band step, when the TDC reads the same end in two updates in a row after LOCK has been high for 512 cycles since the loop entered lock or last realigned, so a frequency step that tracking did not make is pulled in before the loss detector's six cycles.

The step is measured only from the start-up band to its two neighbours, so a step elsewhere is off by the bank's unevenness, most at a carry of the binary band bank. The wide gears keep the TDC at an end for at most five cycles after such a step, one fewer than a loss takes. The hit is the largest excursion of the model's phase error in the 48 cycles after a step from its mean over the 32 cycles before, taken from the count and the gated CKV edge's delay, because PHE stops at the TDC's ends. In the supply ramps at the stated slew (logic bench, model, commit b6d4043, tt tables with each corner's DCO gain and pushing):

.. list-table::
   :header-rows: 1

   * - Step
     - Phase hit (ps)
     - Cycles with the TDC at an end
   * - Bands 11 to 10, 10 to 9, 9 to 8
     - 36 to 138
     - at most 2
   * - Bands 8 to 7 (a carry) and 7 to 6
     - 223 to 295
     - 3 to 5

The worst phase hit of a band-tracking step is therefore 295 ps (``slew_367``, band 8 to 7), and the phase error stayed within 271 ps of zero through these ramps. On the unscaled tt tables at three times that slew (``supply_drift``) the hits were 46 to 154 ps.

Oscillator banks
----------------

BAND selects 32 coarse steps of MIM units on the three ring nodes. FINE[7:0] drives a fine bank of NMOS gates on one ring node. Inside the DCO, FINE[7:4] pass through a thermometer decoder that switches 15 equal units, and FINE[3:0] switch four gates weighing 1, 8, 16 and 32 times the smallest. Each carry of FINE thus adds 7 times the smallest gate, about 1.75 mean steps, so every carry lowers the frequency, and a step with no carry moves it by about a quarter of a mean step. Off coarse units hold their plates through weak keepers of about 0.5 uA. The figures come from the dco bench on the band nearest 785 MHz (``signoff sim`` on commit 103ef17, schematic). The mean step is also given scaled to 800 MHz by the square of the frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Mean fine step (MHz)
     - Mean fine step at 800 MHz (MHz)
     - Smallest carry step (mean steps)
     - Fine range (band steps)
   * - tt
     - 3
     - 0.430
     - 0.442
     - 1.20
     - 4.2
   * - slow
     - 0
     - 0.425
     - 0.471
     - 1.26
     - 3.4
   * - fast
     - 9
     - 0.396
     - 0.410
     - 1.21
     - 5.4

Range and trim
--------------

The ring's range moves with devices, passives, supply and temperature by more than the band plan's margin, so the band search also sets TRIM (see Bias trim). TRIM scales the starving current to (TRIM + 1)/2 times the bias cell's own current, so the reset code 1 gives the band plan above, code 0 half the current and code 7 four times it. The dco bench steps TRIM as a search for channels at 600 and 800 MHz would, from band 31 and band 0 at FINE 128, and reads the band plan at every code in between. The table gives its results at each crossing of the supply and temperature range with each process and its passives (``make dco-crossings`` on commit 667ec51, schematic, and ``signoff sim`` of the dco bench at tt on the same circuits). The lowest frequency is band 31 at FINE 255 at the lowest code, the highest is band 0 at FINE 0 at the highest code, which is also the highest frequency at any code, and the overlap is the least over every code.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - TRIM codes
     - TRIM at 785 MHz
     - Lowest (MHz)
     - Highest (MHz)
     - Least overlap (% of a band step)
   * - tt, 1.8 V, 27 °C (tt corner)
     - 1
     - 1
     - 408.2
     - 931.8
     - 307
   * - tt, 1.71 V, -40 °C
     - 1 to 3
     - 2
     - 309.9
     - 916.1
     - 258
   * - tt, 1.71 V, 125 °C
     - 1
     - 1
     - 422.2
     - 927.6
     - 329
   * - tt, 1.89 V, -40 °C
     - 1
     - 1
     - 359.6
     - 867.6
     - 265
   * - tt, 1.89 V, 125 °C
     - 1
     - 1
     - 497.0
     - 1105.2
     - 370
   * - ss, 1.71 V, -40 °C
     - 1 to 5
     - 4
     - 228.1
     - 868.6
     - 176
   * - ss, 1.71 V, 125 °C (slow corner)
     - 1 to 2
     - 2
     - 329.7
     - 875.6
     - 243
   * - ss, 1.89 V, -40 °C
     - 1 to 2
     - 2
     - 261.9
     - 900.3
     - 183
   * - ss, 1.89 V, 125 °C
     - 1
     - 1
     - 387.2
     - 976.3
     - 272
   * - ff, 1.71 V, -40 °C
     - 1
     - 1
     - 425.6
     - 865.9
     - 372
   * - ff, 1.71 V, 125 °C
     - 1
     - 1
     - 537.9
     - 1050.5
     - 486
   * - ff, 1.89 V, -40 °C (fast corner)
     - 1
     - 1
     - 501.5
     - 1050.6
     - 415
   * - ff, 1.89 V, 125 °C
     - 0 to 1
     - 1
     - 518.1
     - 1252.9
     - 505

Slow devices at -40 °C need the most trim, up to TRIM 5 at 1.71 V, because the bias current falls to about 26 uA there and the lightly starved ring gains only about a third as much frequency as current. There band 0 runs below 600 MHz at TRIM 1, so every channel takes at least one step up at the first count of the search. Fast devices at 1.89 V and 125 °C take TRIM 0 for channels below about 13.3, a step down at the end of the search. TRIM is held in lock, so after a lock only band tracking follows the temperature, and a lock taken with a stepped TRIM at one end of the temperature range has not been run across it.

The model locks from reset within 20 us at every crossing of the supply and temperature range with each process and its passives, on DCO noise seeds 1 to 10 over 117 channels and on seeds 1 to 40 on the slowest channels of each crossing. The table gives, for each crossing:

- the worst lock over FCW 12.004, 12.3, 15.01 and 15.996 with seeds 1 to 3, as ``lock_cold_slow`` and ``lock_hot_fast`` judge it;
- the worst over 116 channels from 12.004 to 15.996 in equal steps and 16.0, with seeds 1 to 10;
- the worst over the four to eight slowest channels found in that sweep and in three-seed sweeps of the earlier logic, with seeds 1 to 40, with its channel and seed;
- the worst of FCW 12.004 with seeds 1 to 40, as ``lock_seeds_hot_fast`` judges it.

These are model runs outside sign-off on the logic of commit 97dc5d7, on the tables of ``make model-crossings`` on commit e3463f0 and of the model bench's ``signoff sim`` runs at tt and fast on that commit (schematic block runs at the crossing). These block runs apply none of the model bench's table checks, and at some crossings the tables miss them (the pending list). Other seeds and channels have not been run, and the slowest lock leaves 0.2 us to the limit.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 22 14

   * - Process, supply, temperature
     - Four channels, seeds 1 to 3 (us)
     - 117 channels, seeds 1 to 10 (us)
     - Slowest channels, seeds 1 to 40 (us)
     - FCW 12.004, seeds 1 to 40 (us)
   * - tt, 1.71 V, -40 °C
     - 15.72
     - 18.90
     - 19.06 (13.3231, seed 34)
     - 15.56
   * - tt, 1.71 V, 125 °C
     - 15.70
     - 16.60
     - 17.80 (12.1081, seed 32)
     - 16.04
   * - tt, 1.89 V, -40 °C
     - 17.00
     - 17.72
     - 17.74 (12.3511, seed 20)
     - 16.28
   * - tt, 1.89 V, 125 °C
     - 17.08
     - 17.58
     - 17.58 (12.0387, seed 8)
     - 17.52
   * - ss, 1.71 V, -40 °C, high R and C (``lock_cold_slow``)
     - 17.18
     - 18.40
     - 19.80 (14.8852, seed 30)
     - 17.60
   * - ss, 1.71 V, 125 °C, high R and C (the slow corner)
     - 16.86
     - 17.16
     - 17.22 (12.4900, seed 11)
     - 17.20
   * - ss, 1.89 V, -40 °C, high R and C
     - 17.66
     - 19.55
     - 19.55 (15.8919, seed 3)
     - 17.20
   * - ss, 1.89 V, 125 °C, high R and C
     - 15.78
     - 18.78
     - 18.78 (12.4900, seed 4)
     - 16.28
   * - ff, 1.71 V, -40 °C, low R and C
     - 16.76
     - 19.44
     - 19.44 (12.4900, seed 8)
     - 17.56
   * - ff, 1.71 V, 125 °C, low R and C
     - 16.68
     - 18.52
     - 18.52 (13.0107, seed 4)
     - 17.54
   * - ff, 1.89 V, -40 °C, low R and C (the fast corner)
     - 17.54
     - 19.54
     - 19.57 (12.4900, seed 26)
     - 18.98
   * - ff, 1.89 V, 125 °C, low R and C (``lock_hot_fast``, ``lock_seeds_hot_fast``)
     - 18.80
     - 18.98
     - 19.76 (12.0040, seed 35)
     - 19.76
   * - tt, 1.8 V, 27 °C
     - 16.48
     - 17.32
     - 17.54 (12.1081, seed 24)
     - 16.48


Supply pushing and drift
------------------------

The ring follows its supply and temperature at a fixed code, and the loop takes up the change with FINE and, beyond FINE's reach, with band tracking. The table comes from the drift bench (``make drift`` on commit eadf50e, schematic), at fine code 128 and the band nearest 800 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Frequency at 1.8 V, 27 °C (MHz)
     - Pushing (MHz/V)
     - Pushing (% for 1% of supply)
     - Change over -40 to 125 °C (MHz)
   * - tt
     - 7
     - 806.6
     - 810
     - 1.81
     - 207
   * - slow
     - 2
     - 797.8
     - 802
     - 1.81
     - 236
   * - fast
     - 17
     - 797.9
     - 818
     - 1.85
     - 162

Both the ±5% supply range (about 140 MHz) and the temperature range (about 200 MHz) exceed the 93 MHz that FINE reaches, so a slow drift in lock relies on band tracking. Supply noise near the loop bandwidth appears on the output at about 0.8 GHz/V.

Supply slew
-----------

A type II loop lags a frequency ramp by the steady phase error that drives its integrator at the ramp's rate. For a supply slew dV/dt the lag is t_lag = (P/f) · (dV/dt) · T_REF / (K_I · K_DCO), where P/f is the relative pushing, K_DCO the DCO gain in Hz a FINE code and K_I the integral gain of the 1 MHz gear in FINE codes a reference cycle for one DCO period of phase error. The logic sets K_I to its measured gain over 128. In the logic bench the measured gain is 0.90 of FREF/K_DCO where the loop sits, at each corner's DCO gain, so K_I·K_DCO is 0.90·FREF/128 at every corner and the lag rests on the relative pushing alone. The table gives the slew at which the lag is one TDC stage, taken as the 34 ps of tt at every corner because the stage at slow and fast has not been measured for this figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - DCO gain (kHz a FINE code)
     - Pushing (MHz/V at MHz)
     - Slew for one stage of lag (mV/us)
   * - fast
     - 271
     - 818 at 797.9
     - 0.58
   * - tt
     - 367
     - 810 at 806.6
     - 0.60
   * - slow
     - 469
     - 802 at 797.8
     - 0.59

The lag stays within one stage up to 0.58 mV/us at every corner, about 310 us for the whole ±5% range, and a 1 mV/us ramp lags by 57 to 59 ps. The proportional gain sets how the lag settles, not its size.

The logic bench ramps the supply from 1.89 V to 1.71 V after lock, on FCW 15.7 with each corner's DCO gain and pushing (model, commit 59fcff2, ``python3 -m funsync.logic_bench``):

.. list-table::
   :header-rows: 1

   * - DCO gain (kHz a FINE code)
     - Slew (mV/us)
     - Mean lag, second half of the ramp (ps)
     - First loss of lock
   * - 271
     - 0.58
     - 27.5
     - none
   * - 367
     - 0.60
     - 26.1
     - none
   * - 469
     - 0.59
     - 25.9
     - none
   * - 271
     - 1.75
     - 79.9
     - 4.0 us in (1.883 V)
   * - 367
     - 1.79
     - 76.4
     - 3.0 us in (1.885 V)
   * - 469
     - 1.78
     - 75.6
     - 3.1 us in (1.885 V)

At the stated slew LOCK and OUT_EN held through the whole ramp at each DCO gain. These runs use the tt table of the earlier fine bank, whose short MSB raised the frequency from FINE 127 to 128 (by 0.55 MHz at band 8, 0.70 MHz at 469 kHz a code), so the sigma-delta's dither between the two codes made the loop locally unstable there. The fine bank that replaced it lowers the frequency at every carry (see Oscillator banks), and the ramps have not been run on its table. At 469 kHz a code that crossing drove the TDC to an end 8.9 us into the ramp, and the wide gears opened by the TDC reading pulled the loop past it. At three times the slew lock is lost within 3 to 4 us of the start of the ramp, as the lag grows toward its mean of 76 to 80 ps. Every loss set LOCK_LOST, and LOCK returned before the end of each ramp. K_REF stayed within 0.8% of its value before each ramp.

Reference loss
--------------

When FREF stops, CKR stops and every code holds. REF_LOST rises within 16 DIV32 cycles (551 ns at 600 MHz in the logic bench) and falls again when FREF returns. REF_LOST also sets a flag in the CKR domain at once, and the flag clears two CKR cycles after REF_LOST falls. After the first lock, the first CKR edge that computes with a count from after the gap sees the flag, realigns the accumulator, skips its filter update and resumes in the 1 MHz gear, so no count from across the gap reaches the filter. A gap too short to raise REF_LOST is caught the same way by a VPA increment outside FCW ± 2 or a count two or more cycles off. The fraction of a cycle left beyond the TDC range is then pulled in with the output on, which can take a few microseconds and set LOCK_LOST. Before the first lock, a gap restarts the sequence from the band search.

Results
-------

The whole-loop figures come from ``signoff sim`` runs of commit 9896852 at each corner, the jitter from the model bench's run of that commit at tt, the band range from the ``dco`` bench on the circuits of commit 667ec51 (Range and trim), and the mismatch figure from the clean-clone CI run of commit 1bb555c. The other model figures come from model bench runs outside sign-off on the logic of commit 97dc5d7 and the tables of the model bench's ``signoff sim`` runs of commit e3463f0, and the 117-channel row from the sweep of Range and trim. Transistor figures are from the schematic, and model figures from the real-number model on tables from schematic block runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow
     - fast
   * - Lock from reset release, held to the end of the run, worst of FCW 12.0, 12.004, 12.3, 14.55, 15.7, 15.996 and 16.0 (us)
     - model
     - 15.9
     - 16.8
     - 17.3
   * - The same, worst of FCW 13.5, 13.96 and 15.96 (us)
     - model
     - 15.6
     - 16.1
     - 17.1
   * - The same, FCW 12.0 and 12.3 with the CKR retimers powered up high (us)
     - model
     - 15.9
     - 15.2
     - 17.8
   * - The same, worst over 117 channels from 12.004 to 16.0 and DCO noise seeds 1 to 10 (us, outside sign-off)
     - model
     - 17.3
     - 17.2
     - 19.5
   * - DTC gain error at 100 us, FCW 15.7 and 12.3 (%)
     - model
     - 0.23
     - 0.06
     - 0.12
   * - K_REF against the DTC table at 100 us, FCW 15.99 and 13.02 from reset (%)
     - model
     - 0.08
     - 0.35
     - 0.48
   * - The same, FCW 15.99 and 15.996, worst of DCO noise seeds 1 to 16 (%)
     - model
     - 0.79
     - 1.10
     - 0.67
   * - Worst line of the phase spectrum, 10 kHz to 25 MHz, over the spur channels (dBc)
     - model
     - -37.2
     - -38.8
     - -38.3
   * - The same, FCW 15.99 and 13.02 from reset (dBc)
     - model
     - -42.9
     - -41.1
     - -44.0
   * - The same, worst of five mismatch samples (dBc)
     - model
     - -31.9
     -
     -
   * - Integrated jitter, 10 kHz to 25 MHz, FCW 15.93 (ps rms, an estimate from simulated device noise)
     - model
     - 68.6
     -
     -
   * - Whole loop, cycles held within 5% of a period after a start 0.28 to 0.32 cycle late
     - schematic
     - 21
     - 21
     - 21
   * - Power of the analog blocks in lock (mW)
     - schematic
     - 2.89
     - 2.62
     - 3.23
   * - Band range, fine code 255 to fine code 0, over the TRIM codes a search can leave (MHz)
     - schematic
     - 408 to 932
     - 330 to 876
     - 502 to 1051

On the worst spur channel of every corner no line stands above the model's noise, so the figure there is the highest line that the noise of its record could hide. The jitter, the spur of one mismatch sample and the DTC gain at slow of channels within 1/32 of an integer on some noise seeds miss the specification. These stand open, with their causes, in the project's pending list.
