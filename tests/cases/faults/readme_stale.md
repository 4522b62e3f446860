A made-up README whose faults table lists one fault only (tests/faults/table.tcl -check
must find that it differs from tests/faults/faults.tsv).

<!-- begin: table of tests/faults/faults.tsv (tests/faults/table.tcl -write README.md) -->
| planted fault | design | the patch breaks | caught by | gate check |
|---|---|---|---|---|
| `slice_cut_space` (`tests/faults/slice_cut_space.patch`) | slice | two via1 cuts are drawn 0.1 um apart on the slice's GND rail (the kit's rule V1.b asks 0.22 um). | the kit's KLayout DRC deck (rule V1.b) | `fault-slice_cut_space` |
<!-- end: table of tests/faults/faults.tsv -->
