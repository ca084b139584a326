# SmidgeRAM datasheet

SmidgeRAM is a 256-bit static RAM hard macro on IHP SG13G2 for an always-on domain at near-threshold supply. It holds 64 words of 4 bits, runs from one supply of 0.55 to 0.65 V at 0 to 70 C with a 2 MHz clock, and uses sg13_lv devices only. Every access is synchronous to the rising CLK edge. A write stores D[3:0] at address A[5:0], and a read puts the word on Q[3:0] while CLK is high and holds it there until the next read.

The array is 16 rows of 16 columns of a 10T cross-point cell, 4-way column interleaved. The cell is written differentially through two series NMOS in each stack, one gated by the row's WL and one by the column's HS, and read single-ended through a two-device stack from RBL to the column's RGND. Only the cell at a crossing is written or read, so no access half-selects a cell.

Every figure below comes from simulation with ngspice and the kit's PSP models, and the Runs section gives the command and commit of each. The macro benches simulate the array extracted from its layout (capacitance only) beside the schematic periphery. Only the array with its read columns is drawn, so the macro's outline, pin placement and total area are not known yet.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Inputs are captured on the rising edge. The access runs while CLK is high, and the read bit lines precharge while it is low. |
| CE | input | High to access in this cycle. With CE low the macro does nothing but toggle its input latches, and Q holds. |
| WE | input | High for a write, low for a read. |
| A[5:0] | input | Word address. A[5:2] selects the row and A[1:0] the column group. |
| D[3:0] | input | Write data. |
| Q[3:0] | output | Read data. It changes only during a read and holds the last word read otherwise. |
| VDD | supply | Periphery logic. |
| VDDA | supply | Array, read columns, and the output stages of the bit-line and RGND drivers. It must be tied to VDD. |
| VSS | ground | |

Bit i of the word at row r and column group c is the cell at row r, physical column 4i + c.

## Operating conditions

| Condition | Value |
|---|---|
| VDD = VDDA | 0.55 to 0.65 V |
| Temperature | 0 to 70 C |
| Clock | 2 MHz, 50 % duty cycle (250 ns high, 250 ns low) |
| Input drive in the benches | 20 kohm source, 10 ns edges |
| Load on each Q in the benches | 10 fF |

The macro is characterized at five corners. The slow and fast corners also select the kit's worst and best resistor, capacitor and HBT models, which change nothing here because the macro contains MOS devices only.

| Corner | Process | Temperature | VDD |
|---|---|---|---|
| typical | tt | 27 C | 0.60 V |
| slow_cold | ss | 0 C | 0.55 V |
| fast_hot | ff | 70 C | 0.65 V |
| sf_cold | sf | 0 C | 0.55 V |
| fs_hot | fs | 70 C | 0.55 V |

## Timing

```
             CLK fall                  CLK rise                               CLK fall
                |                         |                                      |
 CLK        ‾‾‾‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
                |<------- 250 ns -------->|<------------- 250 ns --------------->|
                                   40 ns  |  40 ns
                                |<------->|<------->|
 CE WE A D  xxxxxxxxxxxxxxxxxxxx<======== valid ========>xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
                                          |
                                          |<-->| Q hold
                                          |<------------ CLK to Q ---------->|
 Q (read)   ==== last word read ===============xxxxxxxxxxxxxxxxxxxxxxxxxxxxxx<=== this word ===
```

| Parameter | Min | Max | Worst at | Source | Run |
|---|---|---|---|---|---|
| CLK period | 500 ns | | | | characterized at 2 MHz only |
| CLK high and CLK low | 250 ns | | | | characterized at 50 % duty cycle only |
| Setup of CE, WE, A, D to CLK rise | 40 ns | | | requirement | SmidgeRAM, Pins |
| Hold of CE, WE, A, D after CLK rise | 40 ns | | | requirement | SmidgeRAM, Pins |
| Input latches closed after CLK rise | | 19.97 ns | slow_cold, 0.55 V | schematic periphery | datasheet/periphery |
| CLK rise to Q valid | | 118.67 ns | slow_cold, 0.55 V | extracted | plots/read_access |
| Q held after CLK rise | 3.12 ns | | fast_hot, 0.65 V | extracted | corners/q_hold |

