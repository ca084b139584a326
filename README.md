# SmidgeRAM

SmidgeRAM is a 256-bit near-threshold SRAM hard macro for the always-on domain of a power-management chip on IHP SG13G2. It holds 64 words of 4 bits in 16 rows of 16 columns, 4-way column interleaved, and runs from one supply of 0.55 to 0.65 V (sg13_lv devices only) at 0 to 70 C with a 2 MHz clock. Reads complete within 150 ns at 0.55 V. Every block is static CMOS, hand-written in SPICE.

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

Figures below come from `signoff sim` runs of the benches named, on the schematic (no block is drawn yet). The run that made each figure is named beside it. The rows that the specification sets on the extracted array are judged on the schematic until the array is drawn, and they stay on the pending list for that reason.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| Hold SNM, mean minus 3 sigma | at least 60 mV | 148.6 mV | fs_hot, 0.55 V, 40 samples | schematic cell | `signoff sim signoff/smidgeram.toml hold_snm write_margin keeper_ratio rbl_ratio -j 4` |
| Write margin, mean minus 3 sigma | at least 100 mV | 132.3 mV | sf_cold, 0.55 V, 40 samples | schematic cell | the same run |
| Keeper over read current | at most 0.2 | 0.064 | sf_cold | schematic column | the same run |
| RBL on/off ratio (stretch) | at least 1000 | 2935 | fast_hot | schematic column | the same run |
| Checkerboard at typical | 32 bits a run | 32 bits, no other cell disturbed | typical, 0.55 V, column select 1, inverse 0, row half 1 | schematic macro | `signoff sim signoff/smidgeram.toml checkerboard --corner typical --samples 0 --at column_select=1 --at inverse=0 --at row_half=1` |
| Checkerboard at typical | 32 bits a run | 32 bits in each run, no other cell disturbed | typical, 0.55 V, (column select, inverse, row half) = (0, 0, 1), (1, 1, 0) and (2, 0, 0) | schematic macro, committed netlist and settings | the checkerboard decks that signoff wrote for these three runs, run alone with `ngspice -b` and judged by `benches/macro_post.py checkerboard` |
| Checkerboard at typical, all 16 runs | 32 bits a run | 32 bits in every run | typical, 0.55 V | schematic macro, committed netlist | `.ci/run` on a clean clone of commit 83180c8 (its sign-off run had not finished when these were read) |
| Corner checkerboard, inputs valid only from setup to hold | 32 bits | 32 bits, no other cell disturbed | typical, 0.55 V | schematic macro, committed netlist | `signoff sim signoff/smidgeram.toml retention supply_current checkerboard_corners --corner typical --samples 0 --at vdd=0.55 -j 3` |
| Half-selected high node | at least 0.8 VDD | 0.945 VDD (highest low node 0.033 VDD) | typical, 0.55 V | schematic macro, committed netlist | the same run |
| Phase order margin | above 0 ns | 3.46 ns | typical, 0.55 V | schematic macro, committed netlist | the same run |
| Phase order margin under mismatch, mean minus 3 sigma | at least 5 ns | 11.14 ns at fast_hot (mean 12.01, sigma 0.29), 11.66 ns at sf_cold (mean 13.76, sigma 0.70), 16.14 ns at slow_cold (mean 20.61, sigma 1.49) | 0.65 V, 40 samples at each corner | phase generator and decoders with lumped array loads | `signoff sim signoff/smidgeram.toml phase_order --corner NAME --at vdd=0.65 -j 1`, one corner at a time |
| Supply current at 2 MHz | at most 4 uA | 0.65 uA (VDDA 0.19 uA) | typical at 0.55 V, not the row's 0.6 V | schematic macro, committed netlist | the same run |
| Retention | 256 bits | 256 bits | typical, taken to 0.55 V only, not the row's 0.45 V | schematic array, committed netlist | the same run |
| Read access, RWL to Q | at most 150 ns | 80.7 ns | slow_cold | schematic macro | `signoff sim signoff/smidgeram.toml read_access --corner typical,slow_cold --samples 0` |
| Array standby current | at most 200 nA | 171.3 nA (periphery 215 nA beside it) | fast_hot | schematic macro | `signoff sim signoff/smidgeram.toml standby --corner fast_hot --samples 0` |

The first checkerboard run and the read-access and standby figures were made before the clock pin got its buffer and before the simulator settings of the configuration were last changed, so they stand for the first cut, not for the committed netlist. The other corners of those rows and keeper_hold have benches but no recorded figure on the committed netlist yet. In that CI run the corner checkerboard at sf_cold, 0.65 V stopped in ngspice with the timestep too small as the input latches closed, so checkerboard_corners, half_select_high_node and phase_order_margin are on the pending list. The sign-off run in CI gives every row, and its table (spec/table.md) is the record. No figure here comes from an extracted layout or from the model, since neither exists yet.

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

