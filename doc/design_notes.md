# Design notes

Each note records a design failure met while building the first cut, with its cause and the fix.

## Bit cell sizing

The cell was sized before the array, by single-cell DC benches at the five corners of the specification at 0.55 V. Write margin is the bit-line sweep (the smaller of the two sides), hold SNM the smaller butterfly lobe, and leakage the whole VDDA current of one cell in hold at fast_hot with the bit lines at VDDA. The sweep below is nominal (no mismatch). The chosen sizing was then run with 40 mismatch samples by `signoff sim signoff/smidgeram.toml write_margin` and `hold_snm` with `--samples 40 --at vdd=0.55`.

Sizing key: P1/P2, N1/N2, N3/N4 (bit-line side), N5/N6 (storage side), as W x L in um. N7/N8 were 0.3/0.13 during the sweep.

| Sizing | WM sf_cold (mV) | WM slow_cold (mV) | SNM fs_hot (mV) | Leakage fast_hot (nA) |
|---|---|---|---|---|
| 0.15x0.13, 0.3x0.13, 0.5x0.13, 0.5x0.13 (first guess) | 12 | 89 | 204 | 0.54 |
| 0.15x0.13, 0.3x0.13, 0.8x0.13, 0.8x0.13 | 46 | 120 | 204 | 0.60 |
| 0.15x0.3, 0.3x0.13, 0.8x0.13, 0.8x0.13 | 61 | 89 | 214 | 0.49 |
| 0.15x0.5, 0.3x0.13, 0.8x0.13, 0.8x0.13 | 70 | 91 | 211 | 0.42 |
| 0.15x0.8, 0.3x0.13, 0.8x0.13, 0.8x0.13 | 80 | 100 | 208 | 0.40 |
| 0.15x5, 0.3x0.13, 0.8x0.3, 0.8x0.14 (chosen) | 173 (ss), 162 mean (sf) | 173 | 175 mean | 0.46 |

With 40 samples at 0.55 V the chosen cell gives the following.

| Corner | WM mean / sigma / mean - 3 sigma (mV) | SNM mean / sigma / mean - 3 sigma (mV) |
|---|---|---|
| typical | 228.4 / 10.0 / 198.5 | 218.0 / 6.6 / 198.3 |
| slow_cold | 169.4 / 10.9 / 136.8 | 231.7 / 5.3 / 215.6 |
| fast_hot | 291.4 / 8.4 / 266.0 | 190.0 / 8.4 / 164.7 |
| sf_cold | 162.1 / 9.9 / 132.4 | 233.3 / 4.5 / 219.9 |
| fs_hot | 301.3 / 9.4 / 273.1 | 175.0 / 8.8 / 148.6 |

A plain sizing meets the 130 mV write-margin budget at sf_cold with 0.46 nA of cell leakage, so no write assist was built. The long pull-up is what made this work. Its off current is negligible and, although a long device gains less than its W/L on this kit, 0.15/5 um still gives only about a twentieth of a minimum pull-up's current at sf_cold.

## Failures and fixes

- **Write margin at sf_cold.** The first-guess cell wrote at only 12 mV of bit-line voltage at sf_cold, because a 0.15/0.13 um pull-up was as strong as the two series NMOS of the write stack. We lengthened the pull-ups to 5 um and the bit-line-side stack devices to 0.3 um (lower threshold on this kit, so stronger), and set the storage-side devices to 0.8/0.14 um. Write margin at mean minus 3 sigma is 132 mV.
- **Slow read at slow_cold.** With 0.3 um read devices RWL to RD took 137 ns at slow_cold, because the stack gave only 0.2 uA into about 55 fF of RBL. Resizing the skewed inverter did not help, since its PMOS passes useful current only once RBL is near 0.1 V. N7 and N8 were widened to 0.8 um at minimum length, and the column bench now gives 77 ns.
- **Keeper against leakage at fs_hot.** The wider read stack raised the column leakage, and a 0.15/10 um keeper then held only 9.6 times the leakage of 15 cells at fs_hot. The keeper's long device was shortened to 5 um, giving 18 times the leakage, while its current stays under 0.07 of the read current at sf_cold.
- **Delay chain tracking.** A chain of minimum-size stacked inverters sped up 12 times from slow_cold to typical, against 7 times for a decoder replica, so at fast corners it would fall below the decoder delay. The delay line is now starved by long NMOS devices with their gates at VDD, and its ratio to the decoder delay stays between 1.5 and 2.1 at all five corners.
- **Slow WEN fall.** WEN and REN first fell through a NAND3 and an inverter, four stages after CLK, and CLK fall to word-line fall took 62 ns at slow_cold. A NOR2 output stage pulled down by the inverted clock brought this to 32 ns.
- **Latch opening order.** LATCH_OPEN taken from the delay line alone rose together with PCH_N. It now also waits for PCH_N and WREL_N to be sensed low by skewed inverters.
- **Operating point at slow_cold.** With initial conditions on both storage nodes of all 256 cells, the macro's operating point failed after gmin and source stepping at slow_cold and took 95 s at typical. Only Q of each cell is now given, and the latch sets QB. The operating point then converges by gmin stepping in about 15 s.
- **Timestep too small at the clock pin.** The macro runs stopped with the timestep too small on the CLK node each time the input latches opened, about 25 to 35 ns after a falling clock edge. The pin then carried the 1.6/0.8 um first clock inverter behind the 20 kohm source. A tighter reltol (1e-4), the gear method, gear limited to second order, the KLU solver and up to 200 fF on the pin each failed on at least one of two checkerboard decks. With a 200 ohm source, used only as a test, the same deck ran past the point where it had failed, which pointed at the soft pin. A minimum inverter pair now buffers the pin in the phase generator, and the deck that had failed at 527 ns ran past it.
- **Slow operating point.** Even with Q alone given, the operating point took about 90 s a run at both typical and slow_cold, and some runs crawled near 20 minutes of CPU through the latch openings. The simulations now run with noopiter and a 1 Tohm shunt from every node to ground (the ngspice option rshunt). The shunt adds about 0.6 pA for each node at VDD, under 1 nA in the whole macro, and the operating point then takes about 15 s.
- **Hold time.** The corner checkerboard first held each input for 20 ns after the rising edge. The phase generator bench then showed LATCH_OPEN at half supply 20.3 ns after CLK at slow_cold, so the complement would have reached the latch inputs while they were still open. The hold time in the pin table and the bench is now 40 ns.
- **Unpowered periphery after the array went to the top level.** The first read_access run with the extracted array (slow_cold) read nothing: RWL1 never rose and LATCH_OPEN stayed low. ngspice's listing showed a node named {vdd} on every PMOS source of the periphery: on the periphery's new instance line, whose 107th net was VDD, ngspice had put the bench's parameter vdd in place of the net. A test deck with one 100-net subcircuit and a parameter vdd shows the same at the 100th place or later, and not before it. The periphery's supplies now come first on its port list, and the macro decks name their supply net VDD_PIN, so that no net shares a parameter's name. The run then gave 69.3 ns.

## Corners and mismatch

- **Phase order at fast corners.** The corner checkerboard of the first cut put the word lines and HS at rest only 0.85 ns before the first release edge at sf_cold, 0.55 V, and 2.07 ns at fast_hot, 0.65 V. The periphery bench showed the same shape (0.78 ns at fast_hot, 0.65 V), because the single 8 um starved device of the release stage sped up from slow to fast corners as much as the decoders did (about 12 times). A single 26 um device would have given 7.4 ns, but the kit's devices stop at 10 um. Two 8 um devices in series slow down more at the fast corners, because the upper one sits on the lower one's drain and loses overdrive to body effect, so the pair gives 10.8 ns at fast_hot, 0.65 V and 33 ns at slow_cold, 0.55 V on the periphery bench. The price is a later latch opening at slow_cold, 0.55 V (113 ns after the CLK fall instead of 89 ns), which still leaves the latches open well before the 40 ns setup window of the next cycle.
- **LATCH_OPEN edge.** While chasing the simulator stops we tried a sharper LATCH_OPEN (a small NOR2 followed by two inverters, the last 1.6/0.8 um). It changed no margin and moved the stops rather than removing them, so it was not kept.
- **RBL on/off bench.** Under the first cut's settings the rbl_ratio bench's operating point at fast_hot settled the selected cell at 0 and the bench gave no figure. The cells are now held by .ic and the currents are read at the end of a 40 ns transient, which gives 2936 at fast_hot.

## Simulator stops

The first cut's macro runs stopped now and then with "timestep too small", always within a few ns of a clock edge, an input ramp or the input latches opening, and the stop moved with every setting. We looked for the cause as follows.

- **Periphery bench.** benches/periphery.sp holds the pins with their 20 kohm sources and wire loads, the input latches, the phase generator and both decoders, with the array as lumped kit-device loads. On the present circuit it ran to its end at all ten corner and supply pairs, with ngspice's default tolerances and with the configuration's settings. One trial variant of the release stage (three 5 um devices in series) stopped it at typical, 0.65 V, as WEN rose, and changing any one of the lumped loads to a capacitor let that run finish. So the periphery can stop, but no single block does it.
- **What the stop looks like.** At the failing point the Newton iteration does not converge at any step size down to 2.5e-20 s, even with 400 iterations a step, and the node that ngspice names is always the first free node of the netlist (CLK in the macro decks, A0 or CLK in the periphery bench). Every node fails at once, so the solution has gone non-finite in one step, and the run cannot recover from there.
- **Bisection.** On a 1.5 us cut of the typical 0.65 V corner deck that stopped at the first latch opening (513.6 ns), removing the write stacks from every cell, or removing the 16 read columns, let the cut finish, while removing the read stacks did not. A sharper LATCH_OPEN edge, tried as a circuit fix, moved the stop instead of removing it.
- **Likely cause.** PSP 103 has no voltage limiting (its Verilog-A source in the kit uses no $limit), so a Newton step across a switching edge can throw a node far outside the rails. The step control decides how far to step from each node's charge error, and ngspice's default charge tolerance is 1e-14 C. A node of 1 fF at 0.55 V holds about 5e-16 C, so the step control did not see the edges of our small nodes at all and stepped across whole switching events. The first cut's trtol=3 and chgtol=1e-16 carried most runs for the same reason, at a high cost in time points. This explains why a finer charge tolerance lowers the rate of stops, but not why some remain, so the cause is not fully established.
- **Fix.** The configuration now runs with chgtol=1e-17 and the KLU solver, and without trtol=3. The table below is from 1.5 us cuts of the corner checkerboard deck of the present circuit (typical, sf_cold, fs_hot and fast_hot at 0.65 V, typical and slow_cold at 0.55 V), run outside signoff with the same models.

| Settings (with noopiter and rshunt=1e12) | Cuts that stopped | CPU for the typical 0.65 V cut |
|---|---|---|
| KLU, default tolerances | 6 of 6 | stopped at 0.75 us |
| KLU, maximum step 5 ns | 3 of 6 | 104 s (fs_hot) |
| KLU, trtol=3 | 5 of 6 | stopped at 1.02 us |
| KLU, chgtol=1e-16 | 1 of 6 (slow_cold) | 97 s |
| KLU, trtol=3, chgtol=1e-16 | 1 of 6 (sf_cold) | 150 s |
| KLU, chgtol=1e-17 (chosen) | 0 of 6 | 116 s |

The first cut's own circuit stopped once under the chosen settings (typical, 0.65 V, at the clock fall at 1.0 us) and passed with KLU and default tolerances, so the chosen settings lower the rate of stops without ruling them out. The whole runs confirm this.