The input latches close at most 19.97 ns after the rising edge, so the 40 ns hold leaves 20 ns of margin at slow_cold. The checkerboard benches drive every input with its complement outside the setup and hold window, so a violation would show as a wrong read-back. The latch figure comes from benches/periphery.sp, which holds the pins, the input latches, the phase generator and both decoders as schematics with the array as lumped loads, at every corner at 0.55 and 0.65 V.

Q holds the last word read until REN rises in the next read. REN rises about one gate after the clock, and Q leaves the last word as soon as it does, because the output latch then passes the precharged merge output. The hold is timed at Q itself, from the CLK pin at half supply to Q's first fall through 0.9 VDD in a read that follows a read of 1, and it is shortest at fast_hot, 0.65 V (3.12 ns) of every corner at 0.55 and 0.65 V (corners/q_hold). A flop that samples Q on the rising edge after the read therefore sees the word read only if its own hold requirement is below 3.12 ns.

The read must also finish while CLK is high, because the output latch closes when REN falls after the CLK fall. CLK to Q is at most 118.67 ns, so at 2 MHz and 50 % duty cycle 131 ns of the high phase are left at slow_cold, 0.55 V. Other clock frequencies and duty cycles have not been simulated.

## Read and write cycles

A cycle starts at the rising CLK edge. The edge closes the input latches and turns the read precharge off. In a read REN rises one gate after the inverted clock, since the decoders have already settled on the latched inputs, which arrive at least 40 ns ahead of the edge. In a write a starved delay line raises WEN. The falling CLK edge ends the access. WEN or REN falls, the word lines come to rest, and only then are the write drivers released to VDDA, the precharge turned on and, last, the input latches opened. New inputs therefore never reach the decoders or bit lines while a word line is high.

In a write cycle (CE and WE high) the selected row's WL and the selected column group's HS rise, and the bit-line drivers put D[3:0] and its complement on BL and BLB of the four columns of the group. Each cell at a crossing of WL and HS is written while CLK is high. Q does not change.

In a read cycle (CE high, WE low) the selected row's RWL rises and the selected group's RGND falls. Each of the four cells at the crossings discharges its RBL against a weak keeper if it stores a 1. The read column's skewed inverter raises RD, the four RD lines of each bit are merged, and the output latch, transparent while REN is high, passes the bit to Q. Q first goes low when REN rises and rises only when a stored 1 has discharged its RBL, so the access time is that of a 1 read after a 0 read. The output latch holds Q after REN falls.

With CE low the clock only toggles the input latches. Standby is specified with CLK stopped low and every input low, which leaves the read bit lines precharged.

## Characteristics

Each figure is given at every corner at that corner's own temperature and supply unless the conditions say otherwise. The source column says what was simulated.

| Source | What was simulated |
|---|---|
| extracted | The macro driven at its pins, with the array extracted from its layout (capacitance only) beside the schematic periphery and its estimated wire loads |
| extracted array | The extracted array alone |
| schematic | The schematic cell, or a column of schematic cells |
| model | The real-number model of the macro, with the parameter set that the model_agreement bench characterised at that corner |

