# A crafted README (tests/cases/docs/docs_check.tcl must refuse it)

Views committed today: LEF of all four; per-corner Liberty and the Verilog model of
rf16x16, rf8x32, rf32x8d2, rf32x8m2 and rf8x8 (one too many: rf8x8 is not
a listed variant); see `README.md`.
