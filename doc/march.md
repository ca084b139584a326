<!-- Written by benches/march_summary.py from the runs in build/march (make march); edit the script, not this record -->

# March C- at typical

March C- ran over all 64 words of the macro at typical (tt, 0.60 V, 27 C), with the array extracted from its layout, in 20 segments of at most 32 operations. Every segment starts from the state that a fault-free march leaves at that point, preloaded on the storage node of every cell, and runs an idle cycle before and after its operations. Each bit of Q is sampled 150 ns after the CLK fall that ends its read, and every storage node is compared with the fault-free state at the end of the segment. Before M0 every cell holds 1. Each segment is one `signoff sim` run, and its CPU time includes the extraction of the array that the run makes.

| Item | Value |
|---|---|
| Commit | 80ede21dbf1258bf862bde01fc8f22debb46f066 |
| Command | `make march JOBS=5` |
| CPU time | 364 CPU minutes (21821 s user and 29 s system, /usr/bin/time of each run) |
| Wall time | 1 h 23 min 30 s |

## Elements

| Element | Operations | Verdict |
|---|---|---|
| M0 up(w0) | 0 to 63 | pass |
| M1 up(r0,w1) | 64 to 191 | no verdict for operations 96 to 127 |
| M2 up(r1,w0) | 192 to 319 | no verdict for operations 192 to 287 |
| M3 down(r0,w1) | 320 to 447 | no verdict for operations 384 to 447 |
| M4 down(r1,w0) | 448 to 575 | no verdict for operations 480 to 511, 544 to 575 |
| M5 up(r0) | 576 to 639 | pass |

The 12 segments that ran to their end made 192 reads, of which 0 failed, and left 0 cells away from the fault-free state.

8 of 20 segments gave no verdict, so the march is not passed for their operations. They are listed below with where each stopped or failed. The CLK source crosses half supply 250 ns into each cycle.

## Segments

| Segment | Element | Operations | CPU (s) | Wall (s) | Outcome |
|---|---|---|---|---|---|
| seg00 | M0 | 0 to 31 | 1342 | 1554 | no reads, 0 cells wrong at the end |
| seg01 | M0 | 32 to 63 | 1340 | 1550 | no reads, 0 cells wrong at the end |
| seg02 | M1 | 64 to 95 | 1180 | 1288 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg03 | M1 | 96 to 127 | 970 | 1040 | stopped: ngspice stopped with the timestep too small at 13.2500 us (250.0 ns into its cycle, node xm.ra3), in operation 121 (write of word 28) |
| seg04 | M1 | 128 to 159 | 1216 | 1364 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg05 | M1 | 160 to 191 | 1271 | 1537 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg06 | M2 | 192 to 223 | 1361 | 1568 | stopped: ngspice stopped with the timestep too small at 16.2495 us (249.5 ns into its cycle, node xm.xio.xlce_l.en_n), in operation 223 (write of word 15) |
| seg07 | M2 | 224 to 255 | 999 | 1181 | stopped: ngspice stopped with the timestep too small at 11.7501 us (250.1 ns into its cycle, node xm.xio.xlce_l.en_n), in operation 246 (read of word 27) |
| seg08 | M2 | 256 to 287 | 632 | 745 | stopped: ngspice stopped with the timestep too small at 7.7501 us (250.1 ns into its cycle, node clk), in operation 270 (read of word 39) |
| seg09 | M2 | 288 to 319 | 1368 | 1496 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg10 | M3 | 320 to 351 | 1278 | 1278 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg11 | M3 | 352 to 383 | 1236 | 1237 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg12 | M3 | 384 to 415 | 334 | 334 | stopped: ngspice stopped with the timestep too small at 3.7500 us (250.0 ns into its cycle, node xm.xio.xlce_l.en_n), in operation 390 (read of word 28) |
| seg13 | M3 | 416 to 447 | 637 | 636 | stopped: ngspice stopped with the timestep too small at 8.2500 us (250.0 ns into its cycle, node clk), in operation 431 (write of word 8) |
| seg14 | M4 | 448 to 479 | 1323 | 1321 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg15 | M4 | 480 to 511 | 805 | 804 | stopped: ngspice stopped with the timestep too small at 9.7500 us (250.0 ns into its cycle, node clk), in operation 498 (read of word 38) |
| seg16 | M4 | 512 to 543 | 1325 | 1323 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg17 | M4 | 544 to 575 | 889 | 887 | stopped: ngspice stopped with the timestep too small at 10.7496 us (249.6 ns into its cycle, node clk), in operation 564 (read of word 5) |
| seg18 | M5 | 576 to 607 | 1186 | 1184 | 32 of 32 reads correct, 0 cells wrong at the end |
| seg19 | M5 | 608 to 639 | 1158 | 1156 | 32 of 32 reads correct, 0 cells wrong at the end |