| Characteristic | Conditions | typical | slow_cold | fast_hot | sf_cold | fs_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Read access, RWL to Q (ns) | 0.55 V, slowest background | 16.45 | 74.71 | 5.06 | 25.05 | 10.87 | at most 150 at slow_cold, 0.55 V | extracted | plots/read_access |
| Read access, RWL to Q (ns) | 0.65 V, slowest background | 5.78 | 14.63 | 2.59 | 6.89 | 4.62 | | extracted | plots/read_access |
| Read access, CLK to Q (ns) | 0.55 V, slowest background, inputs at the setup time | 29.67 | 118.67 | 10.57 | 41.85 | 21.66 | at most 150 at slow_cold, 0.55 V (project row) | extracted | plots/read_access |
| Read access, CLK to Q (ns) | 0.65 V, slowest background, inputs at the setup time | 12.38 | 27.56 | 5.82 | 14.64 | 9.95 | | extracted | plots/read_access |
| Read access of the model, RWL to Q (ns) | each corner's own supply | 9.455 | 78.05 | 2.729 | 25.13 | 11.22 | at most 150 at slow_cold | model | model/stages |
| Read access of the macro, RWL to Q (ns) | each corner's own supply, slowest background | 9.375 | 76.68 | 2.611 | 25.59 | 11.06 | at most 150 at slow_cold | extracted | model/read_access |
| Model against macro, read access (%) | each corner's own supply | 0.85 | 1.78 | 4.50 | 1.79 | 1.49 | at most 15 | model and extracted | model/stages and model/read_access |
| Read access of the model, CLK to Q (ns) | each corner's own supply | 18.57 | 121.81 | 5.98 | 41.86 | 22.12 | none set | model | model/clock_to_q |
| Supply current at 2 MHz, alternating write and read (uA) | VDD and VDDA together, 0.5 to 4.5 us, four writes, each flipping a checkerboard word that the next cycle reads back at the same address, inputs changing at the CLK fall | 0.851 | 0.735 | 1.424 | 0.762 | 0.863 | at most 4 at typical | extracted | datasheet/supply_current |
| Supply current at 2 MHz, of which VDDA (uA) | the same pattern, 0.5 to 4.5 us | 0.197 | 0.161 | 0.424 | 0.173 | 0.243 | | extracted | datasheet/supply_current |
| Corner checkerboard, bits read back of 32 | 0.55 and 0.65 V | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | at least 32 | extracted | CI run on commit b45dff9 (the same on a503071) |
| Lowest half-selected high node (VDD) | 0.55 and 0.65 V | 0.941, 0.936 | 0.955, 0.941 | 0.932, 0.931 | 0.959, 0.944 | 0.928, 0.929 | at least 0.8 | extracted | CI run on commit b45dff9 (the same on a503071) |
| Phase order margin in the macro (ns) | 0.55 and 0.65 V | 19.14, 14.22 | 30.83, 19.52 | 14.92, 11.99 | 16.55, 13.32 | 20.40, 15.42 | at least 5 (project row) | extracted | CI run on commit b45dff9 (the same on a503071) |
| Standby current of VDDA (nA) | CLK stopped low | 5.03 | 0.83 | 171.80 | 1.79 | 59.75 | at most 200 at fast_hot | extracted | plots/standby |
| Standby current of VDD (nA) | CLK stopped low | 4.99 | 0.37 | 249.98 | 3.72 | 19.46 | none set | extracted | plots/standby |
| Standby current of VDD and VDDA (nA) | CLK stopped low | 10.02 | 1.20 | 421.78 | 5.51 | 79.21 | none set | extracted | plots/standby |
| Standby current of VDDA, model (nA) | CLK stopped low | 4.22 | 0.18 | 170.34 | 1.13 | 58.81 | at most 200 at fast_hot | model | model_agreement |
| Hold SNM, mean (mV) | 0.55 V, 40 samples | 218.0 | 231.2 | 190.0 | 233.3 | 175.0 | | schematic | datasheet/hold_snm |
| Hold SNM, sigma (mV) | 0.55 V, 40 samples | 6.55 | 5.24 | 8.42 | 4.46 | 8.79 | | schematic | datasheet/hold_snm |
| Hold SNM, mean minus 3 sigma (mV) | 0.55 V, 40 samples | 198.3 | 215.5 | 164.7 | 219.9 | 148.6 | at least 60 | schematic | datasheet/hold_snm |
| Write margin, mean (mV) | 0.55 V, 40 samples | 228.1 | 168.8 | 291.1 | 161.8 | 301.0 | | schematic | datasheet/write_margin |
| Write margin, sigma (mV) | 0.55 V, 40 samples | 9.95 | 10.73 | 8.49 | 9.87 | 9.32 | | schematic | datasheet/write_margin |
| Write margin, mean minus 3 sigma (mV) | 0.55 V, 40 samples | 198.3 | 136.7 | 265.7 | 132.2 | 273.0 | at least 100 | schematic | datasheet/write_margin |
| Bits retained at 0.45 V | VDD and VDDA 0.45 V for 5 us, CLK stopped low, every input low | 256 | 256 | 256 | 256 | 256 | 256 (stretch) | extracted | datasheet/retention |
| Bits read back after the dip, of 16 | one word of each column select at 0.55 V | 16 | 16 | 16 | 16 | 16 | | extracted | datasheet/retention |
| RBL on/off current ratio | | 37335 | 104300 | 2936 | 112460 | 2329 | at least 1000 at fast_hot (stretch) | schematic | datasheet/rbl_ratio |
| Area of the drawn array with its read columns | | 6825.5 um2 (105.8 by 64.5 um) | | | | | (stretch) | drawn array | CI run on commit 654f501 (SmidgeRAM, Results) |

