# Funsync

Funsync is a fractional-N all-digital PLL on SKY130 that makes a 600 to 800 MHz sampling clock for data converters from a 50 MHz reference, at 1.8 V ±5% from -40 to 125 °C. The frequency control word (FCW) runs from 12 to 16 with 16 fractional bits, a 763 Hz step. The phase detector is a DTC-assisted snapshot TDC with phase prediction: the fractional part of the reference accumulator predicts where the next DCO edge falls, a digital-to-time converter (DTC) delays the reference by that fraction, and a short eight-stage flash TDC sees only the residual. The oscillator is a three-stage current-starved ring with a switched MIM coarse bank and a fine bank of switched NMOS gates whose upper bits are thermometer-coded, and the loop filter is a digital proportional-integral filter clocked at the reference.

```
                 DTC_CODE[8:0]                         TDC[7:0], VPA[4:0], CKR
            +-----------------------------------------------------------+
            v                                                           |
 FREF ---> dtc --FREF_DLY--> snapshot --TDC_START, CKVS--> tdc -----> logic
                               ^    ^                                   |
                               |    +-- VPA raw --- vpa <--+            |
                               |                           |            |
 bias --VBN--> dco --CKV-------+---------------------------+            |
                ^   |                                                   |
                |   +---> outbuf --> CKOUT      OUT_EN <----------------+
                +---- BAND[4:0], FINE[7:0] -----------------------------+
```

The phase error is PHE = wrap32(R_int - VPA) + (TDC - 4)·ρ/K_DTC in DCO cycles, positive when the DCO lags. The PI filter drives FINE through a first-order sigma-delta, and the next DTC code is computed a reference cycle ahead.

## Results

Every figure below comes from one sign-off run (`signoff run signoff/funsync.toml`, within `.ci/run` on a clean clone) of commit 1fca52e. Transistor rows are from the schematic, since no block is drawn yet. Model rows come from the real-number model running the logic, on tables from block runs of the schematic at the same corner. The specification's limit is in the second column.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Lowest band frequency, fine code 255, MHz (`dco.fmin_mhz`) | schematic | ≤ 600 | 436.8 | 343.7 | 554.6 |
| Highest band frequency, fine code 0, MHz (`dco.fmax_mhz`) | schematic | ≥ 800 | 1122.8 | 981.5 | 1272.4 |
| The same at the slow corner at -40 °C, MHz | schematic | ≥ 800 | | **744.5** | |
| Least overlap of adjacent bands, % of a band step (`dco.overlap_pct`) | schematic | ≥ 20 | 248.6 | 222.1 | 258.3 |
| Highest frequency at any code, MHz (`dco.ceiling_mhz`) | schematic | ≤ 1500 | 1122.8 | 981.5 | 1272.4 |
| DTC range, ns (`dtc.range_ns`) | schematic | ≥ 1.67 | 2.98 | 4.37 | 2.05 |
| DTC INL over one 800 MHz period, ps (`dtc.inl_ps`, stretch, judged on the extracted layout) | schematic | ≤ 3 | 1.89 | **3.16** | 1.58 |
| Snapshot errors over a swept CKV period (`snapshot.errors`) | schematic | 0 | 0 | 0 | 0 |
| VPA sample's margin to the counter's transitions, ps (`snapshot.count_margin_ps`, a row of the project) | schematic | ≥ 100 | 509.7 | 449.6 | 555.2 |
| Counter errors at 600 MHz, 800 MHz and 1.5 GHz (`vpa.errors`) | schematic | 0 | 0 | 0 | 0 |
| Bias start to within 2%, us (`bias.start_us`) | schematic | ≤ 2 | 0.040 | 0.047 | 0.031 |

