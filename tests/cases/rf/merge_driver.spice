* tests/cases/rf/merge_driver.spice -- an extracted-style driver for
* tests/cases/rf/merge_check.tcl: a NAND2 (two fingers per device, the stack's
* middle node shared) into an inverter of four fingers, drains and sources
* alternating (D/S exchanged between neighbours), the end fingers with the
* larger outer diffusion, narrow fingers (0.3 um nmos). Merged, it is one
* device with m per position; the same circuit: the check compares currents.
.subckt drv a b y VDD VSS
X0 n a VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.171p ps=1.74u w=0.44u l=0.13u
X1 VDD a n VDD sg13_lv_pmos ad=0.171p pd=1.74u as=0.102p ps=1.28u w=0.44u l=0.13u
X2 n b VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.171p ps=1.74u w=0.44u l=0.13u
X3 VDD b n VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.44u l=0.13u
X4 n a x1 VSS sg13_lv_nmos ad=0.0696p pd=1.06u as=36f ps=0.54u w=0.3u l=0.13u
X5 x1 a n VSS sg13_lv_nmos ad=36f pd=0.54u as=0.102p ps=1.28u w=0.3u l=0.13u
X6 x1 b VSS VSS sg13_lv_nmos ad=36f pd=0.54u as=0.102p ps=1.28u w=0.3u l=0.13u
X7 VSS b x1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=36f ps=0.54u w=0.3u l=0.13u
X8 y n VDD VDD sg13_lv_pmos ad=0.114p pd=1.38u as=0.19p ps=1.92u w=0.5u l=0.13u
X9 VDD n y VDD sg13_lv_pmos ad=0.114p pd=1.38u as=0.114p ps=1.38u w=0.5u l=0.13u
X10 y n VDD VDD sg13_lv_pmos ad=0.114p pd=1.38u as=0.114p ps=1.38u w=0.5u l=0.13u
X11 VDD n y VDD sg13_lv_pmos ad=0.19p pd=1.92u as=0.114p ps=1.38u w=0.5u l=0.13u
X12 y n VSS VSS sg13_lv_nmos ad=0.0696p pd=1.06u as=0.102p ps=1.28u w=0.3u l=0.13u
X13 VSS n y VSS sg13_lv_nmos ad=0.0696p pd=1.06u as=0.0696p ps=1.06u w=0.3u l=0.13u
X14 y n VSS VSS sg13_lv_nmos ad=0.0696p pd=1.06u as=0.0696p ps=1.06u w=0.3u l=0.13u
X15 VSS n y VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.0696p ps=1.06u w=0.3u l=0.13u
C0 n VSS 0.61f
C1 y VSS 0.83f
C2 n y 0.12f
C3 a n 0.05f
C4 x1 VSS 0.04f
.ends