Every row with a limit meets it where the specification sets it. We note the following for integration.

- RWL rises 43.96 ns after the CLK pin at slow_cold, 0.55 V, once the clock input, REN, the row's select gate and its word-line driver have switched (plots/read_access).
- With every input arriving at the setup time, the row predecode lines, column selects and cycle selects of a read must settle before REN starts to rise, one gate after the CLK edge. Without mismatch the read's margin between the two is 30.67 ns at ss, 0 C, 0.55 V and at least 34.6 ns at every other process, temperature and supply, and it is smaller than the write's everywhere, since WEN still waits for the delay line (`make crossings` on commit fcbf250; design notes, Read from the clock). The rows periphery_lead_margin and lead_order_mismatch hold this leading edge at every corner and over 40 mismatch samples at slow_cold, 0.55 V. Inputs later than the setup time are not covered.
- Every read access figure is a 1 read after a 0 on the slowest background found: all 16 cells of each column that the timed read reads hold 1, so the 15 unselected cells hang the drain capacitance of their read stacks on RBL. The first read gives 0000 from row 1 at column select 1, whose columns hold 0 in row 1, and the timed read gives 1111 from row 1 at column select 0. The checkerboard background that the figures before commit bedb373 used gave 69.3 ns at slow_cold.
- The periphery draws more standby current on VDD than the array draws on VDDA at fast_hot (250.0 against 171.8 nA), so the macro's total standby there is 421.8 nA. The specification bounds the array's share alone.
- Standby figures of about 1 nA are at the level of the simulator's shunts. Every run places 1 Tohm from each node to ground (design notes, Failures and fixes), which adds about 0.6 pA for each node at VDD and under 1 nA in the whole macro, so the slow_cold figures are upper bounds.
- The real-number model (model/smidgeram.sv, README, Real-number model) sums the read's stages, each from its own block simulation, and agrees with the macro's read access within 4.5% at every corner. Its standby agrees within 1.6% of the standby bench's figure at fast_hot and fs_hot. At the cold corners the macro's standby of under 2 nA is mostly the simulator's shunts on its many nodes, which the model's small characterisation decks do not have, so the two differ there by 37 to 78% of a figure below 2 nA. The model's CLK to Q adds the clock-to-RWL delay of the periphery deck to its access time.
- Hold SNM and write margin come from the schematic cell with mismatch at 0.55 V, where they are smallest. They are not taken from the macro.
- The retention run holds the whole macro, periphery included, with CLK stopped low and every input low. VDD and VDDA ramp together from 0.55 to 0.45 V, hold there for 5 us and ramp back, then the run counts the 256 storage nodes that kept their checkerboard and reads one word of each column select through the macro. No WL, RWL or HS rose more than 0.53 mV during the dip at any corner. Longer times at 0.45 V and lower supplies have not been simulated, and the model makes every word unknown below 0.45 V.

