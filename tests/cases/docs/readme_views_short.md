# A crafted README (tests/cases/docs/docs_check.tcl must refuse it)

Views committed today: LEF of all four; per-corner Liberty and the Verilog model of
rf16x16 and rf8x32 (one left out); see `README.md`.
