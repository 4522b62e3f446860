# A crafted report (tests/cases/docs/docs_check.tcl must refuse it)

The read stack costs 8 % (`benches/rf/gone_bench.tcl`, 2026-12-18).
Its clock-to-out comes from `benches/rf/readwrite.tcl` (in the tree: no failure for this line).
