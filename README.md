# SmidgeRAM

SmidgeRAM is a 256-bit near-threshold SRAM hard macro for the always-on domain of a power-management chip on IHP SG13G2. It holds 64 words of 4 bits in 16 rows of 16 columns, 4-way column interleaved, and runs from one supply of 0.55 to 0.65 V (sg13_lv devices only) at 0 to 70 C with a 2 MHz clock. At slow_cold, 0.55 V, a read of a 1 after a 0 on the slowest background, with every input arriving at the setup time, takes 118.7 ns from the CLK pin to Q and 74.7 ns from RWL rising to Q, both within the specification's 150 ns (the datasheet's run plots/read_access on commit 22aa789; datasheet, Timing). Every block is static CMOS, hand-written in SPICE. The datasheet for integration is [SmidgeRAM datasheet](doc/datasheet.md), and the record of the March C- run is [March C- at typical](doc/march.md).

The bit cell is a 10T cross-point cell. Its latch is written differentially from BL and BLB through two series NMOS in each stack, one gated by the row's WL and the other by the column's HS, and it is read single-ended through a two-device stack from RBL to the column's RGND, gated by Q and the row's RWL. Because WL and RWL run by row while HS and RGND run by column, only the cell at the crossing is written or read, and neither a write nor a read half-selects a cell.

## Block diagram

```
            CLK ──► phase generator ──► LATCH_OPEN, PCH_N, WEN, REN, WREL_N
                          ▲ CE_L, WE_L
 CE WE A[5:0] D[3:0] ──► input latches ──► RA[3:0] ──► row decoder ──► WL[15:0], RWL[15:0]
                                     └──► CA[1:0], DL[3:0] ──► column decoder ──► HS[3:0], RGND[3:0], BL/BLB[15:0]
                                                                                   │
                                             16 x 16 array of 10T cells ◄──────────┘
                                                    │ RBL[15:0]
                                             read columns (precharge, keeper, skewed inverter)
                                                    │ RD[15:0]
 Q[3:0] ◄── output latches ◄── column merges (OR of 4) ◄──┘
```

## Results

