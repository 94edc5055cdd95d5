# Liberty tables against their index

## Design

The reader refuses a table that does not fit its index, with the file, line and column of the statement, and so does every operation, since each reads its input the same way: `uvix compare`, `roundtrip`, `subset`, `edit`, `scale` and `merge` stop with exit 2 and write nothing. OpenSTA warns on the same tables (1259 for a row, 1261 for the row count, 1173 for an index) and goes on reading.

| rule | read | refused |
|---|---|---|
| entries of a values or index_N list | split at every run of commas and blanks, each piece a whole number: `"1, 2"`, `"1 2"`, `"1,2,"` and `"1,,2"` are the entries 1 and 2 | a piece that is not a number, at its own line and column |
| axes of a table | the template's variable_N; `scalar` has none | an index_N beyond them |
| index of an axis | the table's own index_N, else the template's | an axis with neither |
| index | at least one entry, each above the one before; several lists are one index, as OpenSTA joins them | an empty index, equal or falling neighbours |
| values, two axes or more | one row for each combination of the points of every index but the last, each row as long as the last index | a missing or extra row, a short or long row |
| values, one axis or none | one row, as long as index_1, or of one entry | a second row, a row of another length |
| template not in the file | rows of one length, none empty | rows of two lengths, an empty row |

The entry rule is the one the reader already kept, and OpenSTA reads the same way. The others had rules of their own: `table_rows` refused `"1 2"` and compare then compared it as text, while `scale` and `edit` split at commas only, so `scale --factor 2` read `"1 2 3 4"` as the one number 1234 and wrote 2468, and `edit` could not reach its second entry. All of them now use the reader's split. A doubled comma does not lose an entry unseen, because the table then falls one entry short of its index.

A table group is a group that holds values; its first name is its template, looked up among the library's `*_template` groups. Two template kinds may share a name, so power tables look first among power_lut_template, CCS vectors among output_current_template, ocv tables among ocv_table_template, and every other table among lu_table_template. A file cut to its cells (`uvix subset --cells-only`, as the fuzz seeds are) has no templates, so its tables are held to equal rows only.

An edit is checked where it lands: a changed values or index_N in its table group, and any change in a template against every table of the library. Such an edit is refused as one that leaves a bad table, at the table's place in the input file.

Reading takes longer by the check. The median user time of `uvix subset --header-only` over five runs went from 2.02 s to 2.31 s for sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib and from 0.40 s to 0.47 s for sky130_fd_sc_hd__tt_025C_1v80.lib. The rows are only split by the check, because the lexer has already read every entry as a number.

## Every Liberty file on the machine

Each file is read by `uvix compare F F` with the tool built at the branch's start (commit c762325) and at commit cfeae07. The files are those named `*.lib` or `*.liberty` with a `library (` line, outside /proc, /sys, /tmp, /var/tmp, /work/main and /work/wt. /var/tmp is left out because signoff runs of other sessions make and remove files there during the survey. The tables below are generated: `bash reports/liberty-tables.sh measure UVIX OUT.tsv` wrote one list for each tool (build/tables-before.tsv and build/tables-after.tsv, not committed), and `bash reports/liberty-tables.sh report build/tables-before.tsv build/tables-after.tsv` made the tables from them.

| folder | files | read before | read after | refused before | refused after |
|---|---|---|---|---|---|
| ORFS/asap7/lib/NLDM | 57 | 57 | 57 | 0 | 0 |
| ORFS/ihp-sg13g2/lib | 43 | 43 | 43 | 0 | 0 |
| ORFS/sky130hd/lib | 2 | 2 | 2 | 0 | 0 |
| ORFS/sky130hs/lib | 2 | 2 | 2 | 0 | 0 |
| ORFS/sky130io/lib | 1 | 1 | 1 | 0 | 0 |
| ORFS/sky130ram/sky130_sram_1rw1r_128x256_8 | 1 | 1 | 1 | 0 | 0 |
| ORFS/sky130ram/sky130_sram_1rw1r_44x64_8 | 1 | 1 | 1 | 0 | 0 |
| ORFS/sky130ram/sky130_sram_1rw1r_64x256_8 | 1 | 1 | 1 | 0 | 0 |
| ORFS/sky130ram/sky130_sram_1rw1r_80x64_8 | 1 | 1 | 1 | 0 | 0 |
| PDK/ihp-sg13g2/libs.ref/sg13g2_io/lib | 7 | 7 | 7 | 0 | 0 |
| PDK/ihp-sg13g2/libs.ref/sg13g2_sram/lib | 84 | 84 | 84 | 0 | 0 |
| PDK/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib | 6 | 6 | 6 | 0 | 0 |
| PDK/sky130A/libs.ref/sky130_fd_io/lib | 627 | 587 | 587 | 40 | 40 |
| PDK/sky130A/libs.ref/sky130_fd_sc_hd/lib | 18 | 18 | 18 | 0 | 0 |
| PDK/sky130A/libs.ref/sky130_sram_macros/lib | 10 | 10 | 10 | 0 | 0 |
| UVIX checkouts: build/lib/tt_025C_1v80 | 5 | 5 | 5 | 0 | 0 |
| UVIX checkouts: build/lib/tt_025C_1v80/candidates | 10 | 10 | 10 | 0 | 0 |
| UVIX checkouts: build/lib/tt_025C_1v80/cells | 15 | 15 | 15 | 0 | 0 |
| UVIX checkouts: lib/tt_025C_1v80 | 15 | 15 | 15 | 0 | 0 |
| UVIX checkouts: tests/cases/liberty | 60 | 25 | 20 | 35 | 40 |
| UVIX checkouts: tests/cases/liberty/ops | 25 | 25 | 25 | 0 | 0 |
| UVIX checkouts: tests/cases/validate | 25 | 20 | 20 | 5 | 5 |
| all | 1016 | 936 | 931 | 80 | 85 |