The rising CLK edge closes the input latches and turns the read precharge off. A starved delay line then raises WEN or REN from the latched CE and WE once the decoders have settled, and the decoded WL with HS, or RWL with RGND, follow. The falling edge drops WEN and REN through a stage pulled down by the inverted clock. A second stage of the delay line then releases the write drivers to VDDA (WREL_N), turns the precharge on and, last, opens the input latches (LATCH_OPEN), so new addresses and data never reach the decoders or bit lines while a word line is high.

A read discharges the selected RBL through the cell against a weak keeper. The skewed inverter raises RD, the four RD lines of a bit group are merged, and the output latch, transparent while REN is high, passes the bit to Q. Q first goes low when REN rises and rises only when a stored 1 has discharged its RBL, so access is timed on a 1 read after a 0 read, from RWL rising to the last crossing of Q.

No write assist is used. The single-cell sizing study in the design notes found a plain sizing (0.15/5 um pull-ups, 0.8/0.3 um bit-line-side and 0.8/0.14 um storage-side stack devices) that meets the write-margin budget at sf_cold with 0.46 nA of cell leakage at fast_hot.

| Block | File |
|---|---|
| Bit cell | spice/smidgeram_bitcell.spice |
| Read column | spice/smidgeram_read_column.spice |
| Array | spice/smidgeram_array.spice, typed out by spice/gen_array.py |
| Row decoder | spice/smidgeram_row_decoder.spice, typed out by spice/gen_row_decoder.py |
| Column decoder and write drivers | spice/smidgeram_column_decoder.spice, typed out by spice/gen_column_decoder.py |
| Phase generator | spice/smidgeram_phase_generator.spice |
| Latch | spice/smidgeram_latch.spice |
| Input and output | spice/smidgeram_io.spice |
| Macro | spice/smidgeram.spice, with the periphery's estimated wire loads |

Two short benches check the periphery without the array's cost. benches/periphery.sp holds the pins with their 20 kohm sources, the input latches, the phase generator and both decoders, with the array as lumped kit-device loads, and it times the phase order at every corner and supply. benches/phase_order.sp leaves out the input latches and drives the latched inputs 130 ns after the write's CLK fall, later than the latches open at any corner, so it is cheap enough for 40 mismatch samples at three corners. Its nominal margin at fast_hot, 0.65 V (11.88 ns) is within 0.03 ns of periphery.sp (11.91 ns).

The block benches benches/row_decoder.sp, column_decoder.sp, io_check.sp and cell_leakage.sp were used while sizing those blocks. They are not listed in the sign-off configuration, so they run only from a configuration that lists them.

The macro benches are typed out by benches/gen_macro_benches.py from the access sequences in benches/macro_patterns.py, and benches/macro_post.py turns their raw files into figures with the measurement package smidgeram_meas.

## Commands

Simulate the macro writing and reading 8 words at typical (about 12 minutes of CPU), and print the bits it read back correctly:

    make demo

Run the tests, which are the unit tests of the measurement code followed by `signoff run` on every configuration in signoff/:

    make test

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which `.ci/run` prints.

Run the shortest bench of each block (hold_snm, write_margin, keeper_ratio, read_path, phase_order) at every process, at 0 and 70 C and at 0.55 and 0.65 V, outside CI, and print the table that the design notes record (about 5 CPU minutes):

    make crossings JOBS=2

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, required; it runs every bench at the specification's corners and judges each row |
| ngspice 45 | every simulation |
| IHP SG13G2 PDK under $PDK_ROOT | sg13_lv_nmos and sg13_lv_pmos models (PSP 103 through OSDI) |
| Python 3 with numpy and pytest | measurement code and its tests |
| GNU make | the targets above |

## CPU time

Each run is one ngspice process on one core. The macro has about 3,300 transistors, and its operating point takes about 15 s with the configuration's settings.

| Bench | Runs in CI | CPU a run |
|---|---|---|
| hold_snm, write_margin | 200 each (5 corners, 40 samples) | under 0.5 s |
| keeper_ratio, rbl_ratio | 5 and 1 | 1.5 to 2.5 s |
| checkerboard | 16, 18 cycles each | about 7 minutes with the first settings, 15.5 to 16 minutes with the committed ones (three runs) |
| checkerboard_corners | 10, 18 cycles each | about 25 minutes of wall time at typical on a loaded machine |
| read_access | 1, 4 cycles | about 4 to 8 minutes |
| standby | 1 | about 3 minutes |
| supply_current, retention | 1 and 5 | about 13 and 6 minutes of wall time at typical on a loaded machine |
| phase_order | 120 (3 corners, 40 samples) | 10 to 12 s on a loaded machine, where periphery.sp took 45 s |

With about 16 minutes a macro run, the 34 macro and array runs come to about 8.5 CPU hours, so a whole CI run takes about an hour on 8 cores, over the 30 minutes aimed at. Its wall time has not been recorded yet.
