# Liberty round trip of the shipped corners

Each of the kit's sky130_fd_sc_hd Liberty files (16 plain corners and 2 ccsnoise) is read by UVIX,
written, read again and compared group by group, attribute by attribute and table entry by table
entry. The shipped files are read in place; nothing of them is kept. `make roundtrip` runs one
`uvix roundtrip` a file under `make -j 2`, the two ccsnoise files side by side first, and fails on any
difference.

Made by `bash reports/liberty-roundtrip.sh` at commit 5b72284, on 8 cores.

| file | MB | groups | attributes | table entries | differences | read s | write s | read back s | compare s | peak MB |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v95_ccsnoise.lib | 68.0 | 91469 | 331664 | 3455643 | 0 | 1.287 | 0.750 | 1.283 | 1.612 | 470 |
| ss_n40C_1v60_ccsnoise.lib | 64.7 | 87789 | 317206 | 3292802 | 0 | 1.220 | 0.618 | 1.253 | 1.392 | 450 |
| ff_100C_1v65.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.301 | 0.091 | 0.264 | 0.318 | 100 |
| ff_100C_1v95.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.287 | 0.096 | 0.268 | 0.290 | 100 |
| ff_n40C_1v56.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.266 | 0.079 | 0.259 | 0.282 | 100 |
| ff_n40C_1v65.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.269 | 0.078 | 0.256 | 0.286 | 100 |
| ff_n40C_1v76.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.272 | 0.084 | 0.264 | 0.314 | 100 |
| ff_n40C_1v95.lib | 12.3 | 25876 | 74186 | 540711 | 0 | 0.273 | 0.082 | 0.263 | 0.283 | 101 |
| ss_100C_1v40.lib | 12.3 | 25874 | 72376 | 540663 | 0 | 0.261 | 0.081 | 0.257 | 0.283 | 100 |
| ss_100C_1v60.lib | 12.3 | 25874 | 72376 | 540663 | 0 | 0.279 | 0.099 | 0.254 | 0.314 | 100 |
| ss_n40C_1v28.lib | 12.2 | 25874 | 72375 | 540663 | 0 | 0.309 | 0.131 | 0.259 | 0.284 | 100 |
| ss_n40C_1v35.lib | 12.2 | 25874 | 72376 | 540663 | 0 | 0.277 | 0.096 | 0.368 | 0.409 | 100 |
| ss_n40C_1v40.lib | 12.3 | 25874 | 72376 | 540663 | 0 | 0.268 | 0.085 | 0.257 | 0.406 | 100 |
| ss_n40C_1v44.lib | 12.2 | 25874 | 72375 | 540663 | 0 | 0.384 | 0.144 | 0.366 | 0.385 | 100 |
| ss_n40C_1v60.lib | 12.3 | 25876 | 74188 | 540679 | 0 | 0.389 | 0.077 | 0.257 | 0.329 | 101 |
| ss_n40C_1v76.lib | 12.2 | 25874 | 72356 | 540687 | 0 | 0.286 | 0.085 | 0.261 | 0.292 | 100 |
| tt_025C_1v80.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.265 | 0.084 | 0.257 | 0.286 | 100 |
| tt_100C_1v80.lib | 12.2 | 25874 | 72374 | 540663 | 0 | 0.263 | 0.083 | 0.256 | 0.285 | 100 |

All 18 files: 0 differences. Wall time of `make roundtrip` with the tool built: 15.3 s.
Peak memory is each process's own (getrusage); the two ccsnoise files side by side hold 920 MB together.

Read time of sky130_fd_sc_hd__tt_025C_1v80.lib, the median of three runs each:

| reader | read s |
|---|---|
| uvix (parse into the ordered tree) | 0.268 |
| OpenSTA 3.1.0 `read_liberty` | 0.632 |
| Yosys `read_liberty -lib` | 0.119 |

Yosys's `-lib` reads cells and pins for blackboxes only; OpenSTA builds its timing model.