The logic, the model, the bias and the DCO changed after that run. The whole-loop run on the schematic (`signoff sim signoff/funsync.toml loop` at each corner) and the jitter on commit 9896852, and the logic bench (`signoff sim signoff/funsync.toml logic`, tt tables of `tests/cases/model_tt`) on commit 69d7d35 give the rows below. The other model rows come from runs outside sign-off on the logic of commit 97dc5d7: the model bench (`python3 -m funsync.model_bench --tables`) on the schematic tables of its own `signoff sim` runs of commit e3463f0 (each corner, no mismatch samples), and the crossing rows' channels, seeds and run lengths on the schematic tables of `make model-crossings` on that commit.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Whole loop locked, reference cycles within 5% of a period (`loop.lock_cycles`, schematic) | ≥ 20 | 21 | 21 | 21 |
| Start phase error of that run, DCO cycles | ≥ 0.25 | 0.28 | 0.32 | 0.31 |
| Power of every transistor block in lock, mW (`loop.power_mw`, schematic) | ≤ 22 | 2.89 | 2.62 (not judged) | 3.23 (not judged) |
| Lock from reset release that holds to the end of the run, worst of seven channels, us (`model.lock_us`) | ≤ 20 | 15.92 | 16.76 | 17.32 |
| The same on FCW 13.5, 13.96 and 15.96, us (`model.reset_lock_us`) | ≤ 20 | 15.62 | 16.14 | 17.14 |
| The same on FCW 12.0 and 12.3 with the CKR retimers powered up high, us (`model.retime_high_lock_us`) | ≤ 20 | 15.90 | 15.18 | 17.80 |
| The same on FCW 12.004, 12.3, 15.01 and 15.996 with DCO noise seeds 1 to 3, slow corner at 1.71 V and -40 °C (`lock_cold_slow`) and fast corner at 1.89 V and 125 °C (`lock_hot_fast`), us (`model_crossing.lock_us`) | ≤ 20 | | 17.18 | 18.80 |
| The same on FCW 12.004 with DCO noise seeds 1 to 40, fast corner at 1.89 V and 125 °C (`lock_seeds_hot_fast`), us (`model_crossing.seed_lock_us`) | ≤ 20 | | | 19.76 |
| Failed model assertions in those runs (`model_crossing.assertions`) | 0 | | 0 | 0 |
| DTC gain error at 100 us on FCW 15.7 and 12.3, % (`model.dtc_gain_error_pct`) | ≤ 1 | 0.23 | 0.06 | 0.12 |
| K_REF against the DTC table at 100 us on FCW 15.99 and 13.02 started from reset, % (`model.reset_gain_error_pct`) | ≤ 1 | 0.08 | 0.35 | 0.48 |
| The same on FCW 15.99 and 15.996, worst of DCO noise seeds 1 to 16, % (`model.seed_gain_error_pct`) | ≤ 1 | 0.79 | **1.10** | 0.67 |
| DTC gain settled within 1%, us (`model.dtc_settle_us`) | ≤ 100 | 9.9 | 12.6 | 12.0 |
| Worst line of the phase spectrum from 10 kHz to 25 MHz over the spur channels, dBc (`model.spur_dbc`) | ≤ -35 | -37.2 | -38.8 | -38.3 |
| The same on FCW 15.99 and 13.02 started from reset, dBc (`model.reset_spur_dbc`) | ≤ -35 | -42.9 | -41.1 | -44.0 |
| Integrated jitter, ps rms (`model.jitter_ps`, an estimate from simulated device noise) | ≤ 15 | **68.6** | | |
| The same as the spur row over five mismatch samples at tt, dBc (`frac_spur_mismatch`, from the clean-clone `.ci/run` of commit 1bb555c) | ≤ -35 | **-31.9** (sample 2; the others -38.7, -32.8, -40.1 and -35.4) | | |
| Failed model assertions (`model.assertions`) | 0 | 0 | 0 | 0 |
| Logic bench failures around the model over 59 cases, and unknown outputs after reset | 0 | 0 and 0 | | |
| Stored start with the CKR retimers powered up high, us (`logic.retime_high_stored_lock_us`) | ≤ 20 | 2.62 | | |

The DCO's fine bank, plate keepers and bias trim changed after the run of commit 1fca52e. The `dco` bench reads the band plan at every TRIM code that a band search can leave, and its fine runs at the code that a search for 785 MHz leaves. The tt column comes from `signoff sim` of the dco bench at tt, and the slow and fast columns and the crossing rows from `make dco-crossings`, whose crossings include the slow and fast corners' process, supply, temperature and passives, all on the circuits of commit 667ec51 (schematic). The row `fine_carry` (`dco.fine_carry_min_lsb`, at least 1 LSB) holds the smallest frequency drop over every carry of the fine bank in mean steps.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest band frequency, fine code 255, MHz | ≤ 600 | 408.2 | 329.7 | 501.5 |
| The same at the fast corner at 125 °C (TRIM 0 and 1), MHz | ≤ 600 | | | 518.1 |
| Highest band frequency, fine code 0, MHz | ≥ 800 | 931.8 | 875.6 (TRIM 1 and 2) | 1050.6 |
| The same at the slow corner at -40 °C (TRIM 1 to 5), MHz | ≥ 800 | | 868.6 | |
| The same at tt with 1.71 V and -40 °C (TRIM 1 to 3), MHz | ≥ 800 | 916.1 | | |
| Least overlap of adjacent bands, %, and at the three crossings | ≥ 20 | 307.2 and 257.9 | 242.7 and 176.1 | 414.8 and 504.7 |
| Highest frequency at any code, MHz | ≤ 1500 | 931.8 | 875.6 | 1050.6 |
| Smallest carry step of the fine bank, LSB | ≥ 1 | 1.274 | 1.012 (TRIM 2) | 1.179 |