- **Whole corner runs.** Under the chosen settings 7 of the 10 corner checkerboard runs finish, every one at 0.55 V among them. Typical, fast_hot and sf_cold at 0.65 V stop at 5.71, 3.51 and 2.75 us, at an input ramp, a latch opening and a clock rise. The CI run on commit 18a2291 stopped at exactly the same instants as a `signoff sim` of the same runs earlier, so on one machine the stops repeat. A tenfold smaller charge tolerance (chgtol=1e-18) still stopped typical at 0.65 V, at 5.21 us, and cost more.
- **With the extracted array.** With the drawn array's extraction in place of the schematic array (15,653 capacitors, 14,211 of them between nets), the same settings carried 5 of the 10 corner runs to the end in `signoff sim signoff/smidgeram.toml checkerboard_corners` on commit 81ea4f1. Typical, sf_cold, fs_hot and fast_hot at 0.65 V stopped at 2.75, 1.25, 1.75 and 6.51 us, and fast_hot at 0.55 V at 8.52 us, 130 ns before its last read is sampled. The five that finish read 32 of 32 bits with no other cell disturbed, the lowest half-selected high node is 0.928 VDD (fs_hot, 0.55 V) and the smallest order margin 16.97 ns (sf_cold, 0.55 V). The CI run on commit d895a2d stopped the same five runs at the same instants, and it also stopped the supply_current run at typical, 0.6 V at 4.25 us, in the last read of its ten cycles, which had finished on the schematic array (0.72 uA); that row is now pending with a 'tool:' reason too.
- **What the stop is.** The review of the landed macro built ngspice 45 from its own source with the installed binary's features (KLU, OSDI, XSPICE, CIDER, OpenMP, predictor) and traced the stops in it (design review, review of the landed macro, R13). That build stops at exactly the installed binary's instants, with identical raw files. In the sf_cold and fs_hot runs at 0.65 V the last accepted solution is normal, with no node above 0.93 V. One Newton attempt on a step of 1.5 to 3.3 ns across a clock edge does not converge and leaves nodes far outside the rails, first in the phase generator, then in the latches and the array, up to 1.8e6 V. ngspice then cuts the step and starts again from that failed iterate, because an OSDI device is always evaluated at the last iterate (it gets no prediction) and PSP 103 has no voltage limiting. The first retry reaches NaN in one PSP instance, and every later retry is NaN from its first solve. The node that ngspice names is left over from the last finite attempt and is not the cause. Raising itl4 cannot help, since ngspice allows at least 100 iterations a time point whatever itl4 says, which is why itl4=30 and 100 stopped at the same instants. The same source with one change, restoring the last accepted solution before a rejected time point is retried, carried all five stopped corner runs and the supply_current run to their ends at the same cost, with 1 to 10 restorations a run. The project cannot change ngspice, so we chose the tolerance instead (below). We did not repeat the trace.
- **Output latch flips at fast_hot, 0.65 V.** In the corner run at fast_hot, 0.65 V the output latches changed state at clock edges outside reads. Before the installed binary stopped that run, Q changed at 250, 516, 2253, 3501 and 4251 ns in cycles without a read, all four bits at once at 250 and 4251 ns. The restoring build carried the run to its end and read 23 of 32 bits. With more nodes saved, REN stayed within 1 mV of 0 V and the enable complement and input of latch 0 stayed steady, while the internal node of latches 0 and 3 flipped at 250.46 and 2252.76 ns, the time points at which the CLK pin crosses half supply. At 2252.76 ns the flip (latch 0's node from 0.650 to 0.039 V) happened inside one accepted step of 1.70 ns, with no failed time point there, so the step control accepted a solution in which the latch had flipped. These runs are the review's (R21). Nothing in the circuit drives such a change, and a figure that moves with the tolerance is a finding until a short bench shows which it is, so we built benches/output_path.sp. It runs the corner checkerboard's pin sequence through the periphery alone (pins, input latches, phase generator, decoders, merges, output latches and the periphery's wire loads, Q loaded with 10 fF), with each RD line driven through 20 kohm high in the reads of a stored 1, and counts the crossings of each Q outside the reads. At fast_hot, 0.65 V under the configuration's settings all four bits changed at 4749.07 and 5749.86 ns, at the clock rises of cycles 9 and 11, 8 changes in all, while the 32 read bits were right. At 4749.6 ns the internal node of latch 0 fell from 0.650 to 0.050 V in one accepted step of 1.35 ns, with the CLK pin at 0.29 V, REN at 0 V and the latch input MRG0 at 0 V, and then rang about zero with alternating sign (-0.027, 0.026, -0.012 V) over the next steps. With reltol=1e-4 the same bench shows no change outside the reads and 32 of 32 bits. So the flips need no array, and they belong to the simulator's step control at the default reltol, not to the circuit (`signoff sim signoff/smidgeram.toml output_path --corner fast_hot --at vdd=0.65`, and the same with reltol=1e-4 added to the configuration's options, on commit 4a481cc). At the other eight corner and supply points the bench reads 32 of 32 bits with no change outside the reads under the configuration's settings, except fast_hot at 0.55 V, which stops with the timestep too small at 4.0195 us (19.5 ns after a clock fall, node clk). The macro's corner run at that point stopped too, at 8.52 us. With reltol=1e-4 that point also finishes, with 32 of 32 bits and no change outside the reads. The stops need no array either (`signoff sim signoff/smidgeram.toml output_path --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55,0.65`, and fast_hot at 0.55 V again with reltol=1e-4, on commit 4a481cc). A run of this bench costs 1 to 2 CPU minutes under the configuration's settings and about 6 with reltol=1e-4. It has no row, so the sign-off leaves it out.
- **The tighter tolerance.** With the installed binary and reltol=1e-4 added to the decks (chgtol=1e-17, KLU and the rest unchanged) the review finished all five stopped corner runs, each reading 32 of 32 bits with no other cell disturbed, and supply_current at 0.745 uA, with no time point failing to converge. The cost is about 2.5 times the CPU. checkerboard_corners, supply_current and the march segments therefore set reltol=1e-4 in their own decks, and the configuration keeps its options for every other bench, after the comparison below showed that no other figure depends on the tolerance.
- **The other macro benches under both tolerances.** Each macro bench that keeps the configuration's settings ran once outside CI at fast_hot, 0.65 V and at its own row's corner, under those settings and with reltol=1e-4 added to the configuration's options (a copy of signoff/smidgeram.toml under build/, one run folder a run, on commit 316f0ea). The checkerboard run is column select 0, pattern 0, rows 0 to 7. Its first run at reltol=1e-4 at typical ran into the bench's 45-minute time-out on the loaded machine after 27 CPU minutes, and the figure is from a second run with a longer time-out in the copy. Figures at the row's own corner under the configuration's settings are from the CI run on commit 353a5a1, except read_access at slow_cold, which was run again to read its time steps. retention runs at 0.45 V at every corner, which is its row.

| Bench and figure | Corner | Configuration's settings | reltol=1e-4 | CPU a run, configuration's / reltol=1e-4 |
|---|---|---|---|---|
| checkerboard, bits correct (other cells disturbed) | typical, 0.55 V | 32 (0), CI run | 32 (0) | about 14 (CI run) / 29.3 min |
| checkerboard, bits correct (other cells disturbed) | fast_hot, 0.65 V | 32 (0) | 32 (0) | 10.2 / 25.8 min |
| read_access, t_access_ns | slow_cold | 69.326 | 69.023 | 2.8 / 6.0 min |
| read_access, t_access_ns | fast_hot | 2.394 | 2.386 | 2.0 / 5.0 min |
| standby, i_array_na | fast_hot | 171.80 | 171.80 | 0.5 / 0.5 min |
| standby_blocks, i_vdda_total_na | fast_hot | 171.77 | 171.76 | 0.3 / 0.3 min |
| retention, bits retained | all five at 0.45 V | 256 at each | 256 at each | 2.3 / 2.3 min for all five |
| model_agreement, macro_access_ns (access_error_pct) | slow_cold | 69.33 (1.1%), CI run | 69.02 (1.5%) | 10.1 min with reltol=1e-4 |
| model_agreement, macro_access_ns (access_error_pct) | fast_hot | 2.394 (0.4%), CI run | 2.386 (0.2%) | 9.7 min with reltol=1e-4 |

The access times move by 0.31 ns at slow_cold and 8 ps at fast_hot, against time steps of 1.44 ns and 0.08 ns at the last crossing of Q in both runs, so each move lies inside one step of the crossing that the measure interpolates, and the model's agreement moves with it. Every other figure is the same to its printed digits. No bench other than the corner checkerboard and the supply current takes the tighter tolerance.
- **March C- at typical.** The March C- run at typical, 0.60 V (`make march JOBS=5` on commit 80ede21) stopped in 8 of its 20 segments of 34 cycles, each at a rising clock edge, within 0.5 ns of the CLK source's half-supply point. ngspice named clk in four of them, the CE input latch's enable xm.xio.xlce_l.en_n in three and the latched row address xm.ra3 in one. The stops fell in reads and writes alike and at no particular word (seg03 at 13.2500 us, seg06 at 16.2495 us, seg07 at 11.7501 us, seg08 at 7.7501 us, seg12 at 3.7500 us, seg13 at 8.2500 us, seg15 at 9.7500 us and seg17 at 10.7496 us, from the March C- record of that run, which the run at reltol=1e-4 has since replaced). Of the 575 clock rises simulated, 408 in the segments that finished and 167 up to and including each stop, about one in 70 stopped, while the 16 checkerboard runs at 0.55 V (288 cycles) all finish. The 12 segments that finished read all 192 reads correctly and left no cell away from the fault-free state, so the run shows no design failure. The operations of the stopped segments have no verdict and were not run again.
- **March C- at reltol=1e-4.** A first `make march JOBS=20` on commit 316f0ea, with reltol=1e-4 in the segments' decks, shared the machine with a CI run and the comparisons and was stopped unfinished, each segment then past 57 CPU minutes. `make march JOBS=20` on a clean clone of commit b45dff9 ran all 20 segments to their end: 1,034 CPU minutes (2,923 to 3,295 s a segment, about 2.5 times each finished segment's time at the configuration's tolerance) and 3 h 31 min of wall time on 8 cores, of which the first 85 minutes were shared with the CI run at a lower share. No segment stopped. All 640 operations have a verdict and pass: the 320 reads are correct and no cell is away from the fault-free state at the end of any segment (March C- at typical). The eight segments that had stopped at the configuration's tolerance (seg03, seg06, seg07, seg08, seg12, seg13, seg15, seg17) all finished, which agrees with R13: the stops were the simulator's. march_verdict has left the pending list.
- **Corner runs at reltol=1e-4.** In the CI run on commit a503071 all ten corner runs finished, and in the CI run on commit b45dff9 they finished again with the same figures to every printed digit (the table below). Under the configuration's tolerance the five that finished before gave a lowest half-selected high node of 0.928 VDD (fs_hot, 0.55 V) and a smallest order margin of 16.97 ns (sf_cold, 0.55 V), and at reltol=1e-4 the same points give 0.928 VDD and 16.55 ns. The order margin takes the last time point at which a line is still on the wrong side of its level, and in the worst cycle of the sf_cold, 0.55 V run at reltol=1e-4 (the first write) the step there is 1.2 ns, so the change of 0.42 ns lies inside the sampling of that measure.

| Corner | VDD (V) | Bits correct | Other cells disturbed | Half-selected high node (VDD) | Highest low node (VDD) | Order margin (ns) |
|---|---|---|---|---|---|---|
| typical | 0.55 | 32 | 0 | 0.941 | 0.030 | 19.14 |
| typical | 0.65 | 32 | 0 | 0.936 | 0.032 | 14.22 |
| slow_cold | 0.55 | 32 | 0 | 0.955 | 0.022 | 30.83 |
| slow_cold | 0.65 | 32 | 0 | 0.941 | 0.025 | 19.52 |
| fast_hot | 0.55 | 32 | 0 | 0.932 | 0.032 | 14.92 |
| fast_hot | 0.65 | 32 | 0 | 0.931 | 0.034 | 11.99 |
| sf_cold | 0.55 | 32 | 0 | 0.959 | 0.038 | 16.55 |
| sf_cold | 0.65 | 32 | 0 | 0.944 | 0.038 | 13.32 |
| fs_hot | 0.55 | 32 | 0 | 0.928 | 0.021 | 20.40 |
| fs_hot | 0.65 | 32 | 0 | 0.929 | 0.025 | 15.42 |

The supply_current run finished at 0.745 uA (VDDA 0.197 uA) in the same CI run.
- **CI length with the tighter corner runs.** The CI run on commit a503071 took 125.5 minutes of wall time, beside the march. The sign-off runs its benches in the order of the rows with one slot a core, so the 16 checkerboard runs went first, then eight corner runs, and the two fs_hot corner runs started only when those eight ended, adding a third run of about 44 minutes to the path. Alone on the machine that order is estimated at about 118 minutes, against CI's 120. `make signoff` now gives the sign-off ten slots, so that the ten corner runs go side by side at about 0.8 of a core each. A model of the run order with each run's time alone put the whole CI at about 104 minutes with ten slots. The CI run on commit b45dff9 with ten slots took 89 min 35 s and 635 CPU minutes, with the march beside it at the lowest share, and gave the same figure in every row. That is just under the 90 minutes that the issue names as the point to act: the run is bound by CPU (about 80 minutes of the 8 cores at the least), and ten corner runs of about 37 CPU minutes and 16 checkerboard runs of at most 14 make about 90% of it, so no order of the runs can make it much shorter. A shorter CI would need cheaper corner runs, and every cheaper setting tried stopped runs (Cost, below).
- **Where the rows stand.** With reltol=1e-4 in their decks, every corner run and the supply_current run finish under signoff (README, results), so checkerboard_corners, half_select_high_node, phase_order_margin and supply_current are judged at every point and have left the pending list. periphery_order_margin and phase_order_mismatch still time the phase order on the short benches. No run stopped under the tighter tolerance, so no segmented stand-in was built.
- **Cost.** A macro run of 18 cycles costs 12 to 18 minutes under the chosen settings, and the CI run 303 CPU minutes, against a budget of 180. The three recorded attempts at a cheaper setting were KLU with default tolerances (about 13 s of CPU a cycle on the cuts, but every cut stopped), KLU with a 5 ns maximum step (3 of 6 cuts stopped) and KLU with chgtol=1e-16 (about 20% cheaper than the chosen settings, 1 of 6 cuts stopped). A fourth attempt, on the extracted array, first measured where the time goes. ngspice's rusage on 1 us of the typical 0.55 V corner deck (commit 81ea4f1) counts 2,372 Newton iterations over 660 time points, 161 of them rejected. Of the 67 s of transient time, 56 s go into loading the devices (about 23 ms an iteration for 3,307 transistors and the extracted capacitors) and 8 s into factoring, so the cost is set by the number of iterations. On that cut, reltol=2e-3 saved 37% of the transient time, trtol=10 saved 17%, and gear cost 49% more. reltol=2e-3 with trtol=10 on all ten corner decks stopped 9 of the 9 runs that reached an end, most of them at the first latch opening near 0.53 us, against 5 of 10 under the chosen settings. Every setting that saves time takes larger steps across the edges and stops more often, so no cheaper setting is usable while the stops last. The budget stays on the pending list. Two more settings were tried on a 1.5 us cut of the typical 0.65 V corner deck as the CI run on commit 5c2aa4c wrote it (one thread a run, the three runs side by side): abstol=1e-10 added to the deck's settings stopped with the timestep too small at 0.7908 us (node xm.xio.xlce_l.en_n), and vntol=1e-5 finished in 258.5 s of CPU against 254.0 s for the deck's own settings (7,070 and 7,091 Newton iterations), so it saves nothing.

## Standby current by block

The array_standby row gives 172.2 nA at fast_hot, over the 150 nA that the plan budgets for all of VDDA, although within the specification's 200 nA. We split it by block with benches/standby_blocks.sp, which holds the array in the checkerboard, one read column without cells and the column decoder at their standby levels, each on meters of its own. The figures come from `signoff sim signoff/smidgeram.toml standby_blocks cell_leakage --corner fast_hot --samples 0 -j 2` on commit 1df4423.

| Block at fast_hot, 0.65 V | Current (nA) |
|---|---|
| 256 cells, latches (cell_leakage: 0.219 nA a cell) | 56.2 |
| 256 cells, write stacks from the bit lines (0.246 nA a cell) | 62.3 |
| 256 cells, read stacks | 0.2 |
| 16 read columns | 20.7 |
| 32 bit-line drivers, output stages on VDDA | 22.1 |
| 4 RGND drivers, output stages on VDDA | 10.7 |
| Rest of the column decoder on VDDA | 0.1 |
| All of VDDA | 172.2 |
| Column decoder logic on VDD, beside it | 52.8 |

The blocks add up to the macro's own standby figure (172.18 nA in the CI run). The cells and read columns alone come to 139.3 nA on the schematic and 138.9 nA on the extracted array (array_leakage_fast), within their 150 nA share, so the excess over the plan's budget is the 33 nA of the drivers.

Mismatch raises the leakage. With 40 samples at fast_hot the mean cell was 0.470 nA against 0.470 nA nominal (sigma 0.095 nA), too few samples to resolve it. With 300 samples the mean was 0.501 nA, 6.6% above nominal, and standby_blocks with mismatch in every device gave 179 to 183 nA in four draws. Most of the growth is in the latch pull-downs, the smallest devices of the cell. Those runs were made with the same benches on a branch of this change set, under its earlier simulator settings.

We looked for a change that pays for itself. These were run on copies of the netlists and are not in the design:

- A 0.3 um pull-up in the read column's skewed inverter leaks about a fifth as much at fast_hot and still drives 15% more at slow_cold. It saves 16.6 nA and speeds the read at slow_cold (85.3 to 77.6 ns). It is not applied yet, because the drawn read column must change with it and the whole macro must be run again.
- Stacking each latch pull-down saves 33.5 nA and raises both margins, but it makes the cell 12T, while the specification fixes a 10T cell with a latch of two inverters. We do not take it.
- Halving the RGND driver pull-down saves 5.3 nA but slows the read by 19 ns at slow_cold. Halving the bit-line driver pull-downs saves 12 nA but delays the write by 23 ns. Shortening XN5 and XN6 to 0.13 um saves 9.3 nA but drops the write margin to 120 mV, below the 130 mV budget. None of these is taken.

## Crossings

We ran the shortest bench of each block once, without mismatch, at every combination of process (tt, ss, ff, sf, fs), temperature (0 and 70 C) and supply (0.55 and 0.65 V). That is 20 combinations a bench and 100 runs in all. Each of the five corners fixes one process (typical tt, slow_cold ss, fast_hot ff, sf_cold sf, fs_hot fs), and `--at` replaces the corner's own temperature and supply. The run decks show this, for example fast_hot at 0 C is written with `.temp 0.0`.

Every figure below comes from `make crossings JOBS=4` on commit 3983902, after keeper_hold came to count all 16 cells of the column and read_path came to take its loads from the extracted array. For each bench it runs

    signoff sim signoff/smidgeram.toml BENCH --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 0 --at temp=0,70 --at vdd=0.55,0.65 -j 4 --out build/crossings/BENCH

and benches/crossings_table.py then prints every figure by bench and combination. The target fails if any combination gave no figure. All 100 runs finished with every figure, and none stopped with the timestep too small. The target took 466 s of CPU and 2 min 13 s of wall time with four ngspice processes at a time, while `make plots` ran beside it on the other four cores. The run before it, on commit 7c6d2aa, took 291 s of CPU on two cores. Since then read_path takes its loads from the extracted netlist that signoff hands each of its runs, and the cause of the extra CPU time was not measured.

| Bench | Figure | Worst | Where | Limit | The row's own conditions |
|---|---|---|---|---|---|
| hold_snm | Hold SNM | 179.3 mV | fs, 70 C, 0.55 V | at least 60 mV | mean minus 3 sigma with mismatch, 0.55 V, five corners |
| write_margin | Write margin | 165.9 mV | sf, 0 C, 0.55 V | at least 100 mV | mean minus 3 sigma with mismatch, 0.55 V, five corners |
| keeper_ratio | Keeper over read current | 0.064 | sf, 0 C, 0.55 V | at most 0.2 | five corners (keeper_ratio) |
| keeper_ratio | Keeper over leakage of 16 cells, the selected one holding 0 | 16.6 | fs, 70 C, 0.55 V | at least 10 | fast_hot and fs_hot (keeper_hold) |
| read_path | RWL to RD | 50.18 ns | ss, 0 C, 0.55 V | at most 110 ns | mean plus 3 sigma with mismatch, slow_cold |
| phase_order | Order margin | 9.32 ns | ff, 0 C, 0.65 V | at least 5 ns | mean minus 3 sigma with mismatch, slow_cold, fast_hot and sf_cold at 0.65 V |

No combination misses a limit. The hold SNM and write margin here are nominal, while their limits apply to mean minus 3 sigma. Taking three times the largest sigma of the mismatch runs in the cell sizing section (8.8 mV for SNM, 10.9 mV for write margin) off the worst figures still leaves 153 mV and 133 mV.

- Hold SNM, write margin, keeper ratio and RWL to RD are worst at the corners the specification already names for them (fs_hot, sf_cold, sf_cold and slow_cold at their own temperature and 0.55 V). Keeper over leakage is lowest at fs, 70 C, 0.55 V, which is the fs_hot point of keeper_hold.
- The order margin is smallest at ff, 0 C, 0.65 V (9.32 ns), 1.1 ns below ff at 70 C (10.42 ns), which is the fast_hot point of phase_order_mismatch. At 0 C the read's RWL and RGND come to rest about 1 ns later and the precharge turns on about 0.9 ns earlier than at 70 C. The mismatch row does not run this point. With the 0.29 ns sigma found at fast_hot, its mean minus 3 sigma would be near 8.4 ns, an estimate, not a run.

The macro holds no kit passives. Its only devices are sg13_lv_nmos and sg13_lv_pmos, and its wire loads are fixed capacitances (the periphery's estimates and the drawn array's capacitance-only extraction), so there are no passives to cross with the transistor corners. The resistor, capacitor and HBT corners that slow_cold and fast_hot select change no figure here.

The judged figure of each bench at every combination, from the same run:

| Process | Temp (C) | VDD (V) | SNM (mV) | WM (mV) | Keeper over read | Keeper over leakage | RWL to RD (ns) | Order margin (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.55 | 229.4 | 209.3 | 0.026 | 1376 | 14.69 | 19.37 |
| tt | 0 | 0.65 | 276.2 | 273.1 | 0.017 | 2838 | 4.61 | 13.69 |
| tt | 70 | 0.55 | 208.5 | 267.8 | 0.017 | 54.7 | 7.83 | 17.07 |
| tt | 70 | 0.65 | 247.6 | 330.4 | 0.012 | 98.9 | 3.32 | 12.94 |
| ss | 0 | 0.55 | 236.0 | 172.3 | 0.029 | 2637 | 50.18 | 33.74 |
| ss | 0 | 0.65 | 285.9 | 232.2 | 0.017 | 7515 | 10.10 | 20.20 |
| ss | 70 | 0.55 | 221.6 | 229.9 | 0.019 | 320 | 21.80 | 30.17 |
| ss | 70 | 0.65 | 267.7 | 289.0 | 0.012 | 716 | 6.52 | 19.82 |
| ff | 0 | 0.55 | 226.3 | 237.4 | 0.024 | 416 | 5.68 | 12.82 |
| ff | 0 | 0.65 | 262.7 | 306.2 | 0.016 | 688 | 2.56 | 9.32 |
| ff | 70 | 0.55 | 195.6 | 297.5 | 0.016 | 18.5 | 3.57 | 12.94 |
| ff | 70 | 0.65 | 225.8 | 364.4 | 0.011 | 28.3 | 2.05 | 10.42 |
| sf | 0 | 0.55 | 239.5 | 165.9 | 0.064 | 6284 | 17.61 | 17.70 |
| sf | 0 | 0.65 | 285.1 | 233.3 | 0.029 | 11096 | 4.93 | 13.66 |
| sf | 70 | 0.55 | 228.2 | 223.0 | 0.033 | 250 | 8.66 | 18.79 |
| sf | 70 | 0.65 | 268.6 | 288.8 | 0.019 | 414 | 3.45 | 12.53 |
| fs | 0 | 0.55 | 200.1 | 249.7 | 0.011 | 338 | 14.85 | 20.29 |
| fs | 0 | 0.65 | 248.8 | 310.3 | 0.009 | 817 | 4.86 | 14.03 |
| fs | 70 | 0.55 | 179.3 | 310.6 | 0.009 | 16.6 | 8.15 | 20.58 |
| fs | 70 | 0.65 | 218.9 | 369.5 | 0.007 | 33.0 | 3.41 | 14.54 |

## Behavioural model

- **Spurious input warnings under Icarus.** The first run of the model's testbench warned of an unknown input at rising clock edges whose inputs were all known. Icarus Verilog 13 returns 1 from $isunknown of an expression such as `pins & relevant`, whatever its value, while it answers correctly on a variable or a bit-select. The model now stores the masked inputs in a variable before the test, and the testbench fails if its clean sequence gives any warning.

## Model characterisation

The first cuts of the characterisation missed the macro by more than the 15% the agreement allows, or stopped. Each failure and its fix, all at slow_cold on the extracted array unless noted (`signoff sim signoff/smidgeram.toml model_parameters` and `model_agreement` during the work on commit 48dfa59 and before it):

- **Leakage cells between states.** The leakage deck took its currents from `.op` with `.nodeset` on the cells, and both cells settled with Q and QB at 0.251 V. With noopiter the operating point goes straight to gmin stepping, which drops the nodesets. The deck now runs 400 ns of transient from `.ic` and averages the last 200 ns.
- **RBL capacitance deck stopped at its first time point.** Four ideal sources fed RBL0, RBL4, RBL8 and RBL12 from one ramp, across the extracted coupling capacitors between those lines. A 1 kohm resistor in series with each source fixed it (20 ps with 20 fF, far below the 20 ns ramp).
- **Output path too fast by 18 ns.** A linear RBL ramp at the modelled rate gave 35.9 ns from the trip point to Q against 54.0 ns in the macro. The read buffer switches only in the slow tail of the discharge, well below its DC trip point, so a real cell must drive RBL. One schematic cell on the lumped extracted capacitance still gave 45.1 ns, because two things that slow the tail were missing. These were the charge of the unselected cells' read stacks, which join RBL once it falls below Q less a threshold, and the 10.5 fF of coupling between RBL and RGND, which run side by side down the column. The output path is now timed on the extracted array itself, with RWL and RGND replaying the periphery deck's edges (49.2 ns).
- **Discharged bit lines at the start.** With the precharge off, the operating point of the array deck settled with every RBL low, which the keeper also holds. The deck now sets every RBL to VDD with `.ic`.
- **RGND settles above ground.** The four cells of a read share one RGND line, and their current holds it at about 7 mV for 20 ns in the macro, which slows the tail further. The periphery deck now loads RGND with the four read cells on precharged lumped bit lines, so the replayed edge carries that offset. The output path rose to 55.8 ns and the model's access time to 70.06 ns against 69.33 ns in the macro (1.1%).
- **Drivers' leakage undercounted.** The drivers' outputs were held by sources, which then supplied the off pull-downs' leakage that the drivers' own pull-ups supply in the macro. Counting the current into the outputs as the drivers' raised the model's standby at typical from 3.41 to 4.22 nA (macro 5.02 nA), and it is 170.3 nA against 171.6 nA at fast_hot.
- **The model-moving fault is not caught.** The planted fault narrows the read stack (XN7 and XN8) in the cell netlist and the layout script together, and it is aimed at the row model_access_slow (at most 150 ns at slow_cold). At 0.3 um the model's access time rose from 70.1 to 112.6 ns (read current 0.21 uA, output path 79.8 ns, macro 90.6 ns). At 0.15 um, the narrowest device of the kit, it rose to 123.9 ns (read current 0.16 uA, output path 83.9 ns, macro 94.8 ns). Both were `signoff sim signoff/smidgeram.toml model_agreement --corner slow_cold` on a patched copy of commit 48dfa59. The discharge to the trip point is a small part of the access time, and the output path's tail, which dominates, grows by far less than the read current falls, so no narrowing passes 150 ns. The fault stays in the configuration at 0.3 um, where LVS and DRC of the array still pass, and it is listed as not caught in signoff/pending. At both widths the model overstates the macro's access by 24 and 31%, so the model is less accurate for a weaker cell than the one it was built for.


## Slowest read and the stage model

The review of the landed macro found the read timed on a checkerboard and a model whose access time was mostly one simulated delay (design review, R14 to R16). The runs below are `signoff sim signoff/smidgeram.toml` at slow_cold on the code of commit bedb373 unless noted, the faults on patched copies of it.

- **Read timed on a favourable background.** read_access and the characterisation preloaded the checkerboard, so 7 of the 15 other cells on a read column held 1. Each cell at 1 has its N7 on and hangs its N8 drain on RBL, and that charge joins RBL in the tail of the discharge. Every cell of the four read columns now holds 1, and the 0 is read first from the same row at select 1. read_access went from 69.33 to 76.68 ns at slow_cold. The other corners moved by under 1 ns (typical 9.38, fast_hot 2.61, sf_cold 25.59, fs_hot 11.06 ns).
- **DC read current twice the read's.** In DC the stack gives 0.78 uA over the swing to the trip point, but a cell in a read gives 0.33 uA. As RWL rises, the stack's middle node falls by 0.5 V and couples into Q through N7, which droops by about 30 mV. RGND also sits about 11 mV above ground under the current of the four read cells. Near threshold each of these costs a large share of the current. The read current now comes from a transient of one cell discharging the extracted RBL capacitance, with RWL and RGND replaying the periphery deck, averaged from RGND down to a tenth of VDDA until RBL is a tenth of VDDA below the trip point.
- **RGND's fall does most of the swing.** RBL couples 10.5 fF of its 28.9 fF to the RGND line beside it, so RGND's fall takes RBL from 0.55 to 0.35 V before the cell does much, which leaves 26 mV to the trip point. The model starts the discharge from that level, and RGND's lag is timed to a tenth of VDDA, when the coupling is complete (10.8 ns).
- **Read buffer slower than the cell.** RD crosses half supply only when RBL is down to about 0.08 V, because the skewed inverter's PMOS is still below threshold at the DC trip point. Doubling RBL's capacitance adds only 7.3 ns to the 33.9 ns from the trip point to RD, so the buffer itself, and not the cell, sets most of the access. The buffer's delay and RD's rise time are therefore straight lines in RBL's fall time, from two reads of the extracted array whose RBL differ by its own capacitance.
- **Weak cell coupled past the trip point.** On a patched copy with the read stack narrowed to 0.3 um, RBL is 23.1 fF and the coupling alone took it past the trip point before RGND was down, so the first window for the read current was empty and the characterisation stopped. The window now ends a tenth of VDDA below the trip point.
- **Stages against the macro.** The table holds the model's terms at slow_cold against the same edges in the macro's read_access waveforms (bit 0).

| Stage | Macro (ns) | Model (ns) |
|---|---|---|
| RWL to RGND down | 11.21 | 10.79 |
| RGND down to RBL at the trip point | 4.17 | 2.41 |
| Trip point to RD at VDD/2 (read buffer) | 31.26 | 33.92 |
| RD to the merge output | 11.66 | 12.85 |
| Merge output to Q, 10 fF | 18.39 | 18.08 |
| RWL to Q | 76.68 | 78.05 |

- **Model-moving fault, attempts.** The read-stack fault still moves the macro too little to pass 150 ns (attempt 1 below), so further slips were tried. Each was timed on the macro's read_access at slow_cold and, for the RGND drivers, with model_agreement.

| Attempt | Slip | Macro (ns) | Model (ns) | model_access_slow |
|---|---|---|---|---|
| 1 | read stack XN7 and XN8 at 0.3 um (fault_read_stack_narrow) | 96.07 | 98.75 | passes, not caught |
| 2 | read buffer PMOS XP4 at 0.15 um, netlist and layout | 90.53 (checkerboard, commit 23802bc) | not run | would pass |
| 3 | RGND pull-down at a quarter of its width, 1 um in four fingers | 147.27 | 160.16 | fails |
| 4 | RGND pull-down in four fingers of 0.15 um (fault_rgnd_driver_narrow) | 150.66 | 163.80 | fails |
| 5 | RGND pull-down as one 0.45 um device | no figure | no figure | characterisation stops |

  At a quarter width the model fails its row while the macro still reads within 150 ns, so the fault kept in the configuration is attempt 4, where both pass the limit and the model is 8.7% above the macro. At 0.45 um RGND never comes down to a tenth of VDDA while RWL is high, so the read of a 1 does not complete, and the characterisation stops rather than give a time. The narrowed XP4 of attempt 2 first failed DRC with one pSD.b error a read column, because the narrow device's implant ended short of XP3's. Drawing the implant at the old outline fixed it.
- **Retention on the whole macro.** The retention bench now runs the periphery and the extracted array on one supply. VDD and VDDA go from 0.55 to 0.45 V for 5 us and back with CLK stopped and every input low, then one word of each column select is read. At the configuration's tolerance the slow_cold run stopped with the timestep too small at 9.668 us (node CLK), 167 ns after the first read's clock fall. With reltol=1e-4 in the deck every corner finishes (commit 1dbd99f, five runs of 442 to 565 s of CPU). No comparison of the other corners under both tolerances is recorded, so whether a retention figure moves with the tolerance was not measured; bits_retained and the reads are counts, and the access line peak of at most 0.53 mV is the only figure that could.
- **Read path on the extracted loads.** read_path held RBL on 12.8 fF and RWL on 8 fF of lumped wire, where the extraction gives 18.6 and 33.8 fF. It now takes both from the extracted array, and RBL's 10.5 fF to the RGND line as a coupling capacitor. The nominal RWL to RD at slow_cold fell from 57 to 50.18 ns, because RGND's fall now couples RBL down.
- **The whole CI run over 120 minutes.** The `.ci/run` on a clean clone of commit ed50237 exited 0 with every figure as above, but took 127 min 27 s and 952 CPU minutes on 8 cores. Cause: the machine was slower (the checkerboard and corner decks, unchanged since commit b45dff9, took about 1.45 and 1.3 times as long a run as in the CI run on that commit, 635 CPU minutes and 89 min 35 s), and this version's retention on the whole macro, stage decks and new fault add about 120 CPU minutes. At 952 CPU minutes no order of the runs fits 8 cores within 120 minutes. Fix: the corner checkerboard, supply-current and retention decks take a cheaper setting that keeps reltol=1e-4 (next item), and `make signoff` runs the drawn array's configuration beside the macro's instead of after it (README, CPU time; the pending list, cpu_budget). The `.ci/run` on a clean clone of commit ea21da7 then gave the same corner, retention and supply figures as the runs below and took 113 min 35 s and 812 CPU minutes on the same machine, under CI's 120 minutes by only 6.
- **The landing check over 120 minutes on unchanged code.** The landing check of the documents-only commits on commit 7c22df4, whose code had passed the landing check before in 6,455 s and is that of the CI run on commit ea21da7, was ended at 7,200 s: the log it kept ends after the macro's spec rows and goals, with `make` terminated while the macro's faults ran. Cause: the CI run is bound by CPU, so it lengthens with a slower machine, and the sign-off ended on a serial tail. In the run on ea21da7 the three faults (two model_agreement runs on patched copies at slow_cold, and the keeper fault's check) took 803 s side by side on three cores while five stood idle, because model_agreement ran its decks one after another: 565 s of wall time for 563 s of CPU at slow_cold alone (`signoff sim signoff/smidgeram.toml model_agreement --corner slow_cold` on commit afe302b). Fix: model/characterise.py runs the macro's standby and read access decks beside the characterisation from its start, and its two array reads and three output-stage decks side by side, each a single-threaded ngspice process with its own deck, log and raw file. The same command then took 200 s of wall time and 555 s of CPU and printed every figure the same (commit 5c2aa4c). The `.ci/run` on a clean clone of commit 5c2aa4c exited 0 in 91 min 5 s with 711 CPU minutes, its faults took 241 s, and every figure in the README's results was the same as in the run on ea21da7 (README, CPU time). The run stays bound by CPU (711 CPU minutes take at least 89 minutes on 8 cores) and ran on a faster machine than the run on ea21da7; on that slower machine the same work would take about 105 minutes (scaled by the checkerboard runs' ratio, not run). The rest of the CPU is the 26 whole-macro runs, whose cost the settings above already cut, so cpu_budget stays on the pending list.
- **Cheaper settings for the whole-macro decks (fifth to eighth attempts).** The decks that carry reltol=1e-4 (corner checkerboard, supply current, retention) cost most of the CI run. The short bench benches/output_path.sp shows both effects that reltol=1e-4 carries: under the configuration's settings it stops at fast_hot, 0.55 V (4.0195 us, as before) and changes Q 8 times outside the reads at fast_hot, 0.65 V. Each setting below ran at both points, one thread a run, sharing the 8 cores, on commit ed8028f; CPU is from /usr/bin/time, and every run that finished read 32 of 32 bits.

| Setting (with the configuration's chgtol=1e-17, KLU and the rest) | fast_hot, 0.55 V | fast_hot, 0.65 V | CPU a run |
|---|---|---|---|
| configuration's settings | stopped at 4.0195 us | 8 changes of Q outside reads | 92 s to the stop, 172 s |
| reltol=1e-4 (the decks until now) | finished | no change | 609 and 613 s (497 and 523 s in an earlier batch) |
| gear integration | finished | no change | 340 and 346 s |
| breakpoints every 1 ns across the clock edges and input ramps | finished | 4 changes of Q, 35.8 ns after a clock fall, outside the windows | 277 and 309 s |
| reltol=3e-4 | finished | no change | 446 and 450 s |
| reltol=1e-4, trtol=14 | finished | no change | 495 and 523 s |
| reltol=1e-4, chgtol=1e-16 | finished | no change | 452 and 462 s |
| reltol=1e-4, chgtol=1e-16, trtol=14 (chosen) | finished | no change | 373 and 394 s |

  Gear was tried on the ten corner decks and the retention and supply-current decks (`signoff sim` of copies under build/, commit ed8028f). It stopped the sf_cold run at 0.65 V with the timestep too small at 2.75072 us, the clock rise of cycle 5, so it cannot replace reltol=1e-4; its retention runs kept 256 bits at every corner and its supply current was 0.74495 uA. The chosen setting keeps reltol=1e-4, so each Newton solution is as tight as before, and loosens only the truncation error: trtol=14 doubles it, and chgtol=1e-16 raises its floor for the small nodes. On the ten corner decks, the retention decks and the supply-current deck every run finished. The ten corner runs read 32 of 32 bits each with no other cell disturbed, the lowest half-selected high node is 0.9283 VDD (fs_hot, 0.55 V; 0.928 at reltol=1e-4), and the order margins moved by at most 0.54 ns (sf_cold, 0.55 V: 17.09 against 16.55 ns), the smallest being 12.01 ns at fast_hot, 0.65 V against 11.99 ns. The margin ends at the last time point at which a line is still on the wrong side of its level, so it moves by up to one time step there. Read cycle by cycle from the raw files of the CI runs on commits ea21da7 and ed50237 at sf_cold, 0.55 V: the same first write gives 17.75 ns with a 1.52 ns step after that point, against 16.55 ns with a 0.71 ns step, and at reltol=1e-4 alone cycles that repeat the same write already gave 16.55 to 17.48 ns. At slow_cold, 0.55 V the change of 0.51 ns lies within a 1.78 ns step, and at fast_hot, 0.65 V the change of 0.02 ns within a 0.12 ns step. So the order margins move with the tolerance only by the sampling of that measure. They took 9,208 to 10,209 time points a run against 18,248 to 20,458 at reltol=1e-4 in the CI run on commit ed50237, and 18,749 s of CPU for the ten (about 31 minutes a run, against about 45 to 53 minutes a run at reltol=1e-4 in that CI run, read from its wall times). The five retention runs kept 256 bits and read 16 of 16 at every corner, the highest access line 0.53 mV as before (455 s of CPU a run). All of these ran from copies of the decks under build/exp with `signoff sim` on commit ed8028f, sharing the 8 cores with other runs. The supply current came to 0.74532 uA against 0.74538 at reltol=1e-4, 776 s of CPU. The decks now carry this setting (benches/gen_macro_benches.py, macro_tolerance_lines), and the March C- segments keep reltol=1e-4, with which their record was made.

## Read from the clock: delay budget and the leading edge

Before the fourth attempt (next section), the specification's read time of 150 ns at 0.55 V was met from RWL (76.7 ns) but not from the CLK pin (176.8 ns at slow_cold, 0.55 V, on the slowest background). This section holds the budget of that read, the leading-edge margins that any cut must keep, and three attempts. None of them is in the macro, and the benches named here (the periphery bench with its inputs at the setup time, benches/lead_order.sp, benches/rd_to_q.sp, the model's CLK to Q) are on the branch issue14c (commit 7976872) and the earlier branches, not in the macro's configuration. The repository now holds main alone, so the commits of those branches are cited here as the record of their runs and cannot be checked out. benches/lead_order.sp has since been written again on main (commit be7b943, below) as a bench that no row uses. The third met the read from the clock (122.12 ns) and every margin on the short benches, but its wider input latches let ngspice stop the typical checkerboard runs, and it stays on the branch issue14b (commits 0c777d7 to d444cbd). The fourth attempt meets clock_to_q_slow.

**Budget, nominal, slow_cold, 0.55 V.** Each time is the 50 % crossing of the stage's output after that of its input. Macro: the periphery bench with internal nodes saved (commit ed8028f, inputs at the clock fall) and read_access on the extracted array (the CI run on commit ed50237, inputs at the clock fall). Attempt 3: the periphery bench with internal nodes saved on commit 253e585 and read_access in `signoff sim` on commit 0c777d7 (whose LATCH_OPEN stack was 1 um, below), both with every input arriving at the setup time.

| Stage | Macro (ns) | Attempt 3 (ns) |
|---|---|---|
| CLK pin to the first clock inverter's output (clk_in) | 8.4 | 8.39 |
| clk_in to the buffered clock (ck); to its complement ckb, which starts REN in attempt 3 | 7.0 | 7.21; 3.72 |
| Input latches closed (LATCH_OPEN down) after the CLK pin | 20.1 | 21.71 |
| Decoders and cycle selects settled, inputs at the setup time (write, read) | 0.7 and 5.1 before the CLK pin (with the inputs at the setup time on the branch's periphery bench: 58.72 and 62.57 ns before WEN and REN start to rise) | 14.44 and 14.40 before the CLK pin |
| Enable delay line, ck to dly | 26.5 | not on the read's path (write enable only) |
| dly to ren_n (NAND3) | 7.5 | removed |
| NOR2 into REN's 32 fF, from ren_n (macro) or ckb (attempt 3) | 20.9 | 10.93 |
| CLK pin to REN | 70.3 | 23.05 |
| REN to the row's select (NAND3) | 18.4 | 12.16 |
| Word-line driver, to RWL | 8.4 | 7.54 |
| CLK pin to RWL, periphery bench (lumped RWL load) | 97 | 42.75 |
| CLK pin to RWL in the macro, extracted array | 100.2 | 45.21 |
| RWL to RGND (50 %) | 6.3 | 5.52 |
| RWL to RBL at the read buffer's trip point (0.325 V) | 15.4 | 14.80 |
| Read buffer, RBL at the trip point to RD | 31.3 | 31.46 |
| Merge, RD to its output | 11.7 | 12.78 |
| Output latch and Q buffers into 10 fF, merge output to Q | 18.4 | 17.87 |
| CLK pin to Q | 176.8 | 122.12 |

In attempt 3 REN reaches the row's select faster only because its edge is sharper; the row decoder's NAND3 is the macro's. After RWL the read is the macro's circuit (RWL to Q 76.91 ns against 76.68). Driving the output latch from the NOR4 and dropping two inverters saved only 1.4 ns on benches/rd_to_q.sp (copies under build/, not kept), because the 20 ns rise of RD and not the gates sets the merge and latch delays.

**Leading-edge margins.** The margin is the time from the last decoder output or cycle select crossing 0.9 VDD (rising) or 0.1 VDD (falling) to the enable's first crossing of 0.1 VDD, with every input arriving at the setup time (benches/periphery.sp with its inputs at the setup time, on the branch, nominal; benches/lead_order.sp with 40 mismatch samples). The macro's figures come from `signoff sim signoff/smidgeram.toml read_access lead_order periphery phase_order --corner typical,slow_cold,fast_hot,sf_cold,fs_hot` on the macro's circuit with the branch's benches (the periphery and read_access decks of the branch, the lead_order and phase_order decks of commit 7976872); attempt 3's from `signoff sim signoff/smidgeram.toml lead_order periphery phase_order` on commit 253e585.

| Corner, supply | Macro, nominal write and read (ns) | Macro, mismatch, mean minus 3 sigma, write and read (ns) | Attempt 3, nominal write and read (ns) | Attempt 3, mismatch, mean minus 3 sigma, write and read (ns) |
|---|---|---|---|---|
| slow_cold, 0.55 V | 58.72, 62.57 | 11.68, 7.70 | 75.25, 30.79 | 54.32, 14.85 |
| fast_hot, 0.55 V | 43.36, 43.95 | 41.30, 41.29 | 45.81, 37.83 | 43.75, 35.80 |
| fast_hot, 0.65 V | 43.40, 43.08 | not run | 44.04, 38.02 | not run |
| sf_cold, 0.55 V | 49.98, 47.93 | 35.79, 35.18 | 56.71, 34.70 | 49.78, 29.74 |

On the macro at slow_cold every one of the 40 samples keeps a positive margin (the least 5.61 ns, a read), but the spread is wide (sigma 14.7 ns for the write and 16.4 ns for the read), and the smaller of the two margins of each sample has a mean minus 3 sigma of -0.62 ns (mean 49.94, sigma 16.85). The decoders settle from 3.4 ns before to 46.1 ns after the CLK pin over those samples, and WSEL in one write 84.6 ns after it. The enable delay line is what covers that spread today. In attempt 3 the read's decoders settled 6.1 to 13.6 ns before the CLK pin over its 40 samples.

**The leading edge on main's lead_order bench.** benches/lead_order.sp (commit be7b943) holds the periphery bench's circuit (pins through 20 kohm, input latches, phase generator, both decoders, the periphery's wire and the lumped array loads). Cycle 0 is idle at row 15, select 3; cycle 1 writes row 0, select 0, and cycle 2 reads row 15, select 3, so that every predecode line, column select and cycle select that an access uses moves, and every input crosses half supply 40 ns before its rising edge. The margin is the time from the last of those lines (and, in the write, the data complement) crossing 0.9 VDD rising or 0.1 VDD falling to the enable's first crossing of 0.1 VDD; the figure is the smaller of the write's and the read's. Nominal (`signoff sim signoff/smidgeram.toml lead_order --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55,0.65 --samples 0`) and under mismatch (`... --corner slow_cold,fast_hot,sf_cold --at vdd=0.55 --samples 40`, 4,049 s of CPU for the 120 runs), both on the deck and circuit of commit be7b943:

| Corner, supply | Nominal, write and read (ns) | 40 samples: smaller margin, mean minus 3 sigma (ns) | least of 40 (ns) | write, read, mean minus 3 sigma (ns) | lines settled after the CLK pin, latest of 40 (ns) |
|---|---|---|---|---|---|
| typical, 0.55 V | 46.88, 48.30 | not run | | | |
| typical, 0.65 V | 42.87, 43.90 | not run | | | |
| slow_cold, 0.55 V | 58.72, 62.57 | 11.19 (mean 48.82, sigma 12.54) | 18.40 | 12.40, 10.68 | 37.76 (write), 42.78 (read) |
| slow_cold, 0.65 V | 46.52, 48.04 | not run | | | |
| fast_hot, 0.55 V | 43.36, 43.95 | 41.50 | 41.93 | 41.52, 41.53 | -34.46, -34.63 |
| fast_hot, 0.65 V | 43.04, 43.08 | not run | | | |
| sf_cold, 0.55 V | 48.52, 47.93 | 35.66 | 38.16 | 36.96, 35.24 | -16.11, -13.87 |
| sf_cold, 0.65 V | 43.96, 43.81 | not run | | | |
| fs_hot, 0.55 V | 44.63, 47.17 | not run | | | |
| fs_hot, 0.65 V | 41.96, 42.97 | not run | | | |

The nominal slow_cold figures equal the branch's periphery bench with its inputs at the setup time (58.72 and 62.57 ns), and those at fast_hot, 0.55 V agree to 0.01 ns. Under mismatch this bench gives a wider margin at slow_cold than the branch's lead_order (least 18.40 ns against 5.61 ns, mean minus 3 sigma 11.19 ns against -0.62 ns). The two differ in circuit (this one has the pins, all twelve input latches and both whole decoders; the branch's had one row and one column decoder path) and in their draws of 40 samples, and which of them sets the macro's spread was not measured. Each run costs about 34 s of CPU, so the two rows that the issue asks for (every corner and supply nominal, and 40 samples at three corners) would add about 73 CPU minutes to a CI run of 711; no row uses the bench yet.

**Trailing-edge margins, word lines at rest before the first release.** Macro: 10.18 ns at fast_hot, 0.65 V nominal on the periphery bench with its inputs at the setup time (10.82 ns with the inputs at the clock fall), and 16.28, 9.48 and 10.87 ns at mean minus 3 sigma on phase_order at 0.65 V at slow_cold, fast_hot and sf_cold (the same run). Attempt 3: 12.53 ns nominal at fast_hot, 0.65 V, and 20.71, 10.75 and 13.02 ns at mean minus 3 sigma.

**The stages at mean plus 3 sigma, slow_cold, 0.55 V (no limit).** Macro: CLK to RWL 137.9 ns (lead_order, 40 samples, lumped RWL load, mean 105.5 ns), RWL to RD 73.3 ns (read_path_mismatch in the CI run on commit ed50237), RD to Q 67.1 ns (benches/rd_to_q.sp, RD rising in 20 ns, 40 samples, mean 37.2 ns, `signoff sim` on the circuit of ed8028f). Attempt 3: CLK to RWL 56.00 ns (lead_order on commit 253e585, mean 43.57), RWL to RD 72.98 ns (read_path, `signoff sim signoff/smidgeram.toml read_path rd_to_q --corner slow_cold --samples 40` on commit 1f592c8, whose decoders, read column and output path are those of 253e585), RD to Q 50.21 ns (rd_to_q in the same run, mean 35.69; its wider latch made the cut). Each is the tail of one stage on its own bench, so their sum is not the read's mean plus 3 sigma, which no bench has run.

- **Attempt 1: REN without the delay line (branch issue14, commit b8e02ac).** REN became the NOR of the inverted clock and the complement of RSEL, with a 2 um PMOS stack. Nominal at slow_cold, 0.55 V: CLK to REN 22.3 ns and CLK to Q 119.6 ns. Under mismatch lead_order gave a read margin of -20.1 ns at mean minus 3 sigma, and in 4 of the 40 samples a decoder output had not settled when REN began to rise. Cause: the input latches and decoders are minimum devices working near threshold, so mismatch moves their delay by a factor (one latch took 47 ns against 13.7 ns nominal).
- **Attempt 2: wider input latches (branch issue14, commit 3bb71d3).** The latch's input stage at four times minimum width and its output inverter at twice, REN as in attempt 1: -13.3 ns at mean minus 3 sigma, 3 of 40 samples unsettled. The latch was not the only slow stage: the column select's minimum inverter let a select fall 46 ns after the clock, and WSEL's minimum NOR2 settled 85 ns after it in a write.
- **Attempt 3: the whole decode path against mismatch (branch issue14b, commits 0c777d7 and 253e585).** REN as in attempt 1 and the latches as in attempt 2; at four times minimum width the address complements of both decoders, the column selects' NAND2 and inverters, the cycle select (CE and WE complements, WSEL and RSEL NOR2) and RSEL's complement; the row predecoders at twice their width; the delay line's devices other than its two long starved NMOS, the PCH_N and WREL_N senses, the busy NAND3 and its inverter at twice their width. `make model` on the circuit of 0c777d7 recharacterised every corner (CLK to RWL 46.2 ns at slow_cold against 100.7), and model_agreement at slow_cold gave the model's CLK to Q as 124.44 ns against the macro's 122.12 ns (1.77 % on RWL to Q). It failed on the macro's sixteen checkerboard runs (below), so it is not in the macro.
- **RSEL's complement at minimum width (attempt 3).** In one sample at slow_cold, 0.55 V REN rose 71.9 ns after the clock instead of about 24 ns: the minimum inverter that makes rsel_n from RSEL took 100 ns to fall, and rsel_n gates REN's PMOS stack. Widened to 1.2/0.6 um, REN rose at most 35.7 ns after the clock at mean plus 3 sigma (mean 24.2 ns).
- **Input latches opened after the setup time (attempt 3).** In another sample every decoder output settled 20 to 23 ns after the clock, and the read kept 2.96 ns. The write cycle before it had released late: its delay line's dly fell 150 ns after the clock fall and WREL_N 170 ns after it (87.1 ns nominal on the periphery bench), and LATCH_OPEN, behind the minimum senses and the busy NAND3, crossed half supply about 221 ns after the fall, later than inputs arriving at the setup time (210 ns after it). The doubled delay-line and latch-open devices fixed it: the latest of the next 40 samples settled 6.1 ns before the clock. The macro has the same minimum devices there; whether its late decoder settling under mismatch (above) comes from the same late opening was not checked.
- **Timestep too small as the latches opened (attempt 3).** With LATCH_OPEN's PMOS stack doubled to 1 um as well, the first CI run of attempt 3 (commit 1ec8f2d, stopped by hand after 46 minutes) had three of the sixteen typical checkerboard runs, which run under the configuration's tolerance, stop with the timestep too small at 533.9 and 538.2 ns, as the latches first opened after the CLK fall (nodes clk and latch_open); the other 13 read back 32 bits each. The same three decks, cut to 1.2 us and run by hand, stopped at the same instants, and ran past them with LATCH_OPEN's stack back at 0.5 um or with the latches at their old sizes. With the stack at 0.5 um (commit 253e585, 14.85 ns of read margin at mean minus 3 sigma against 16.38), the next CI run (stopped by hand after 11 minutes) had another of the sixteen stop at 3.038 us, again as the latches opened (node latch_open). With the latches at their old sizes and the rest of attempt 3, lead_order at slow_cold left 2 of 40 samples with the column select unsettled when REN rose. These are stops of the kind that the notes above trace to ngspice, and reltol=1e-4, which carries them in the corner decks, would about double the CPU of the sixteen runs (the corner decks take 38.6 to 45.2 min under it, the checkerboard decks 19.4 to 23.2 min under the configuration's tolerance, in the CI run on commit ea21da7), beyond CI's 120 minutes. We stopped there.
- **read_access with its inputs at the setup time.** The row clock_to_q_slow times the read with every input arriving at the setup time, so read_access on the branch drives its inputs only around each rising edge. On the macro's circuit that deck stopped at slow_cold with the timestep too small at 650.0 ns (node clk) in the run above, while it ran at the other four corners (CLK to Q 28.20, 10.03, 61.21 and 34.79 ns at typical, fast_hot, sf_cold and fs_hot, each at its corner's own temperature and supply). The macro keeps its deck with the inputs changing at the clock fall, and no row times the read from the clock.
- **ngspice's fall=last at the edge of its window.** phase_order stopped for want of a figure in one sample at fast_hot, 0.65 V in attempt 3: `meas ... when v(rwl15)=0.065 fall=last from=520n` failed "out of interval" although RWL15 crossed 0.065 V at 523 ns. On that sample's raw file the same measure found the crossing with fall=1 from 520 ns, or with fall=last from 515 ns. On the branches the trailing-edge windows of phase_order open at 15 and 515 ns, the start of the clock's 10 ns falling ramp, before which no word line can move, and on the macro's circuit that gives the figures of the CI run on commit ea21da7 (9.479 ns at fast_hot). The macro's phase_order keeps its windows at 20 and 520 ns, where its own circuit has always given a figure.
- **Hold of Q (attempt 3).** With REN one gate after the clock, REN crosses half supply 2.14 ns after the CLK pin at fast_hot, 0.65 V on the periphery bench, against 6.2 ns in the macro, and the output latch then passes the precharged merge output, so the lower bound of Q's hold would fall to 2.14 ns.
- **The benches without rows, and a shorter model_agreement, not landed.** Commit 7976872 (branch issue14c) put lead_order and rd_to_q in the macro's configuration as benches that no row uses, let the model's testbench and model_agreement print the model's and the macro's CLK to Q, ran the macro's read_access and standby decks beside model_agreement's characterisation (6 min 10 s of wall time for model_agreement at slow_cold against 12 to 15 min, with the same CPU, on commit c9d6d8a), and moved phase_order's windows as above. Its `.ci/run` on a clean clone, with an empty HOME, gave every row the figure of the CI run on commit ea21da7 (the two runs' spec/values.csv are the same line for line; read_access printed CLK to Q 176.836 ns beside 76.682 ns), and exited 0 (SIGNOFF OPEN for the macro with only the listed miss open, SIGNOFF PASS for the drawn array), but took 124 min 31 s and 953 CPU minutes (56,991 s user and 197 s system) on this machine, over CI's 120 minutes. Four of its corner runs started about 23 minutes in and six about 48 minutes in, and they took 47 to 57 minutes each against 38.6 to 45.2 in the run on ea21da7 (times of each run's files). The cause was not measured; what differed from that run is that each model_agreement ran up to three ngspice processes at a time. It is not in the macro; the macro stays at its configuration of commit ea21da7.
- **Where this leaves the row.** The next attempt has to keep the decode path's spread small without latches that the simulator cannot carry at the configuration's tolerance, or the checkerboard decks need a tolerance that carries them within CI's time: for example the latches widened less, or buffered from the pins, or the sixteen checkerboard runs made cheaper in some other way.

## Read from the clock: the fourth attempt and its CPU

This section holds the attempt that lands: the third attempt's decode path built again on main, the decks cut to pay for the rows it needs, and the runs that judge it. The earlier section above stays as the record of the first three.

**What the work adds and cuts, stated before the circuit changed.** The CPU is counted in typical checkerboard runs measured alone on the machine of the CI run: 708 CPU minutes over 757 s, about 56, on commit be7b943. The work adds two kinds of cost. The two leading-edge rows on lead_order take 10 nominal runs and 40 mismatch samples, about 28 CPU minutes at 34 s a run. If the sixteen typical checkerboard runs stop with the wider input latches, their deck takes reltol=1e-4, chgtol=1e-16 and trtol=14, about 89 CPU minutes more at 1.44 times their CPU. read_access times the read with its inputs at the setup time, which stopped at slow_cold on the old circuit, so its eight runs a CI (the bench, the five model_agreement runs and the two faults) may take the tighter setting too, at about 1.5 times their CPU. The cuts keep every row, corner, supply, sample count, word and bit count and stimulus.

- The checkerboard and corner decks start at their first write, because the operating point already holds the latches open on the first word as an idle cycle would, and they end 250 ns after the last read's clock fall, where the last figure (the order margin) has been judged. That is 8.25 us of the 9 us they ran, with 16 accesses in both.
- read_access starts at its 0 read and ends at the rise after its timed read, 1.25 us of 2 us.
- lead_order starts its write from the operating point, 1 us of 1.5 us, and periphery likewise, 1.5 us of 2 us.
- supply_current ends with its last read's cycle, since its average already ends there, 4.5 us of 5 us.

If the sixteen typical runs finish at the configuration's tolerance, the cuts outweigh the rows. If they stop, the cuts do not cover the tighter setting, and the count rises above 56.

The sixteen typical runs finished at the configuration's tolerance, yet the count rose. The `.ci/run` on a clean clone of commit 7e493d5 took 737 CPU minutes, 61 typical checkerboard runs at 724 s for one run alone on the same machine (`signoff sim` on that commit). The estimate above did not hold the stepped clock, which costs 6 to 22% more than the tighter tolerance alone on the cuts of the macro decks (below), and lead_order took 41 minutes against the 28 estimated. Which of these outweighed the cuts was not run apart.

**The circuit.** REN is the NOR of the inverted clock and the complement of RSEL, with a 2 um PMOS stack and the clock's device next to the output, so it rises one gate after the clock. WEN keeps the enable delay line, since a write has the whole high phase. The decode path is the third attempt's, widened against mismatch: the twelve input latches are a cell of their own (spice/smidgeram_input_latch.spice) with the clocked input stage at 4x minimum width and the output inverter at 2x, and the address complements of both decoders, the column selects' NAND2 and inverter, the cycle select (CE and WE complements, WSEL and RSEL) and rsel_n are at 4x. The row predecoders, the delay line's switches and inverters, the latch-open senses, dly_b and the busy gate are at 2x, and LATCH_OPEN's PMOS stack stays at 0.5 um. The output latches keep the old latch cell.

**Delay budget, nominal, slow_cold, 0.55 V, after.** Measured as the table above, with every input arriving at the setup time: a copy of lead_order with the clock and row-select nodes saved (`signoff sim` on commit 0617071, lumped RWL load) and read_access on the extracted array (`signoff sim signoff/smidgeram.toml read_access --corner slow_cold` on commit 0617071).

| Stage | Macro before (ns) | Attempt 3 (ns) | Macro after (ns) |
|---|---|---|---|
| CLK pin to clk_in | 8.4 | 8.39 | 8.43 |
| clk_in to ckb, which starts REN | 7.0 to ck | 3.72 | 3.71 |
| Input latches closed after the CLK pin | 20.1 | 21.71 | 21.22 |
| Decoders and cycle selects settled before the CLK pin (write, read) | 0.7 and 5.1 | 14.44 and 14.40 | 11.41 and 14.15 |
| ckb to REN (NOR2 into REN's 32 fF) | 20.9 from ren_n | 10.93 | 10.19 |
| CLK pin to REN | 70.3 | 23.05 | 22.33 |
| REN to the row's select (NAND3) | 18.4 | 12.16 | 11.34 |
| Word-line driver, to RWL | 8.4 | 7.54 | 7.57 |
| CLK pin to RWL, lumped RWL load | 97 | 42.75 | 41.25 |
| CLK pin to RWL in the macro, extracted array | 100.2 | 45.21 | 43.75 |
| RWL to RGND (50 %) | 6.3 | 5.52 | 5.35 |
| RWL to RBL at the trip point (0.325 V) | 15.4 | 14.80 | 14.67 |
| Read buffer, RBL at the trip point to RD | 31.3 | 31.46 | 31.52 |
| Merge, RD to its output | 11.7 | 12.78 | 11.32 |
| Output latch and Q buffers into 10 fF | 18.4 | 17.87 | 18.15 |
| CLK pin to Q | 176.8 | 122.12 | 119.40 |

RWL to Q is 75.66 ns against 76.68 ns before. The circuit after RWL is the macro's, and what made the read 1.0 ns faster was not run apart. One difference is that the precharge now turns off about 15 ns before RWL rises instead of about 70 ns, read from the stage times above rather than measured.

**Leading edge, nominal.** lead_order at every corner at 0.55 and 0.65 V (`signoff sim signoff/smidgeram.toml lead_order --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.55,0.65 --samples 0` on commit fff8ccf with the circuit of commit 0617071):

| Corner | Write margin at 0.55 V (ns) | Read margin at 0.55 V (ns) | Write margin at 0.65 V (ns) | Read margin at 0.65 V (ns) |
|---|---|---|---|---|
| typical | 50.84 | 37.33 | 45.39 | 37.54 |
| slow_cold | 72.52 | 30.41 | 51.14 | 38.21 |
| fast_hot | 44.55 | 37.19 | 43.37 | 38.33 |
| sf_cold | 52.54 | 34.63 | 46.47 | 38.31 |
| fs_hot | 49.26 | 37.81 | 45.23 | 38.26 |

The read's margin is the smaller everywhere, and it is smallest at slow_cold, 0.55 V.

**Leading edge under mismatch.** lead_order with 40 samples at 0.55 V (`signoff sim signoff/smidgeram.toml lead_order --corner slow_cold,fast_hot,sf_cold --at vdd=0.55 --samples 40` on the same code, 2,504 s of CPU for the 120 runs):

| Corner | Smaller margin, mean (ns) | Sigma (ns) | Mean minus 3 sigma (ns) | Least of 40 (ns) | Read lines settled, latest of 40, after the CLK pin (ns) | CLK to REN start, mean and range (ns) |
|---|---|---|---|---|---|---|
| slow_cold | 28.60 | 3.73 | 17.40 | 21.32 | -6.73 | 17.43, 12.77 to 26.70 |
| fast_hot | 37.24 | 0.43 | 35.95 | 36.19 | -34.81 | 2.09, 1.24 to 2.77 |
| sf_cold | 34.18 | 1.17 | 30.67 | 31.45 | -24.06 | 8.42, 6.70 to 11.02 |

In every sample the read was the smaller margin, and every read line settled before the CLK pin rose. The write's margin stays above 37 ns, since WEN still waits for the delay line, although its data complement settled up to 13.9 ns after the CLK pin in one sample at slow_cold. Most of the read margin's spread at slow_cold is REN's own (sigma 3.45 ns, against 1.90 ns for the read lines' settling), from the clock path ahead of it; which stage of that path sets it was not run apart.

- **Input latch buffered from the pin, attempt A.** To keep the wide input stage off the soft pin node, we first drew the input latch as a 0.6/0.3 um inverter on the pin driving a clocked inverter at 4x minimum straight onto Q, with a minimum keeper, so that the latch kept two stages. Nominal at slow_cold it gave a read margin of 30.05 ns, but 40 samples gave 7.27 ns at mean minus 3 sigma (sigma 6.44 ns, least 6.40 ns). In the least sample every read line settled 3.5 to 10.8 ns after the CLK pin, and RA0 crossed half supply 23 ns after its buffered input. Cause: the stacked clocked inverter drove about 8 fF of decoder inputs itself, with half the drive of an inverter of its width. Not kept.
- **Input latch with a pass gate, attempt B.** A 0.6/0.3 um pin inverter, a pass gate and a 1.2/0.6 um output inverter kept two gain stages, but the read's lines settled only 8.94 ns before the CLK pin at slow_cold against 14.13 ns with the third attempt's latch, so it was dropped before a mismatch run.
- **The third attempt's latch, kept.** With the 4x clocked input stage on the pin and the 2x output inverter, nominal and 40-sample figures are those above. To see whether ngspice carries it, the sixteen typical checkerboard decks as they stood before the cuts, stopped at 3.2 us, ran under the configuration's tolerance on this circuit in a copy of the tree (about 390 s of CPU each), and none stopped. The whole sixteen runs of the cut decks then finished (below).
- **phase_order's window at the clock's half-supply point.** With REN one gate after the clock, RWL15 at fast_hot, 0.65 V comes to rest within about 3 ns of the clock fall, and in sample 6 of 40 `meas ... when v(rwl15)=0.065 fall=last from=520n` and the RGND measure beside it failed out of interval, so phase_order_mismatch had no figure (`signoff sim signoff/smidgeram.toml phase_order --samples 40` on commit 0617071). This is the edge case that the earlier section records for attempt 3. The windows now open at 15 and 515 ns, where the clock's falling ramp starts and before which no line can move, and periphery's at 495 and 995 ns for the same reason. The 40 samples at fast_hot, 0.65 V then gave 10.54 ns at mean minus 3 sigma. At slow_cold and sf_cold, where every sample had a figure, the run with the old windows gave the row's figures below.
- **A corner run that stopped under the tighter setting.** With the third attempt's latch, the sf_cold, 0.65 V corner run stopped with the timestep too small at 1.25023 us, at the third clock rise, naming node xm.xio.xlce_l.en_n, although its deck runs at reltol=1e-4, chgtol=1e-16 and trtol=14 (`signoff sim signoff/smidgeram.toml checkerboard_corners` on commit 835416d). The last accepted solution had every saved node inside the rails, and the steps had doubled from 0.38 to 1.83 ns along the clock's rising ramp, the shape that the notes above trace to ngspice. A stop under that setting is a finding about the circuit until a short bench shows otherwise, so we cut the same deck to 1.4 us and ran it four ways, one ngspice process each: as it was, it stopped at the same instant; with a 1 ns maximum step it ran through (342 s of CPU); at the configuration's tolerance it ran through (200 s); and with the input latch's enable complement widened from 0.3/0.15 to 0.6/0.3 um it ran through (290 s). The named node is that complement, and at minimum width it drove 1.35 um of gate, three times its own, which is undersized for a clocked stage whose two halves should switch together. The wider inverter is now in the latch on those grounds, and its edge was not timed apart. Which part of the circuit made ngspice's retry fail was not traced, and the 1 ns step was not kept, since it costs about a fifth more on every corner run.
- **read_access with its inputs at the setup time, at the configuration's tolerance.** On this circuit the deck ran to its end at slow_cold (75.659 ns RWL to Q, 119.404 ns CLK to Q), but `make plots` stopped three of its ten corner and supply points with the timestep too small, at typical, 0.65 V (1.02662 us), fast_hot, 0.55 V (1.02254 us) and fs_hot, 0.65 V (1.02542 us), each naming node clk about 25 ns after the timed read's clock fall (commit 835416d). The deck now takes reltol=1e-4, chgtol=1e-16 and trtol=14. At slow_cold the tighter setting gives 74.740 ns RWL to Q and 118.650 ns CLK to Q. Q's last crossing moved by 0.75 ns against a time step of 2.2 ns there in both runs, and RWL's rise by 0.17 ns against 1.4 ns, so each figure moved within one step of the crossing that its measure interpolates (`signoff sim` of the deck and of a copy with the setting added, on commit 0617071).
- **Corner runs that stopped at clock edges under the tighter setting, with the enable complement widened.** The whole corner runs on commit 78ae73d then finished at eight points and stopped at two: sf_cold, 0.65 V at 1.25072 us (the third clock rise) and fs_hot, 0.65 V at 3.00009 us (a clock fall), both naming node clk. A 1.4 us cut of the sf_cold deck had run through with the wider complement, so the cut had not reproduced the whole run, whose longer stop time leads ngspice to other steps. Both stops follow steps that grew to 1.5 to 1.8 ns along the clock's 10 ns ramp. The R22 table below had carried such stops with a CLK source written as a PWL with a point every 0.5 ns along each edge at the configuration's tolerance, but not the stops at input ramps and latch openings, which the tighter tolerance carries. With both, the two stopped runs ran to their ends (sf_cold, 0.65 V: 32 bits, no other cell disturbed, half-selected high node 0.9436 VDD, order margin 17.08 ns, 1,510 s of CPU and 16,906 time points; fs_hot, 0.65 V: 32 bits, 0.9291 VDD, 18.20 ns, 1,389 s; ngspice on copies of the runs' decks with the clock replaced, on commit 78ae73d). Every deck at the tighter tolerance (corners, supply current, retention, read_access) now takes that stepped clock too, and the typical checkerboard deck keeps its pulse clock, since its sixteen runs finish at the configuration's tolerance (32 bits each with the widened complement, 10,457 s of CPU for the sixteen under load). The same edges are simulated, only with a breakpoint every 0.5 ns along them.

The corner runs under the two settings, at the eight points where the pulse clock finished (`signoff sim signoff/smidgeram.toml checkerboard_corners` on commit 78ae73d with the pulse clock and on commit fcbf250 with the stepped clock, both at reltol=1e-4, chgtol=1e-16, trtol=14). Every run read 32 of 32 bits with no other cell disturbed.

| Corner, VDD | Half-selected high node (VDD), pulse / stepped | Order margin (ns), pulse / stepped | Hold of Q after the CLK rise (ns), pulse / stepped |
|---|---|---|---|
| typical, 0.55 V | 0.9412 / 0.9412 | 23.71 / 23.96 | 13.34 / 13.36 |
| typical, 0.65 V | 0.9360 / 0.9359 | 17.43 / 17.45 | 6.61 / 6.62 |
| slow_cold, 0.55 V | 0.9550 / 0.9550 | 35.18 / 35.18 | 49.59 / 49.63 |
| slow_cold, 0.65 V | 0.9405 / 0.9406 | 23.71 / 23.76 | 13.81 / 13.81 |
| fast_hot, 0.55 V | 0.9317 / 0.9318 | 17.58 / 17.62 | 5.30 / 5.31 |
| fast_hot, 0.65 V | 0.9307 / 0.9307 | 13.92 / 13.88 | 3.11 / 3.12 |
| sf_cold, 0.55 V | 0.9586 / 0.9586 | 21.98 / 21.87 | 16.26 / 16.28 |
| fs_hot, 0.55 V | 0.9282 / 0.9282 | 23.94 / 23.95 | 10.94 / 10.95 |

The order margin takes the last time point at which a line is on the wrong side of its level, so it moves by up to a step there (0.25 ns at most here), and the other figures agree to their third digit. sf_cold and fs_hot at 0.65 V give no pulse figure, since those runs stopped.

**Crossings of the changed blocks.** `make crossings JOBS=1 CROSSING_BENCHES="read_path phase_order lead_order"` on commit fcbf250 ran the three benches of the changed decoders, phase generator and input latches at every process, at 0 and 70 C and at 0.55 and 0.65 V (60 runs, 540 s of CPU, every figure given and none stopped). hold_snm, write_margin and keeper_ratio simulate blocks that did not change and were not run again, so their crossings stay those of commit 3983902 above.

| Bench | Figure | Worst | Where | Before (commit 3983902) |
|---|---|---|---|---|
| read_path | RWL to RD | 50.03 ns | ss, 0 C, 0.55 V | 50.18 ns |
| phase_order | Order margin | 11.34 ns | ff, 0 C, 0.65 V | 9.32 ns |
| lead_order | Leading-edge margin (the read's, smaller at every point) | 30.67 ns | ss, 0 C, 0.55 V | no bench |

Every lead_order point keeps at least 34.6 ns but ss, 0 C, 0.55 V, so the leading edge is smallest where lead_order_mismatch is set. CLK to RWL on the lumped load runs from 3.20 ns (ff, 70 C, 0.65 V) to 41.27 ns (ss, 0 C, 0.55 V).

**Which setting carries a macro run, on the current code.** The review's cuts (R22) run again on the decks of commit fcbf250, with each setting on top of the configuration's (noopiter, rshunt=1e12, KLU, chgtol=1e-17), one thread a run, two at a time (build copies of the decks with the stop time cut and `rusage all` added, in `signoff sim`). "stops" gives the instant of "timestep too small".

| Setting added | sf_cold 0.65 V, 1.5 us | fs_hot 0.65 V, 2 us | typical 0.65 V, 3 us | typical checkerboard deck, 0.55 V, 3 us |
|---|---|---|---|---|
| none | stops 0.2512 us (node xm.xio.xlce_l.en_n) | 202 s | 297 s | 249 s |
| reltol=1e-4 chgtol=1e-16 trtol=14 | stops 1.2507 us (node clk) | 308 s | 483 s | 353 s |
| the same and the stepped clock (the decks' setting now) | 293 s | 376 s | 514 s | 387 s |

The rows for trtol=28, reltol=2e-4, chgtol=1e-14, a 1 ns maximum step and the stepped clock at the configuration's tolerance are the review's, on commit 69a5dc0, and were not run on this code. The whole runs agree with the cuts on sf_cold only: at fs_hot, 0.65 V the 2 us cut runs through under the tighter tolerance while the whole run stopped at 3.00009 us, so a cut shows where a run can stop but not that the whole run finishes. Under the stepped clock every whole run finished: the ten corner runs, the sixteen typical checkerboard runs at the configuration's tolerance, read_access at every corner and supply, supply_current at every corner and retention at every corner at 0.45 V (below). On these cuts the stepped clock costs 6 to 22% more than the tighter tolerance alone.

## CPU of the landing check

The landing check of commit 14bb839 (the code of commit 7e493d5, whose `.ci/run` here took 94 min 23 s and 737 CPU minutes) was ended at 7,200 s. The log it kept ends after the macro's spec rows and goals, while the faults ran. The code of commit be7b943 took 708 CPU minutes here and passed the landing check in 4,045 s, so the machine of the landing check varies by more than the 4% that the CPU grew. The run is bound by CPU here (737 CPU minutes on 8 cores cannot take less than 92 minutes), so only less CPU makes it shorter. The cuts below keep every row, corner, supply, sample, word, bit and stimulus.

**Where a macro run's CPU goes.** ngspice's `rusage all` on 2 us of the CI run's own decks, typical, 0.55 V, one thread a run, two to four runs at a time on the 8 cores (copies of the decks in build folders, ngspice 45 on the kit's models):

| Deck, first 2 us | Time points (rejected) | Newton iterations | Load time | CPU |
|---|---|---|---|---|
| typical checkerboard, the configuration's settings, pulse clock | 1,600 (440) | 5,609 | 171 s | 251 s |
| corner checkerboard, reltol=1e-4, chgtol=1e-16, trtol=14, a clock point every 0.5 ns | 3,486 (847) | 12,098 | 371 s | 484 s |
| the same with a clock point every 1 ns | 3,210 (878) | 11,368 | | 531 s, beside three other runs |

Loading the devices takes 84% of a run: 3,307 PSP transistors, each with its own model card from the kit's subcircuit, at about 30 ms an iteration. Reading the deck (473,784 lines after expansion) takes 16 s and the operating point 29 to 38 s, in every macro run. In a whole corner run, the two clock edges of a cycle take 183 of its 700 time points, the input windows of the setup and hold checks about 150, and the flat parts of the cycle about 25. So the cost is the edges, the tolerance and the device count, none of which a row allows to change.

- **The stepped clock, a point every 1 ns.** A breakpoint makes ngspice restart with a tenth of the gap to the next one, so each 0.5 ns point on a clock edge cost about five time points. The two corner runs that the stepped clock exists for ran whole with a point every 1 ns (`signoff sim signoff/smidgeram.toml checkerboard_corners --corner sf_cold --at vdd=0.65` and the same at fs_hot, with the decks of commit 14bb839 changed only in their clock). sf_cold, 0.65 V: 32 bits, no other cell disturbed, half-selected high node 0.9436 VDD, order margin 17.14 ns, hold of Q 7.74 ns, 11,375 time points. fs_hot, 0.65 V: 32 bits, 0.9291 VDD, 18.24 ns, 5.31 ns, 10,724 time points. In the CI run on commit 7e493d5, with a point every 0.5 ns, the same runs gave 17.08 and 18.20 ns and the same other figures, in 12,621 and 11,886 time points. The order margin takes the last time point on the wrong side of a level, so it moves within a step. The steps along a ramp now stay within 1 ns, against the 1.5 to 1.8 ns steps that stopped the runs, and every deck with the stepped clock takes a point every 1 ns.
- **The model's array reads.** model/characterise.py ran its two reads of the extracted array to 800 ns at a 0.5 ns maximum step, although every saved node has settled about 125 ns into the deck at slow_cold, so 40% of their time points came after the read. They now end 150 ns after the replayed edges, at 400 ns at slow_cold, and the parameter set at slow_cold is the same to every digit (`signoff sim signoff/smidgeram.toml model_parameters --corner slow_cold` before and after). Each read took about a third less time. Every model_agreement run and both model faults pay for these reads.
- **Tried and not kept.** lead_order with a 20 ns maximum step in place of 2 ns saved 7% of a run (20.5 against 22.1 s at slow_cold, 0.55 V) and moved its margin by 0.07 ns; it is one of the short benches, so this was not pursued. The operating point took 239 to 472 Newton iterations under gminsteps=0, itl1=20 without noopiter, and gminsteps=10, against 371 with the configuration's settings, and no variant was cheaper by more than 3%. The phase_order deck has no time points to spare: after its last measured edge at 566 ns it takes two points per 20 ns.
- **Figures that moved with the clock's points (a finding).** Only the clock's points changed in the macro decks between the CI runs on commits 7e493d5 and b494360 (the model's array reads gave the same parameter set), so every figure that moved did so with the simulator's steps alone. The read access at slow_cold went from 74.709 to 74.713 ns and the macro's access in model_agreement from 9.237 to 9.231 ns at typical and from 10.874 to 10.871 ns at fs_hot. The agreement moved with them, to 1.54, 0.43 and 2.35% at typical, sf_cold and fs_hot (1.47, 0.44 and 2.31% before). The lowest half-selected high node went from 0.9282 to 0.9283 VDD at fs_hot, 0.55 V and from 0.9318 to 0.9317 VDD at fast_hot, 0.55 V. The supply current went from 0.85124 to 0.85125 uA, and the corner runs' order margins moved by 0.02 to 0.11 ns, the least from 13.88 to 13.89 ns. The hold of Q moved by 0.01 ns at slow_cold, 0.55 V. The steps at Q's last crossing in read_access at slow_cold are about 2 ns (Read from the clock), against the 4 ps that the access moved, and the order margin takes the last time point on the wrong side of a level. The half-select and supply figures moved in their fourth or fifth digit. No short bench has yet shown that each of these moves is the interpolation inside one step, so they stand as a finding, and the results give the figures of the newer run.