The figures below come from the `.ci/run` on a clean clone of commit b494360 (SIGNOFF OPEN for the macro, with the listed miss fault_read_stack_narrow and the five self-test rows of the specification's later work open, SIGNOFF PASS for the drawn array, exit 0, 1 h 45 min 48 s), whose sign-off table is build/signoff/smidgeram/spec/table.md, unless the row says otherwise. In it checkerboard_corners, supply_current, retention and read_access ran at reltol=1e-4 with chgtol=1e-16 and trtol=14 and a clock with a breakpoint every 1 ns along its edges, in their own decks, and every other bench under the configuration's settings (design notes, Read from the clock). The macro benches simulate the array extracted from its layout (capacitance only) beside the schematic periphery, which is why signoff prints "met on the schematic" for them. The cell, column and periphery benches simulate schematics. The drawn array is also judged alone in signoff/smidgeram_array.toml. The Model column holds the real-number model's own figures, which the model_agreement bench prints at every corner with the parameter set it has just characterised.

| Row | Limit | Figure | Model | Where | Source |
|---|---|---|---|---|---|
| Checkerboard and its inverse, all 64 words (16 runs of 8 words) | 32 bits a run | 32 bits in every run, no other cell disturbed | | typical, 0.55 V | macro, extracted array |
| Checkerboard at every corner | 32 bits a run | 32 bits in all 10 runs, no other cell disturbed | | every corner at 0.55 and 0.65 V | macro, extracted array |
| Half-selected high node | at least 0.8 VDD | 0.9283 VDD (0.9283 to 0.9586 over the 10 runs) | | fs_hot, 0.55 V | macro, extracted array |
| Read access, RWL to Q, the slowest background | at most 150 ns | 74.71 ns | 77.11 ns | slow_cold | macro, extracted array |
| Hold SNM, mean minus 3 sigma | at least 60 mV | 148.6 mV | | fs_hot, 0.55 V, 40 samples | schematic cell |
| Write margin, mean minus 3 sigma | at least 100 mV | 132.2 mV | | sf_cold, 0.55 V, 40 samples | schematic cell |
| Array standby current | at most 200 nA | 171.8 nA | 170.3 nA | fast_hot | macro, extracted array |
| Supply current at 2 MHz, alternating write and read | at most 4 uA | 0.851 uA (0.85125), of which VDDA 0.197 uA (the datasheet's run datasheet/supply_current on commit 22aa789, 0.85124 uA in all there), each write flipping a checkerboard word that the next cycle reads back | | typical, 0.6 V | macro, extracted array |
| Model access time against the macro | within 15% | worst 4.66% (fast_hot); 1.54, 3.21, 0.43 and 2.35% at typical, slow_cold, sf_cold and fs_hot | | every corner | model against the macro with the extracted array |
| Model access time, RWL to Q | at most 150 ns | | 77.11 ns | slow_cold | model |
| Model standby current | at most 200 nA | | 170.3 nA | fast_hot | model |
| Retention at 0.45 V (stretch) | 256 bits | 256 bits and 16 of 16 bits read back at every corner, WL, RWL and HS at most 0.53 mV during the dip | | 0.45 V | macro, extracted array |
| RBL on/off current ratio (stretch) | at least 1000 | 2936 | | fast_hot | schematic column |
| Area of the drawn array with its read columns (stretch) | | 6825.5 um2 (105.8 by 64.5 um) | | | drawn array |
| Phase order margin in the macro | at least 5 ns | 13.89 ns (13.89 to 35.11 ns over the 10 runs) | | fast_hot, 0.65 V | macro, extracted array |
| Phase order margin on the periphery bench | at least 5 ns | 12.84 ns | | fast_hot, 0.65 V | schematic periphery |
| Phase order under mismatch, mean minus 3 sigma | at least 5 ns | 10.71 ns | | fast_hot, 0.65 V, 40 samples | schematic phase generator and decoders |
| Keeper over read current | at most 0.2 | 0.064 | | sf_cold | schematic column |
| Keeper over the leakage of 16 cells, the selected one holding 0 | at least 10 | 16.59 | | fs_hot | schematic column |
| RWL to RD under mismatch, mean plus 3 sigma | at most 110 ns | 72.98 ns (sigma 6.94 ns) | | slow_cold, 40 samples | schematic column and decoders, RBL and RWL wire from the extracted array |
| Keeper over read current under mismatch, worst sample | at most 0.2 | 0.092 | | sf_cold, 40 samples | schematic column |
| Leading-edge margin, decoder lines settled before WEN and REN start | at least 5 ns | 30.67 ns (30.67 to 38.61 ns over the 10 points) | | slow_cold, 0.55 V | schematic periphery, inputs at the setup time |
| Leading-edge margin under mismatch, mean minus 3 sigma | at least 5 ns | 16.75 ns | | slow_cold, 0.55 V, 40 samples | schematic periphery, inputs at the setup time |
| Read from the clock, CLK to Q, the slowest background | at most 150 ns | 118.67 ns | | slow_cold, 0.55 V | macro, extracted array, inputs at the setup time |
| Array leakage, cells and read columns, all of VDDA | at most 150 nA | 138.9 nA, all 256 cells holding | | fast_hot | extracted array, signoff/smidgeram_array.toml |

Every row of the table is met, and the five self-test rows of the specification's later work are not built yet and stand on the pending list. ngspice 45 stopped five of the ten corner runs and the supply-current run under the configuration's tolerance, and at fast_hot, 0.65 V it accepted steps in which the output latches flipped. Both are the simulator's, and reltol=1e-4 in those decks carries every run; with it, chgtol=1e-16 and trtol=14 take half as many time points (design notes, Simulator stops). Of the two planted faults aimed at the model's access row, the RGND drivers' pull-down drawn in four fingers of 0.15 um is caught, and the read stack narrowed to 0.3 um moves the model and the macro alike but leaves both within the limit, so it is a listed miss on the pending list (signoff/pending, Real-number model), together with the CPU budget. March C- over all 64 words at typical, with reltol=1e-4 in its 20 segments, gave a verdict for all 640 operations and passed them: 320 reads correct and no cell away from the fault-free state at the end of any segment (`make march JOBS=20` on commit b45dff9; March C- at typical). Of the 171.8 nA of standby, the cells and read columns draw 138.9 nA and the VDDA output stages of the bit-line and RGND drivers 32.7 nA (`signoff sim signoff/smidgeram.toml standby_blocks --corner fast_hot` on commit 81ea4f1; design notes, standby current by block).

### Corner runs

The ten runs of checkerboard_corners in the CI run on commit b494360 (wall time from the deck file to the post-script log of each run), at reltol=1e-4, chgtol=1e-16 and trtol=14 with the stepped clock in their deck, each 8 words written and read back at every column select in rows 0 and 15 with the inputs valid only around the rising edge. No run stopped. The hold of Q is timed from the CLK pin at half supply to Q's first fall through 0.9 VDD in a read that follows a read of 1.

| Corner | VDD (V) | Bits read back of 32 | Other cells disturbed | Lowest half-selected high node (VDD) | Phase order margin (ns) | Hold of Q after the CLK rise (ns) | Wall time (min) |
|---|---|---|---|---|---|---|---|
| typical | 0.55 | 32 | 0 | 0.9412 | 24.05 | 13.36 | 45.1 |
| typical | 0.65 | 32 | 0 | 0.9359 | 17.43 | 6.62 | 46.4 |
| slow_cold | 0.55 | 32 | 0 | 0.9550 | 35.11 | 49.62 | 45.9 |
| slow_cold | 0.65 | 32 | 0 | 0.9406 | 23.85 | 13.81 | 48.0 |
| fast_hot | 0.55 | 32 | 0 | 0.9317 | 17.61 | 5.31 | 40.5 |
| fast_hot | 0.65 | 32 | 0 | 0.9307 | 13.89 | 3.12 | 42.4 |
| sf_cold | 0.55 | 32 | 0 | 0.9586 | 21.98 | 16.28 | 41.5 |
| sf_cold | 0.65 | 32 | 0 | 0.9436 | 17.14 | 7.74 | 46.1 |
| fs_hot | 0.55 | 32 | 0 | 0.9283 | 24.00 | 10.95 | 40.4 |
| fs_hot | 0.65 | 32 | 0 | 0.9291 | 18.24 | 5.31 | 42.6 |

### What extraction changed

The same benches on the schematic array with its estimated wire loads (CI run on commit 18a2291) and on the extracted array (CI run on commit d895a2d; the run on 0e3b210 gave the same figures):

| | Schematic array | Extracted array |
|---|---|---|
| Read access, slow_cold | 85.9 ns | 69.3 ns |
| Array standby, fast_hot | 172.2 nA | 171.8 nA |
| Corner checkerboard runs that stop in ngspice | 3 of 10 | 5 of 10 |
| supply_current run | finishes, 0.72 uA | stops at 4.25 us |
| Wall time of a checkerboard run (18 cycles) | 12.3 min | 13.6 to 14.5 min |
| Wall time of a corner run that finishes | 13 to 18 min | 18.5 to 21.4 min |
| Whole CI run | 289 CPU minutes (commit 008b596) | 415 CPU minutes, part of the rise from a slower machine (CPU time) |

The extraction holds 15,653 capacitors, 14,211 of them between nets. Its word lines carry more wire than estimated (WL0 55 fF, RWL0 34 fF, against 8 fF each), and RBL0 19 fF against 12.8 fF, yet the read is faster. Read from the two netlists: each read-stack drain on RBL is drawn with 0.152 um2 of diffusion and a 1.18 um perimeter, shared with the neighbouring cell, against the schematic's default of 0.272 um2 and 2.28 um, so the 16 drains on RBL carry about half the junction capacitance. The extracted devices also carry the kit's post-layout setting pre_layout=0, which trims the modelled gate overlap capacitance that the extraction then counts as wiring. Which of these moves the access time most was not simulated apart.

## Layout

The drawn core is the 16 by 16 array with its 16 read columns, placed from the kit's PCells (SG13_dev) by layout/smidgeram_array.py (`make layout`). The bit cell is 6.5 by 3.7 um. Its two long pull-ups run side by side across the cell and carry Q and QB on their gates, and rows are mirrored in pairs so that neighbours share the VSS edge (bit-line, RBL and source contacts) and the VDDA edge (n-well and its ties). Column lines (BL, BLB, HS, RBL, RGND) run on Metal2 and row lines (WL, RWL, VSS) on Metal3. Every cell has its own substrate and n-well tie. The read column is drawn once at the cell pitch and repeated below the array.

![Bit cell](doc/layout_cell.png)

![Corner of the array](doc/layout_corner.png)

![Whole array](doc/layout_array.png)

The kit's KLayout DRC deck reports no error on the array. It includes the latch-up tie rule LU.b, which the DRC report lists in build/signoff/smidgeram_array/drc/front.lyrdb, and the wide-metal spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.a, TM2.b), which it lists in back.lyrdb, so the project writes no rule script of its own. LVS matches the layout to spice/smidgeram_array_drawn.spice, the devices-only array that spice/gen_array.py types out. The extraction gives 2.6 pF of wiring in all, and every macro bench simulates it in place of the schematic array (Results, what extraction changed).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Inputs are captured on the rising edge. The access runs while CLK is high, and the read bit lines precharge while it is low. |
| CE | input | High to access in this cycle. With CE low the clock only toggles the input latches. |
| WE | input | High for a write, low for a read. |
| A[5:0] | input | Word address. A[1:0] is the column select, A[5:2] the row. |
| D[3:0] | input | Write data. |
| Q[3:0] | output | Read data, invalid from the start of a read until the access time, then held until the next read. |
| VDD | supply | Periphery logic. |
| VDDA | supply | Array, read columns, and the output stages of the bit-line and RGND drivers. Tie it to VDD. |
| VSS | ground | |

Inputs must be valid from 40 ns before the rising CLK edge (setup) to 40 ns after it (hold). The latches close about 20 ns after the rising edge at slow_cold. The corner checkerboard drives every input with its complement outside that window. Bit i of the word at row r and column select c is the cell at row r, physical column 4i + c.

## Architecture

The rising CLK edge closes the input latches and turns the read precharge off. REN rises one gate after the inverted clock when the latched CE and WE select a read, while WEN waits for a starved delay line, and the decoded RWL with RGND, or WL with HS, follow. The decoders settle on the latched inputs before the edge, because every input arrives at least 40 ns ahead of it and the latches are transparent until it, and lead_order holds that margin at every corner and under mismatch. The falling edge drops WEN and REN through a stage pulled down by the inverted clock. A second stage of the delay line then releases the write drivers to VDDA (WREL_N), turns the precharge on and, last, opens the input latches (LATCH_OPEN), so new addresses and data never reach the decoders or bit lines while a word line is high.

A read discharges the selected RBL through the cell against a weak keeper. The skewed inverter raises RD, the four RD lines of a bit group are merged, and the output latch, transparent while REN is high, passes the bit to Q. Q first goes low when REN rises and rises only when a stored 1 has discharged its RBL, so access is timed on a 1 read after a 0 read, from RWL rising to the last crossing of Q.

No write assist is used. The single-cell sizing study in the design notes found a plain sizing (0.15/5 um pull-ups, 0.8/0.3 um bit-line-side and 0.8/0.14 um storage-side stack devices) that meets the write-margin budget at sf_cold with 0.46 nA of cell leakage at fast_hot.

| Block | File |
|---|---|
| Bit cell | spice/smidgeram_bitcell.spice |
| Read column | spice/smidgeram_read_column.spice |
| Array | spice/smidgeram_array.spice, typed out by spice/gen_array.py: cells and read columns only, with no wire loads. The macro benches simulate the array extracted from its layout in its place |
| Array as drawn | layout/smidgeram_array.py, checked against spice/smidgeram_array_drawn.spice (devices only, also typed out by spice/gen_array.py) |
| Row decoder | spice/smidgeram_row_decoder.spice, typed out by spice/gen_row_decoder.py |
| Column decoder and write drivers | spice/smidgeram_column_decoder.spice, typed out by spice/gen_column_decoder.py |
| Phase generator | spice/smidgeram_phase_generator.spice |
| Output latch | spice/smidgeram_latch.spice |
| Input latch | spice/smidgeram_input_latch.spice |
| Input and output | spice/smidgeram_io.spice |
| Macro | spice/smidgeram.spice: the periphery (smidgeram_periphery) with the estimated wire loads of its routes outside the drawn array, and the whole macro (smidgeram), the periphery beside the schematic array, for a user's simulation |

Two short benches check the periphery without the array's cost. benches/periphery.sp holds the pins with their 20 kohm sources, the input latches, the phase generator and both decoders, with the array as lumped kit-device loads, and it times the phase order at every corner and supply. benches/phase_order.sp leaves out the input latches and drives the latched inputs 130 ns after the write's CLK fall, later than the latches open at any corner, so it is cheap enough for 40 mismatch samples at three corners. Its nominal margin at fast_hot, 0.65 V is 10.42 ns (`make crossings` on commit 7c6d2aa), against 10.82 ns from periphery.sp in the CI run, so leaving the latches out costs little accuracy.

The block benches benches/row_decoder.sp and io_check.sp were used while sizing those blocks and are not listed in the sign-off configuration. cell_leakage, column_decoder, standby_blocks (the standby current of the array, one read column and the column decoder, each on its own meter) and output_path are listed as benches without rows, so `signoff sim` runs them and a sign-off run leaves them out. output_path drives the periphery alone with the corner checkerboard's pin sequence, with each RD line driven as a read drives it, and counts the changes of Q outside reads. It is the short bench that showed the output latches flipping at fast_hot, 0.65 V under the configuration's tolerance and not under reltol=1e-4 (design notes, Simulator stops). lead_order holds the periphery bench's circuit with every input arriving at the setup time, and times the last row predecode line, column select, data complement and cycle select to settle against the first rise of WEN and REN, the leading edge that the rows periphery_lead_margin and lead_order_mismatch hold (design notes, Read from the clock).

The macro benches are typed out by benches/gen_macro_benches.py from the access sequences in benches/macro_patterns.py, and benches/macro_post.py turns their raw files into figures with the measurement package smidgeram_meas. Each macro deck places the periphery and the array side by side at its top level, so that signoff puts the array extracted from build/layout/smidgeram_array.gds (capacitance only) in the schematic array's place and renames a probe such as xarray.xr0c0.q to the extracted node xarray.xr0c0_q. Every macro bench fails when a cell does not start from its initial condition, since ngspice drops an initial condition on a node that does not exist.

## Real-number model

model/smidgeram.sv is a real-number SystemVerilog model of the macro for chip-level simulation. It has the macro's pins, with VDD, VDDA and VSS as real ports in volts, and it is compiled with one corner's parameter set, for example `iverilog -g2012 -I model/params/slow_cold model/smidgeram.sv ...`. A write stores the word at the rising CLK edge. A read sets Q unknown at the edge and puts the word on Q after the clock-to-RWL delay and the access time, and Q then holds until the next read. The model prints its standby current at the start and the access time of every read.

The access time is counted from RWL rising to the last change of Q, as the read_access bench counts it, and it is the sum of the read's stages. RGND's fall couples RBL part of the way down, the cell discharges it from there to the read buffer's trip point, and the read buffer, the merge of four columns and the output latch follow, each with a delay that grows with its input edge or its load:

    V_start   = VDDA (1 - C_couple / C_RBL)
    t_fall    = C_RBL VDDA / (I_read - I_keeper)
    t_access  = t_lag
              + C_RBL max(0, V_start - V_trip) / (I_read - I_keeper)
              + D_buffer + S_buffer t_fall
              + D_merge + S_merge (E_buffer + F_buffer t_fall)
              + D_output + R_output C_Q
    I_standby = 256 I_cell + 16 I_column + I_drivers

C_Q is the module parameter Q_LOAD_FF, 10 fF unless the instance sets it.

| Parameter | Unit | Block simulation |
|---|---|---|
| CLOCK_TO_RWL_NS | ns | CLK pin to RWL, the periphery with the extracted RWL and RGND loads |
| READ_GROUND_LAG_NS (t_lag) | ns | RWL rising to RGND down to a tenth of VDDA in the same deck, with the four read cells loading RGND |
| RBL_CAPACITANCE_FF (C_RBL) | fF | RBL of the extracted array on the slowest background, over the swing to the trip point, from two ramps of different length |
| RBL_GROUND_COUPLING_FF (C_couple) | fF | extracted coupling of RBL to the RGND line beside it |
| READ_CURRENT_UA (I_read) | uA | one schematic cell discharging C_RBL in a read, with RWL and RGND replaying the periphery deck, mean from RGND down until RBL is a tenth of VDDA past the trip point |
| KEEPER_CURRENT_UA (I_keeper) | uA | schematic read column's keeper in DC, mean over the swing |
| TRIP_POINT_V (V_trip) | V | read buffer input where RD is at VDD/2, in DC |
| READ_BUFFER_DELAY_NS, READ_BUFFER_SLOPE (D_buffer, S_buffer) | ns, ns/ns | RBL at the trip point to RD at VDD/2 in two reads of the extracted array, the second with C_RBL added to each read RBL, as a straight line in t_fall |
| READ_BUFFER_EDGE_NS, READ_BUFFER_EDGE_SLOPE (E_buffer, F_buffer) | ns, ns/ns | RD's rise time (10 to 90 %, scaled to the whole swing) in the same two reads |
| MERGE_DELAY_NS, MERGE_SLOPE (D_merge, S_merge) | ns, ns/ns | RD at VDD/2 to the merge output, with RD ramped at the first read's rise time and at twice it |
| OUTPUT_DELAY_NS, OUTPUT_RESISTANCE_MOHM (D_output, R_output) | ns, Mohm | merge output through the output latch to Q, with 10 and 20 fF on Q |
| CELL_LEAKAGE_NA, COLUMN_LEAKAGE_NA, DRIVER_LEAKAGE_NA | nA | a holding cell (mean of both states), a read column with its precharge on, and the VDDA output stages of the bit-line and RGND drivers |

The model never passes silently over a condition that the macro would not survive. An input that is unknown, or that moves inside the 40 ns setup or hold window, corrupts the words the access could reach (or Q, for a read) and prints a warning. So does a supply outside 0.55 to 0.65 V at an access, and a read that has not reached Q when CLK falls. A supply below 0.45 V, the lowest at which the array was simulated holding every bit, makes every word unknown.

The model against the macro with the extracted array, each corner at its own supply and temperature. Every figure is from model_agreement in the CI run on commit ed50237. The same access figures came from `signoff sim signoff/smidgeram.toml read_access` at each corner and from the model's testbench (`make model-test`) with the parameter sets that `make model` wrote on commit bedb373, and the CI run on commit 353a5a1 gave the same standby figures.

| Corner | Macro, RWL to Q | Model, RWL to Q | Error | Macro standby, VDDA | Model standby | Model, CLK to RWL |
|---|---|---|---|---|---|---|
| typical | 9.375 ns | 9.455 ns | 0.9% | 5.03 nA | 4.22 nA | 18.8 ns |
| slow_cold | 76.68 ns | 78.05 ns | 1.8% | 0.83 nA | 0.18 nA | 100.7 ns |
| fast_hot | 2.611 ns | 2.729 ns | 4.5% | 171.8 nA | 170.3 nA | 7.5 ns |
| sf_cold | 25.59 ns | 25.13 ns | 1.8% | 1.80 nA | 1.13 nA | 35.9 ns |
| fs_hot | 11.06 ns | 11.22 ns | 1.5% | 59.75 nA | 58.81 nA | 23.8 ns |

At slow_cold the stages of the model and of the macro's read_access waveforms (bit 0) compare as follows: RWL to RGND down 10.79 against 11.21 ns, the discharge to the trip point 2.41 against 4.17 ns, the read buffer 33.92 against 31.26 ns, the merge 12.85 against 11.66 ns, and the output latch into 10 fF 18.08 against 18.39 ns. The read buffer, whose PMOS is still below threshold at the trip point, takes the largest share. Two planted faults aim at the model's row at slow_cold. With the RGND drivers' pull-down drawn in four fingers of 0.15 um the model gives 163.8 ns and the macro 150.66 ns, so the row fails as it should. With the read stack narrowed to 0.3 um the model gives 98.75 ns and the macro 96.07 ns, both within the limit, so that fault is a listed miss (model_agreement and read_access at slow_cold on patched copies, design notes; the faults of the CI run on commit ed50237 gave the model's 163.80 and 98.75 ns again).

At the cold corners the macro's standby of under 2 nA is mostly the simulator's 1 Tohm shunts on its many nodes, which the small characterisation decks do not have, so the two standby figures part there. Where leakage matters, at fast_hot and fs_hot, they agree within 1.6%.

The command bench model_agreement (model/characterise.py) runs at every corner in the sign-off. It simulates the blocks above through the configuration's own netlists, writes that corner's parameter set, runs the model in Icarus on the read_access sequence (model/agreement_tb.sv), and simulates the read_access and standby decks of the macro with the extracted array beside it. It prints access_error_pct, the magnitude of the model's error against the macro, and the model's standby beside the macro's. `make model` runs the same characterisation (the bench model_parameters) and writes the committed sets in model/params/. `make model-test`, part of `make test`, runs the self-checking testbench model/smidgeram_tb.sv against every committed set.

## Commands

Every target looks for the kit under $PDK_ROOT, which defaults to /opt/pdk as in `.ci/run`, and stops with a one-line message if no ihp-sg13g2 kit is there.

Simulate the macro writing and reading 8 words at typical, with the array extracted from its layout (about 14 minutes of CPU), and print the bits it read back correctly:

    make demo

Run the tests, which are the unit tests of the measurement code, the model's self-checking testbench at every corner (`make model-test`) and `signoff run` on every configuration in signoff/:

    make test

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which `.ci/run` prints.

Run the shortest bench of each block (hold_snm, write_margin, keeper_ratio, read_path, phase_order, lead_order) at every process, at 0 and 70 C and at 0.55 and 0.65 V, outside CI, and print the table that the design notes record (about 5 CPU minutes):

    make crossings JOBS=2

Characterise the model at every corner and rewrite its committed parameter sets in model/params (about 12 CPU minutes):

    make model JOBS=2

Run March C- over all 64 words at typical on the macro with the extracted array, outside CI, and write its record in doc/march.md (about 17 CPU hours at the segments' reltol=1e-4: 1,034 CPU minutes and 3 h 31 min on 8 cores in the run on commit b45dff9, which shared the machine with a CI run at a higher share for its first 85 minutes):

    make march JOBS=20

Run the benches behind the datasheet's plots and draw them into doc/ (about 33 CPU minutes):

    make plots JOBS=2

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, required; it runs every bench at the specification's corners and judges each row |
| ngspice 45 | every simulation |
| IHP SG13G2 PDK under $PDK_ROOT | sg13_lv_nmos and sg13_lv_pmos models (PSP 103 through OSDI), the PCells and the DRC deck |
| KLayout | layout/smidgeram_array.py (`make layout`) and the kit's DRC deck, which signoff runs |
| Magic and Netgen | extraction and LVS of the array, run by signoff |
| Icarus Verilog (iverilog, vvp) | the real-number model and its testbenches; `.ci/run` installs it where it is missing |
| Python 3 with numpy and pytest | measurement code and its tests |
| matplotlib | the datasheet's plots (`make plots`) |
| GNU make | the targets above |

## CPU time

Each run is one ngspice process on one core, and the configuration runs ngspice with chgtol=1e-17 and the KLU solver. The corner checkerboard, supply-current, retention and read_access decks add reltol=1e-4, chgtol=1e-16 and trtol=14 with the stepped clock, and the march decks reltol=1e-4 (the design notes explain why). The macro has about 3,300 transistors and, with the extracted array, 15,653 capacitors. Its operating point takes about 17 s and reading the netlist about 12 s. Most of a run goes into evaluating the kit's transistor models: on 1 us of the typical corner deck, 56 s of the 67 s of transient time went into loading the devices and 8 s into factoring the matrix (ngspice's rusage, design notes), about 45 s for each 500 ns clock cycle.

The `.ci/run` on a clean clone of commit b494360, with an empty HOME, exited 0 after 1 h 45 min 48 s of wall time and 818 CPU minutes (49,096 s user and 156 s system, from /usr/bin/time): SIGNOFF OPEN for the macro with only the five self-test rows and the listed miss fault_read_stack_narrow open, SIGNOFF PASS for the drawn array, and every corner run 32 of 32 bits. Against the run on commit 7e493d5, which differs from it only in the clock's points and the model's array reads, five figures of the results table moved by less than a time step of their measures, which the design notes record as a finding (CPU of the landing check). It has the clock point every 1 ns and the shorter array reads of the model (design notes, CPU of the landing check). The machine was slower during this run: the typical checkerboard runs, whose deck did not change, took 23.6 to 25.0 min against 17.2 to 19.0 min in the run on commit 7e493d5, and the corner runs 40.4 to 48.0 min against 35.0 to 46.0. One typical checkerboard run timed alone after it took 648 s of CPU (`signoff sim signoff/smidgeram.toml checkerboard --corner typical --at column_select=0 --at inverse=0 --at row_half=0 -j 1` on commit b494360), which makes the run 76 typical checkerboard runs against 61 for the run on commit 7e493d5. The machine ran slower during the CI run than when that one run was timed, so the count is inflated and does not compare with the earlier one, and a run of over 100 minutes here may not land on a slower machine. What the clock change saves is read from the corner runs' time points instead: 10,235 against 11,553 at typical, 0.55 V and 10,190 against 11,604 at slow_cold, 0.55 V, 11 to 12% fewer.

The `.ci/run` on a clean clone of commit 7e493d5, with an empty HOME, alone on 8 cores, exited 0 after 94 min 23 s of wall time and 737 CPU minutes (44,072 s user and 150 s system, from /usr/bin/time), with the macro's spec rows in 5,376 s and its faults in 277 s. That is 61 typical checkerboard runs, against about 56 on commit be7b943, at 724 s of CPU for one run alone on the same machine (`signoff sim signoff/smidgeram.toml checkerboard --corner typical --at column_select=0 --at inverse=0 --at row_half=0 -j 1` on commit 7e493d5). Against the run on commit be7b943 (708 CPU minutes) it adds the leading-edge rows on lead_order (50 runs of 35 to 66 s, 41 minutes in all) and read_access at the tighter tolerance (371 s), and its macro decks are cut to the cycles that their figures use (design notes, Read from the clock: the fourth attempt and its CPU).

The `.ci/run` on a clean clone of commit 5c2aa4c, with an empty HOME, alone on 8 cores, exited 0 after 91 min 5 s of wall time and 711 CPU minutes (42,511 s user and 137 s system, from /usr/bin/time). The macro's spec rows took 5,214 s and its three faults 241 s, against 803 s for the faults in the run on commit ea21da7: model_agreement now runs the macro's standby and read access decks beside its characterisation, and its two array reads and three output-stage decks side by side, each a single-threaded ngspice process, so the two model_agreement runs on patched copies no longer hold the end of CI on three cores (design notes, Simulator stops). The run is bound by CPU: 711 CPU minutes cannot take less than 89 minutes on 8 cores, and the machine is faster than the one of the run on commit ea21da7 (a checkerboard run took 17.2 to 19.0 min against 19.4 to 23.2, at the same share of a core). On that slower machine the same work would take about 105 minutes, an estimate scaled by the checkerboard runs' ratio and not a run; the landing check there of the code of commit 7c22df4, the same as ea21da7's, was ended at 120 minutes during the macro's faults. The `.ci/run` on a clean clone of commit be7b943, on the same machine, exited 0 after 90 min 44 s and 708 CPU minutes (42,366 s user and 130 s system), with the macro's spec rows in 5,186 s and its faults in 247 s.

The `.ci/run` on a clean clone of commit ea21da7, with an empty HOME, the macro's sign-off at ten slots and the drawn array's beside it, exited 0 after 113 min 35 s of wall time and 812 CPU minutes (48,547 s user and 157 s system, from /usr/bin/time), alone on 8 cores. The macro's sign-off had judged its specification rows 100 min 7 s after the CI began, and then spent 803 s on the faults (two model_agreement runs at slow_cold on patched copies, side by side); the drawn array's configuration ended within its first 12 minutes. On the same machine the run on commit ed50237 took 127 min 27 s and 952 CPU minutes. The cut is the corner runs (38.6 to 45.2 min each against 55.7 to 66.4, 9,208 to 10,209 time points against 18,248 to 20,458), retention (9.8 to 11.0 min against 13.3 to 15.1) and supply_current (16.9 min against 24.2), and the array's configuration no longer runs after the macro's. The 16 checkerboard runs, whose deck is unchanged, took 19.4 to 23.2 min. That machine is slower than the one of the runs on commit b45dff9 and before (the checkerboard runs took 13.6 to 14.9 min there), and 113 minutes leaves only 6 minutes within CI's 120 on it; most of the rest is the 16 checkerboard runs, the ten corner runs and the serial tail of the faults.

The `.ci/run` on a clean clone of commit ed50237, with the corner, supply-current and retention decks at reltol=1e-4 alone, exited 0 after 127 min 27 s and 952 CPU minutes (56,973 s user and 153 s system) on the same slower machine, over CI's 120 minutes.

The `.ci/run` on a clean clone of commit b45dff9, with an empty HOME and the sign-off at ten slots, exited 0 after 89 min 35 s of wall time and 635 CPU minutes (38,024 s user and 94 s system, from /usr/bin/time). The march at the tighter tolerance ran beside it in a process group at the lowest share (autogroup nice 19), so the CI's runs came first on every core: the march's 20 runs took about 7 CPU minutes in all during the first 50 minutes of the sign-off, and about 2 CPU hours in all by the end of the CI run, nearly all of it in the last 20 minutes, when fewer than eight sign-off runs were left (read from ps). Its sign-off gave the same figure in every row as the run on commit a503071. That is just under 90 minutes, and it is set by CPU: 635 CPU minutes on 8 cores cannot take less than about 80 minutes, and the ten corner runs at reltol=1e-4 (about 36 to 38 CPU minutes each) and the 16 checkerboard runs (at most 14 each) make about 90% of it. Ten slots is the cheapest arrangement found that keeps every figure: each corner run keeps its own deck and tolerance, and the other settings tried either stopped runs or flipped the output latches (design notes, Simulator stops). The `.ci/run` on a clean clone of commit a503071, with an empty HOME, exited 0 after 125 min 30 s of wall time and 697 CPU minutes (41,724 s user and 105 s system, from /usr/bin/time). That run shared the 8 cores with the march at the tighter tolerance (20 runs, given a lower share than the CI), so its wall times are longer than the machine alone would give, and its CPU time is somewhat inflated by the sharing. The sign-off then ran one slot a core, and the runs went in the order of the rows: the 16 checkerboard runs first, then eight corner runs, and the last two corner runs (fs_hot) only when the first eight had ended. On the machine alone that order is estimated at about 118 minutes, too near CI's 120. `make signoff` now runs the sign-off with ten slots, so that all ten corner runs go side by side, which the run on commit b45dff9 above measured. The commits after b45dff9 change the documents, the pending list, and two scripts without changing a deck that CI runs: the output_path deck is built from the shared deck lines, and macro_post.py samples Q in one place. On them no whole `.ci/run` was made; on a clean clone the generated decks equal their scripts, pytest and make model-test pass, and the changed macro_post.py, run again on the raw files of the 16 checkerboard and 10 corner runs of the CI run on b45dff9, prints the same figures as that run. The earlier `.ci/run` on a clean clone of commit 353a5a1, before the tighter tolerance, took 51 min 13 s and 364 CPU minutes alone on 8 cores, and the history of the earlier runs is in the design notes (Simulator stops, cost).

The table gives the wall time of each run in the CI run on commit 5c2aa4c, from the times of each run's files, with ten runs sharing 8 cores (about 0.8 of a core a run) while the long runs lasted, and in brackets that of the run on commit ea21da7 on the slower machine. Rows whose bench changed since give the CI run on commit 7e493d5 first, marked with its commit.

| Bench | Runs in CI | Wall time a run |
|---|---|---|
| whole `.ci/run` | 1 | 1 h 45 min 48 s and 818 CPU minutes on 8 cores (commit b494360), 76 typical checkerboard runs at 648 s measured alone after it, on a machine that ran slower during the run; 94 min 23 s and 737 CPU minutes on 8 cores (commit 7e493d5), 61 typical checkerboard runs; 91 min 5 s and 711 CPU minutes on 8 cores (commit 5c2aa4c); 113 min 35 s and 812 CPU minutes on a slower machine (commit ea21da7); 127 min 27 s and 952 CPU minutes on that machine (commit ed50237); 89 min 35 s and 635 CPU minutes (commit b45dff9) |
| checkerboard | 16, 18 cycles each | 23.6 to 25.0 min on commit b494360; 17.2 to 19.0 min (19.4 to 23.2); 648 s of CPU alone in `signoff sim` after the CI run on commit b494360; 13.6 to 14.9 min on commit b45dff9; 757 s of CPU alone in `signoff sim` on commit afe302b |
| checkerboard_corners | 10, 18 cycles each, reltol=1e-4, chgtol=1e-16, trtol=14, a clock point every 1 ns | 40.4 to 48.0 min on commit b494360 (10,093 to 11,375 time points); 35.0 to 46.0 min (38.6 to 45.2) with a point every 0.5 ns; 1,875 s of CPU a run on average in `signoff sim` on commit ed8028f; 55.7 to 66.4 min at reltol=1e-4 alone (commit ed50237) |
| read_access | 1, from its 0 read to the rise after its timed read, reltol=1e-4, chgtol=1e-16, trtol=14 | 6.2 min (commit 7e493d5); 4.8 min (4.9) at the configuration's settings and 4 cycles; 219 s of CPU alone in `signoff sim` |
| model_agreement | 5, one a corner: the stage decks, the model in Icarus, and the macro's read_access and standby decks, up to four ngspice processes at once | 6.9 to 9.4 min (12.2 to 15.0 one deck after another); 200 s of wall time and 555 s of CPU alone at slow_cold in `signoff sim` on commit 5c2aa4c, against 565 and 563 s one deck after another (commit afe302b) |
| supply_current | 1, 10 cycles, reltol=1e-4, chgtol=1e-16, trtol=14 | 20.1 min (16.9); 776 s of CPU in `signoff sim` on commit ed8028f; 24.2 min at reltol=1e-4 alone (commit ed50237) |
| retention | 5, whole macro, 11.5 us with 4 reads, reltol=1e-4, chgtol=1e-16, trtol=14 | 9.0 to 10.7 min (9.8 to 11.0); 455 s of CPU a run in `signoff sim` on commit ed8028f; 13.3 to 15.1 min at reltol=1e-4 alone (commit ed50237) |
| standby | 1, CLK stopped | 1.0 min (34 s) |
| periphery | 10 | 48 to 78 s (56 to 83 s) |
| phase_order | 120 (3 corners, 40 samples) | 15 to 30 s |
| read_path | 40, through benches/read_path.py | 6 to 10 s; 279 s of CPU for the 40 samples at two a time in `signoff sim` (commit 3983902) |
| keeper_ratio | 45 (5 corners, and 40 samples at sf_cold) | 1 to 4 s |
| hold_snm, write_margin | 200 each (5 corners, 40 samples) | 1 to 2 s |
| rbl_ratio | 1 | under 1 s |
| faults | 3: two model_agreement runs at slow_cold on patched copies, and the keeper fault's check | 241 s for the three side by side (803 s in the run on commit ea21da7, one deck after another) |
| lead_order | 50 (10 points, and 40 samples at slow_cold, 0.55 V) | 35 to 66 s, 41 min for the 50 (commit 7e493d5); about 34 s of CPU a run: 4,049 s for 120 mismatch runs at three corners, eight at a time, in `signoff sim` on commit be7b943 |
| output_path | none (no row); outside CI | 1 to 2 CPU minutes a run under the configuration's settings, about 6 with reltol=1e-4 (`signoff sim` on commit 4a481cc) |

The ten corner runs set the length of the CI run. The budget for the whole CI run is 180 CPU minutes, so that CI can finish within its 120 minutes on a 2-core machine. At 737 CPU minutes in the run on commit 7e493d5 (711 on commit 5c2aa4c, 812 on commit ea21da7 and 952 on commit ed50237 on a slower machine, 635 on commit b45dff9, 364 before the tighter tolerance) this is not met, and it is on the pending list. The design notes (Simulator stops) give the settings that were tried and what each cost.