The supply-current and corner checkerboard decks run at reltol=1e-4 with chgtol=1e-16 and trtol=14, under which every one of their runs finishes (design notes, Simulator stops). The supply current depends on the pattern and rises with address and data activity, since every input that changes switches nodes of the input latches, decoders and drivers. A pattern in which address and data change every cycle was not simulated.

## Plots

![Hold butterflies](hold_snm_butterfly.png)

Hold butterflies of the schematic cell at every corner at 0.55 V, without mismatch (plots/hold_snm). The legend gives each corner's SNM. With mismatch the smallest mean minus 3 sigma is 148.6 mV at fs_hot (datasheet/hold_snm).

![Write margin sweep](write_margin_sweep.png)

Bit-line sweep write of the schematic cell at sf_cold, 0.55 V, without mismatch (plots/write_margin). BL falls slowly from VDD with WL and HS high, and the write margin is the bit-line voltage at which Q falls through VDD/2. The BLB sweep gives the same figure.

![Read access](read_access.png)

Read access against supply at every corner, RWL to Q and CLK to Q, on the macro with the extracted array (plots/read_access).

![Read waveform](read_cycle.png)

Two reads at slow_cold, 0.55 V, on the slowest background: the word 0000 from row 1 at column select 1 and then 1111 from row 1 at column select 0 (plots/read_access, the slow_cold run at 0.55 V).

![Standby current](standby_current.png)

Standby current of VDDA and VDD against temperature at every process, each at its corner's supply, with CLK stopped low (plots/standby). The table takes each corner's figure at its own temperature from the same runs.

![Drawn array](layout_array.png)

The drawn array of 16 by 16 cells with its 16 read columns below it, 105.8 by 64.5 um, drawn by layout/smidgeram_array.py (`make layout`) and pictured by layout/snapshot.py in `make plots`.

## Runs

The plots and the rows marked plots/ come from `make plots`, which runs each bench into its own folder under build/plots and then draws with doc/plots.py. The rows marked datasheet/ and model/ come from single commands, run one after the other before commit 22aa789. The plots/ runs on commit 3983902 ran four ngspice processes at a time and every other command at most two. On commit 22aa789, plots/read_access, plots/standby and datasheet/supply_current ran side by side on 8 cores, eight ngspice processes at a time.

