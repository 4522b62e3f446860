* tests/cases/rf/merge_cases.spice -- crafted input of cells/rf/merge.tcl
* (tests/cases/rf/merge_check.tcl holds the expected result of every device:
* the letter of a name is its case, devices of one case that must merge
* become the first one with m = their number)
.subckt merge_a a b y n1 VDD VSS
* A: parallel, D/S exchanged on A2, other areas on A3, continuation lines on A4 -> A1 m=4
XA1 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u w=0.3u l=0.13u
XA2 VSS a y VSS sg13_lv_nmos ad=0.3p pd=2.4u as=0.1p ps=1.2u w=0.3u l=0.13u
XA3 y a VSS VSS sg13_lv_nmos ad=0.14p pd=1.3u as=0.1p ps=1.2u w=0.3u l=0.13u
XA4 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u
+ as=0.1p ps=1.2u w=0.3u l=0.13u
* B: other L
XB1 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.26u
* C: other gate, other source, other bulk
XC1 y b VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
XC2 y a n1 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
XC3 y a VSS VDD sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
* D: other type (same nets)
XD1 y a VSS VSS sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
* E: other per-finger w; the same per-finger w as A with ng=2 (another device for m)
XE1 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.42u l=0.13u
XE2 y a VSS VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=0.6u l=0.13u ng=2
* F: the same value written otherwise (300n = 0.3u) and a given m: F1 m=2 + F2 -> F1 m=3
XF1 n1 b VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=0.3u l=0.13u m=2
XF2 VDD b n1 VDD sg13_lv_pmos AD=0.5p PD=3u AS=0.2p PS=1.5u W=300n L=0.13u
* G: a junction perimeter below w + 50 nm (the model would clip it): kept as they are
XG1 y b n1 VSS sg13_lv_nmos ad=0.1p pd=0.32u as=0.1p ps=1.2u w=0.3u l=0.13u
XG2 y b n1 VSS sg13_lv_nmos ad=0.1p pd=0.32u as=0.1p ps=1.2u w=0.3u l=0.13u
* H: no areas given (the model computes them): H1 + H2 -> H1 m=2; H3 gives some only: alone
XH1 y a VDD VDD sg13_lv_pmos w=1u l=0.13u
XH2 VDD a y VDD sg13_lv_pmos w=1u l=0.13u
XH3 y a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.2p
* K: another parameter: equal merges (K1 + K2), different does not (K3)
XK1 n1 a y VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u trise=5
XK2 y a n1 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u trise=5
XK3 y a n1 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u trise=10
C0 y VSS 1.5f
C1 a VSS 0.2f
.ends

* never across subcircuits: B's twins of A1 merge with each other only
.subckt merge_b a y VDD VSS
XM1 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u w=0.3u l=0.13u
XM2 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u w=0.3u l=0.13u
Xsub0 a a y n1 VDD VSS merge_a
Xsub1 a a y n1 VDD VSS merge_a
.ends
