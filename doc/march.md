<!-- Written by benches/march_summary.py from the runs in build/march (make march); edit the script, not this record -->

# March C- at typical

March C- ran over all 64 words of the macro at typical (tt, 0.60 V, 27 C), with the array extracted from its layout, in 20 segments of at most 32 operations. Every segment starts from the state that a fault-free march leaves at that point, preloaded on the storage node of every cell, and runs an idle cycle before and after its operations. Each bit of Q is sampled 150 ns after the CLK fall that ends its read, and every storage node is compared with the fault-free state at the end of the segment. Before M0 every cell holds 1. Each segment is one `signoff sim` run, and its CPU time includes the extraction of the array that the run makes.

| Item | Value |
|---|---|
| Commit | b45dff9400d9e033096d9fe85a13e1dba5bcec70 |
| Command | `make march JOBS=20` |
| CPU time | 1034 CPU minutes (61960 s user and 100 s system, /usr/bin/time of each run) |
| Wall time | 3 h 30 min 42 s |

## Elements

| Element | Operations | Verdict |
|---|---|---|
| M0 up(w0) | 0 to 63 | pass |
| M1 up(r0,w1) | 64 to 191 | pass |
| M2 up(r1,w0) | 192 to 319 | pass |
| M3 down(r0,w1) | 320 to 447 | pass |
| M4 down(r1,w0) | 448 to 575 | pass |
| M5 up(r0) | 576 to 639 | pass |

The 20 segments that ran to their end made 320 reads, of which 0 failed, and left 0 cells away from the fault-free state.

Every segment ran to its end and was checked.

## Segments

| Segment | Element | Operations | CPU (s) | Wall (s) | Outcome |
|---|---|---|---|---|---|
| seg00 | M0 | 0 to 31 | 3167 | 12559 | no reads, 0 cells wrong at the end |
| seg01 | M0 | 32 to 63 | 3133 | 12485 | no reads, 0 cells wrong at the end |
| seg02 | M1 | 64 to 95 | 2923 | 12250 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg03 | M1 | 96 to 127 | 2978 | 12265 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg04 | M1 | 128 to 159 | 2980 | 12011 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg05 | M1 | 160 to 191 | 2982 | 12049 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg06 | M2 | 192 to 223 | 3263 | 12641 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg07 | M2 | 224 to 255 | 3295 | 12487 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg08 | M2 | 256 to 287 | 3266 | 12474 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg09 | M2 | 288 to 319 | 3255 | 12497 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg10 | M3 | 320 to 351 | 2960 | 12014 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg11 | M3 | 352 to 383 | 2954 | 12080 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg12 | M3 | 384 to 415 | 2965 | 11998 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg13 | M3 | 416 to 447 | 2968 | 12189 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg14 | M4 | 448 to 479 | 3287 | 12581 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg15 | M4 | 480 to 511 | 3280 | 12603 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg16 | M4 | 512 to 543 | 3271 | 12534 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg17 | M4 | 544 to 575 | 3276 | 12592 | 16 of 16 reads correct, 0 cells wrong at the end |
| seg18 | M5 | 576 to 607 | 2926 | 12254 | 32 of 32 reads correct, 0 cells wrong at the end |
| seg19 | M5 | 608 to 639 | 2930 | 11861 | 32 of 32 reads correct, 0 cells wrong at the end |