| Run | Command | Commit | CPU and wall time |
|---|---|---|---|
| plots/hold_snm | `signoff sim signoff/smidgeram.toml hold_snm --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55 --samples 0 -j 4 --out build/plots/hold_snm` | 3983902 | 40 min CPU and 11 min wall for the four plots/ runs of that commit together in the first `make plots JOBS=4`, with `make crossings JOBS=4` beside it |
| plots/write_margin | `signoff sim signoff/smidgeram.toml write_margin --corner sf_cold --samples 0 -j 4 --out build/plots/write_margin` | 3983902 | |
| plots/read_access | `signoff sim signoff/smidgeram.toml read_access --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55,0.65 --samples 0 -j 4 --out build/plots/read_access` | 22aa789 | 232 to 289 s a run and 43 min for the ten, from each run's file times, 13 min wall |
| plots/standby | `signoff sim signoff/smidgeram.toml standby --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at temp=0,27,70 --samples 0 -j 1 --out build/plots/standby` | 22aa789 | 29 to 89 s a run and 14 min for the 15, from each run's file times, 10 min wall |
| model/stages | `make model` (the model_parameters bench at every corner, which writes model/params), then `make model-test`, whose testbench prints the model's RWL to Q and CLK to Q with each corner's parameter set; model_agreement in the CI run on commit ed50237 gave the same figures | bedb373 | model_parameters about 306 s of CPU at slow_cold; not timed at the other corners |
| model/read_access | `signoff sim signoff/smidgeram.toml read_access --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 0`, each corner at its own supply and temperature; model_agreement in the CI run on commit ed50237 gave the same figures | bedb373 | 178 s of CPU at slow_cold; not timed at the other corners |
| model/clock_to_q | `make model-test`, whose testbench prints the model's RWL to Q and CLK to Q with each corner's committed parameter set | 22aa789 | under 2 s of CPU for the five corners |
| corners/q_hold | `.ci/run` on a clean clone, whose checkerboard_corners times the hold of Q at every corner at 0.55 and 0.65 V (7.74 ns at sf_cold and 5.31 ns at fs_hot, 0.65 V). At the other eight points it gave the figures of `signoff sim signoff/smidgeram.toml checkerboard_corners` on commit fcbf250 (design notes, Read from the clock: the fourth attempt) | 7e493d5 | 94 min 23 s and 737 CPU minutes for the whole CI run, exit 0 |
| model_agreement | `signoff sim signoff/smidgeram.toml model_agreement --corner typical,slow_cold,fast_hot --samples 0 -j 3`, then the same with `--corner sf_cold,fs_hot -j 2`, for the model's standby only; its leakage decks have not changed since, and from commit 353a5a1 on the macro's standby is the standby deck's own figure | 48dfa59 | 5.6 to 7.1 CPU minutes a corner in the CI run on c2b4e8c |
| datasheet/hold_snm | `signoff sim signoff/smidgeram.toml hold_snm --samples 40 -j 2 --out build/datasheet/hold_snm` | dea50ce | 104 s CPU, 65 s wall |
| datasheet/write_margin | `signoff sim signoff/smidgeram.toml write_margin --samples 40 -j 2 --out build/datasheet/write_margin` | dea50ce | 142 s CPU, 99 s wall |
| datasheet/rbl_ratio | `signoff sim signoff/smidgeram.toml rbl_ratio --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 0 -j 2 --out build/datasheet/rbl_ratio` | dea50ce | 4 s CPU, 3 s wall |
| datasheet/retention | `signoff sim signoff/smidgeram.toml retention`, the row's five corners at its 0.45 V, on the whole macro; the CI run on commit ed50237 gave the same figures | 1dbd99f | 442 to 565 s of CPU a run |
| datasheet/periphery | `signoff sim signoff/smidgeram.toml periphery --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55,0.65 --samples 0 -j 2 --out build/datasheet/periphery` | dea50ce | 296 s CPU, 149 s wall |
| datasheet/supply_current | `signoff sim signoff/smidgeram.toml supply_current --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 0 -j 3 --out build/datasheet/supply_current` | 22aa789 | 64 min CPU (3,817 s user and 7 s system), 26 min wall, exit 0 |

The plots/hold_snm and plots/write_margin runs simulate commit 3983902 with one row's reason text changed in the configuration, which changes no deck, and that text is committed in ee4f8e8. plots/read_access and plots/standby simulate commit 22aa789, whose decks and netlists equal those of commit fcbf250, on which `make plots` drew the committed read access, read waveform and standby plots. doc/plots.py, run on the 22aa789 runs with hold_snm and write_margin run again on that commit, drew all five committed plots again byte for byte. The model/stages and model/read_access runs simulate commit bedb373, whose decks and netlists equal those of 3983902. The retention runs simulate commit 1dbd99f, whose retention deck and netlists equal those of bedb373. datasheet/supply_current simulates commit 22aa789. For the other datasheet/ rows, commits da910d3 and dea50ce add only the plot script, its Makefile target, its plots and the layout snapshot's whole-array view to commit cd27e04, whose circuits and benches equal those of commit 654f501, so each of those runs simulates what that landing CI run simulated. The hold SNM and write margin statistics are read from each run's spec/values.csv, which holds mean minus and plus 3 sigma, and CLK to Q is computed by doc/plots.py from the read_access raw files with the measurement package's access timing, in the same read cycle as the bench's own RWL to Q.