Files whose outcome changed, with the message after the change:

| file | before | after | message after |
|---|---|---|---|
| /root/review/uvix/tests/cases/liberty/entries_inside_rule.lib | 0 | 2 | index_1 does not rise strictly: index_1[1] = -.5 follows index_1[0] = 1e-3 |
| /work/faults/channel_magnitude/tests/cases/liberty/entries_inside_rule.lib | 0 | 2 | index_1 does not rise strictly: index_1[1] = -.5 follows index_1[0] = 1e-3 |
| /work/faults/supply_minimum/tests/cases/liberty/entries_inside_rule.lib | 0 | 2 | index_1 does not rise strictly: index_1[1] = -.5 follows index_1[0] = 1e-3 |
| /work/faults/supply_side_sign/tests/cases/liberty/entries_inside_rule.lib | 0 | 2 | index_1 does not rise strictly: index_1[1] = -.5 follows index_1[0] = 1e-3 |
| /work/faults/whole_cell_network/tests/cases/liberty/entries_inside_rule.lib | 0 | 2 | index_1 does not rise strictly: index_1[1] = -.5 follows index_1[0] = 1e-3 |

Files refused both before and after, by message:

| files | message after, file and position left out |
|---|---|
| 40 | syntax error, unexpected value, expecting : or ( |
| 10 | syntax error, unexpected value, expecting { or } or ; |
| 5 | unterminated string |
| 5 | table entry is not a number: '-A.0993909000' |
| 5 | syntax error, unexpected }, expecting end of file or value |
| 5 | syntax error, unexpected end of file, expecting } or value |
| 5 | syntax error, unexpected ;, expecting value or quoted string |
| 5 | NUL byte |

No kit file changes outcome: of the 861 files under /opt, the same 821 read before and after, among them every sky130_fd_sc_hd corner, the template-indexed SRAM tables and the three- and four-axis ccsnoise vectors. The five files that changed are copies of this project's own test case for number forms, whose index_1 listed its forms out of order; the case now lists them rising.

The 40 files refused both before and after are sky130_fd_io's top_pwrdetv2 and top_sio_macro corners. Their licence comment closes on line 17 and is followed by two stray ` *` lines and a second ` */`, so they are not Liberty; OpenSTA's `read_liberty` refuses all 40 with a syntax error too. This is a fault of the kit, not of its tables, and the reader's rule is kept.

## Tests

| suite | what |
|---|---|
| LibertyTables (tests/liberty) | each rule just inside and just past it, by exact line, column and message; the five case files; the reader and `table_rows` on the same lists; edits held to the rules; `scale` and `edit` on blank-separated rows |
| Tool.LibertyOperations | the five case files through roundtrip, edit, subset, scale, merge and compare, each exit 2 at its position with no file written; an edit that shortens an index or unsorts it |
| Tool.ExitCodes | compare of a short row, exit 2 with its message |
| TableRead.GarbledTableThrows | the reader refuses the bench's bad tables as text; the bench still refuses them in a tree changed in code |

`make roundtrip` reads, writes and compares all 18 shipped sky130_fd_sc_hd corners with no difference. `make fuzz` ran its 30000 inputs from 11 seeds and kept 349 corpus files, 63 accepted and 286 refused with a position, none otherwise; at the run in Liberty reader under libFuzzer, section Run, 126 of 372 were accepted, since mutations of a values string now often leave a row short of its index.

## Limits

A table whose template is missing from the file is checked for equal rows only, so a file cut to its cells can hold a row count or row length that its library's template would refuse; it shows once the table is read with its templates. `uvix merge` needs each cell file's templates to equal the header's, so a merged table has been checked against its own template when its file was read. The check trusts the lexer for the numbers of a values row, so a tree built in code with a row that is not a number passes the check and fails later in `table_rows`.