Figures in bold miss their limit and stand in `signoff/pending` with their cause. That run took 3382 s on an 8-core machine and ended in SIGNOFF OPEN, with every failed item on the pending list and all three faults caught. On the worst spur channel of every corner no line stands above the model's noise, so the spur figure there is the highest line that the noise of its record could hide. The model's DCO still carries the plan's assumed noise, not the simulated one. The jitter is dominated by flicker noise of the bias cell reaching the ring through an unfiltered VBN, 68.6 ps at tt on commit 9896852. A ring fed from a filtered tail (commit d6c9f7f) brought the model's jitter to 10.4 ps at tt but limit-cycled in the whole loop at slow, so the landed ring stays for now. The logic does not yet meet timing at the slow corner: `make timing`, unplaced and unsized with the flow's cell mapping, gives -4.77 ns of setup slack and 128 violating endpoints on commit 608117f, on a path from the TDC register through PHE and the filter's gains to its integrator.

The whole-loop run is on FCW 15.7 (785 MHz), 38 reference cycles at every corner, with `funsync_logic` in its stored-calibration start. Its stored BAND, FINE, K_REF, TDC stage and DCO gain come from short block runs at the corner and are the reset values of the logic's registers. The start searches the DTC code until the TDC reads inside its range and aligns there. From cycle 12 the reference edges come 0.3 DCO period early, and the loop must take out that lag. The `release` and `step` whole-loop runs and the OpenROAD flow of the logic are not built yet and stand in `signoff/pending`, together with the DTC layout and its planted fault.

![Lock transient](doc/lock_transient.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `funsync_top.sp`, which joins them |
| `benches/` | ngspice decks of the block benches, and the d_cosim wrapper and stand-ins of the whole-loop run |
| `rtl/` | The logic in SystemVerilog, from the sequencer and band search to the register block |
| `model/` | Behavioural stand-ins of the analog blocks, and the real-number model of the PLL around the logic (`doc/model.rst`) |
| `funsync/` | Measurement code, bench post scripts, and the scripts of the whole-loop and DTC benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, self-checking logic benches, planted faults |
| `doc/` | Design notes and the design review table |

## Use

Two commands do all the set-up on a fresh machine. `make` runs the main job, the real-number model from reset at the typical corner on tables from block runs at that corner, and prints its figures (about twelve CPU minutes). `make loop` runs the whole loop on transistors at the typical corner (about 47 CPU minutes). `make test` installs the Python packages and runs the tests of the measurement code and the logic. `make timing` synthesises the logic onto the slow sky130hd library, unplaced, and prints its worst setup slack and path with OpenSTA. A block bench runs with `make bench BENCH=dco CORNER=slow`, the block benches at the crossings of the ranges with `make crossings`, the dco bench at all twelve crossings of the supply and temperature ranges with `make dco-crossings`, the model from reset on tables from block runs at each of them with `make model-crossings`, and the full sign-off with `make signoff`. `make dtc-sweep CORNER=slow` times every DTC code up to one 800 MHz period past the span, the full sweep that the `dtc` bench samples in segments. `make drift` runs the DCO drift bench, which no row reads, at tt, slow and fast. It prints the supply pushing and the temperature drift at band 8 and at the band nearest 800 MHz, both at fine code 128, and how far fine code 134 of that band moves over 500 ns at the corner's own temperature and supply, and leaves its tables in build/signoff/drift.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with `read_slang`, and the SKY130 PDK under `$PDK_ROOT`. Python packages are listed in `requirements.txt`.

## Sign-off

`signoff run signoff/funsync.toml` judges every row of the specification at the tt, slow and fast corners. Only a last line of SIGNOFF PASS is signed off. Until every row is met, the verdict is SIGNOFF OPEN at best, and `signoff/pending` lists each row, cell and fault that is not met or not built yet, with its reason and best figure. CI (`.ci/run`) runs `make test`, the whole sign-off, and prints the pending list.
