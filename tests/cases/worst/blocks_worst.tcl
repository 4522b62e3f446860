# tests/cases/worst/blocks_worst.tcl -- worst values, the
# slice, bitcell and co-simulation part. Every proc that picks a worst, least
# or greatest value that a bench judges, reports or writes is run on UNEQUAL
# inputs in BOTH orders; the expected value is the right extreme in both, so
# the case fails when min and max change places. No simulator: the bench files
# are sourced (their main code only runs from the command line).
#   tclsh tests/cases/worst/blocks_worst.tcl
# Prints "ok <case>" or "FAIL <case>" per case; exit 1 on any FAIL.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach f {benches/slice/current.tcl benches/slice/delay.tcl benches/slice/trilevel.tcl
           benches/slice/rc.tcl cells/slice/datasheet.tcl
           benches/bitcell/mc.tcl benches/bitcell/leakage.tcl benches/bitcell/read_disturb.tcl
           benches/cosim/rfread.tcl benches/cosim/datapath.tcl} {
    source [file join $root $f]
}

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# ---------------------------------------------------------------- slice
# An error figure (compliance, RMS of a delay difference, tri-level error) is
# worse the larger it is: the worst of several is the largest.
both "slice sb::worst_err of two errors" {sb::worst_err 0.3 0.7} {sb::worst_err 0.7 0.3} 0.7
both "slice sb::worst_err of three errors" {sb::worst_err 0.2 0.9 0.4} {sb::worst_err 0.4 0.9 0.2} 0.9

# Compliance of one half cell: the spread (largest - smallest) of its current
# over the output sweep, over the current at VDD (first point), in %. The
# largest and smallest points come in either order along the sweep.
both "slice current::compliance = (max - min) / I(VDD)" \
    {current::compliance {50.0 50.5 49.0 49.8}} {current::compliance {50.0 49.0 50.5 49.8}} 3.0
# S5 of a corner: the worse half cell (the larger compliance error).
both "slice compliance_error = worse of H and L" \
    {sb::worst_err [current::compliance {50.0 49.5 49.9}] [current::compliance {50.0 49.0 50.0}]} \
    {sb::worst_err [current::compliance {50.0 49.0 50.0}] [current::compliance {50.0 49.5 49.9}]} 2.0

# S3: the worse (larger) RMS of the rise and the fall edge's H - L delay.
both "slice delay::figure = worse RMS of rise and fall" \
    {delay::figure {1 -1 1 -1} {2 -2 2 -2}} {delay::figure {2 -2 2 -2} {1 -1 1 -1}} 2.0
# the RMS keeps a systematic skew (3 ps, sigma 0) against a spread of RMS 2 ps
both "slice delay::figure keeps a skew (RMS, not sigma)" \
    {delay::figure {3 3 3 3} {2 -2 2 -2}} {delay::figure {2 -2 2 -2} {3 3 3 3}} 3.0

# S6: a 10/01 state's error is the worse of the difference error and the
# half-split error; each of the two is the larger in one case.
#   a 5.2 b 4.6: difference 0.6/10 = 0.06 > split 0.2/5 = 0.04
#   a 5.3 b 5.1: difference 0.2/10 = 0.02 < split 0.3/5 = 0.06
both "slice trilevel::state_error = worse of difference and split" \
    {trilevel::state_error 1 0 5.2 4.6 10.0} {trilevel::state_error 0 1 5.3 5.1 10.0} 0.06
case "slice trilevel::state_error 11 (difference only)" [trilevel::state_error 1 1 10.2 0.1 10.0] 0.01
# the corner's figure: the worst (largest) state error
both "slice trilevel::figure = worst state" \
    {trilevel::figure {0.01 0.06 0.02 0.03}} {trilevel::figure {0.03 0.02 0.06 0.01}} 0.06

# slice_rc: the larger of R's change to H against L and to the compliance
# decides whether C only still does (> 0.1 % fails).
both "slice rc::change = larger change" \
    {rc::change 0.10 0.15 0.20 0.21} {rc::change 0.10 0.11 0.20 0.25} 0.05
case "slice rc::change of a negative shift" [rc::change 0.10 0.02 0.20 0.21] 0.08

# The datasheet's cell shows the worst record for the row's op: the largest
# for "<=" (S2, S3, S5, S6: an error), the smallest for ">=" (a margin).
both "slice ds::shown <= picks the largest" {ds::shown <= 1.0 {0.5 0.8} ""} {ds::shown <= 1.0 {0.8 0.5} ""} {0.8 PASS}
both "slice ds::shown >= picks the smallest" {ds::shown >= 100 {150 170} ""} {ds::shown >= 100 {170 150} ""} {150 PASS}
both "slice ds::shown <= over the limit" {ds::shown <= 1.0 {0.5 1.2} ""} {ds::shown <= 1.0 {1.2 0.5} ""} {1.2 FAIL}

# MC sigma statistics (S2, S3): no extreme; the RMS holds sigma and the mean
# offset, the sample sigma divides by n - 1; neither depends on the order.
both "slice sb::rms (MC figure) with an offset" {sb::rms {3 5 3 5}} {sb::rms {5 3 5 3}} [expr {sqrt(17.0)}]
both "slice sb::sigma (n - 1)" {sb::sigma {1 2 3}} {sb::sigma {3 2 1}} 1.0

# ---------------------------------------------------------------- bitcell
# Hold SNM: each lobe's size is its largest |vA - vB| (the largest square that
# fits), positive differences in one lobe, negative in the other.
both "bitcell bc::lobe_sizes = largest |d| per lobe" \
    {bc::lobe_sizes {0.1 0.3 0.05 -0.2 -0.5 -0.1}} {bc::lobe_sizes {-0.1 -0.5 -0.2 0.05 0.3 0.1}} {0.3 0.5}
case "bitcell bc::lobe_sizes of a monostable pair" [bc::lobe_sizes {0.1 0.2}] {0.2 0.0}
# The SNM is the smaller lobe (noise flips the cell through the weaker side).
both "bitcell bc::smaller_lobe = SNM" {bc::smaller_lobe 0.4 0.7} {bc::smaller_lobe 0.7 0.4} 0.4
# The curves are compared where both exist: the later start to the earlier end.
both "bitcell bc::overlap = later start .. earlier end" \
    {bc::overlap 0.0 1.0 0.2 1.5} {bc::overlap 0.2 1.5 0.0 1.0} {0.2 1.0}
# Whole SNM: step inverters tripping at 0.4 V and 0.7 V give lobes 0.4 V and
# 0.7 V; the SNM is 0.4 V whichever inverter is which (curves exchanged).
set xs {}; set qa {}; set qb {}
for {set i 0} {$i <= 1200} {incr i} {
    set x [expr {$i / 1000.0}]
    lappend xs $x
    lappend qa [expr {$x < 0.4 ? 1.2 : 0.0}]
    lappend qb [expr {$x < 0.7 ? 1.2 : 0.0}]
}
set s1 [bc::snm $xs $qa $qb]; set s2 [bc::snm $xs $qb $qa]
case "bitcell bc::snm = smaller lobe (order 1)" [expr {abs($s1 - 0.4) < 0.005 ? 0.4 : $s1}] 0.4
case "bitcell bc::snm = smaller lobe (order 2)" [expr {abs($s2 - 0.4) < 0.005 ? 0.4 : $s2}] 0.4

# Write margin: a lower trip voltage leaves the driver less room; the cell's
# margin is the smaller of its two sides (nominal and each Monte Carlo sample).
both "bitcell write_margin::worse = smaller side" {write_margin::worse 320.0 280.0} {write_margin::worse 280.0 320.0} 280.0
# Leakage: a stored word holds either value; the worst bit leaks the most.
both "bitcell leakage::worst = larger of Q=0, Q=1" {leakage::worst 12.5 30.1} {leakage::worst 30.1 12.5} 30.1
# Monte Carlo of a margin: the failing cells are in the low tail, mu - 3 sigma
# (mu 110, sigma 10 -> 80, not 140); the smallest sample is reported beside it.
both "bitcell bc::mu3s = mu - 3 sigma" {bc::mu3s {100 110 120}} {bc::mu3s {120 110 100}} 80.0
both "bitcell bc::least = smallest sample" {bc::least {310 290 300}} {bc::least {300 290 310}} 290
# Read disturb: the margin d is the stored side minus the other, positive while
# the cell holds; the worst over the run is its smallest value (dmin), the worst
# excursion the largest (exmax), the RBL check the lowest RBL (rblmin).
foreach q {1 0} {
    set held [expr {$q ? {v(x1.q) 1.1 v(x1.qb) 0.1} : {v(x1.q) 0.1 v(x1.qb) 1.1}}]
    set lost [expr {$q ? {v(x1.q) 0.1 v(x1.qb) 1.1} : {v(x1.q) 1.1 v(x1.qb) 0.1}}]
    case "bitcell read_disturb::margin Q=$q held > 0, flipped < 0" \
        [list [expr [string map $held [read_disturb::margin $q]]] [expr [string map $lost [read_disturb::margin $q]]]] {1.0 -1.0}
}
set kinds {}
foreach l [split [read_disturb::meas] \n] { dict set kinds [lindex $l 2] [lindex $l 3] }
foreach {name want} {dmin min exmax max rblmin min} {
    set got [expr {[dict exists $kinds $name] ? [dict get $kinds $name] : "none"}]
    if {$got eq $want} { puts "ok   bitcell read_disturb::meas $name takes the $want" } else {
        puts "FAIL bitcell read_disturb::meas $name takes the $got, want $want"; incr nfail }
}
both "bitcell read_disturb::flips (a margin reaching 0 is a flip)" \
    {read_disturb::flips {0.8 -0.1}} {read_disturb::flips {-0.1 0.8}} 1
case "bitcell read_disturb::flips at 0 exactly" [read_disturb::flips {0.0 0.5}] 1

# ---------------------------------------------------------------- co-simulation
# A sample's distance is to the NEAREST decision threshold (the smaller one):
# DOUT against VDD/2; the tri-level current (in I) against +I/2 and -I/2.
both "cosim cs::dist DOUT high / low" {cs::dist 1.15 {0.6}} {cs::dist 0.05 {0.6}} 0.55
both "cosim cs::dist +-I/2, threshold order" {cs::dist 0.9 {0.5 -0.5}} {cs::dist 0.9 {-0.5 0.5}} 0.4
both "cosim cs::dist +-I/2, sample sign" {cs::dist -0.9 {0.5 -0.5}} {cs::dist 0.9 {0.5 -0.5}} 0.4
# The margin of a run: the sample nearest a threshold is the worst (smallest).
both "cosim cs::closest = smallest distance" {cs::closest {0.55 0.42 0.51}} {cs::closest {0.51 0.42 0.55}} 0.42
case "cosim cs::closest of no sample" [cs::closest {}] 1e9
# run 1 (rfread): DOUT at the strobes, VDD 1.2 V: 1.02 V is nearest 0.6 V
foreach vs {{1.18 0.03 1.02 0.11} {0.11 1.02 0.03 1.18}} k {1 2} {
    case "cosim rfread DOUT margin = sample nearest VDD/2 (order $k)" \
        [cs::closest [lmap v $vs {cs::dist $v [list [expr {1.2 / 2}]]}]] 0.42
}
# run 2 (datapath): differential current in I, levels +1, 0, -1; -0.62 is
# nearest a threshold (-0.5), 0.12 I
foreach ds {{0.98 0.03 -1.01 0.31 -0.62} {-0.62 0.31 -1.01 0.03 0.98}} k {1 2} {
    case "cosim datapath margin = sample nearest +-I/2 (order $k)" \
        [cs::closest [lmap d $ds {expr {[cs::dist $d {0.5 -0.5}] / 1.0}}]] 0.12
}
# The clock-to-out of a run is the latest DOUT crossing (the slowest bit):
# it must come before the strobe.
both "cosim cs::latest = latest crossing" {cs::latest {1.2e-9 0.8e-9 1.5e-9}} {cs::latest {1.5e-9 0.8e-9 1.2e-9}} 1.5e-9
case "cosim cs::latest of no crossing" [cs::latest {}] 0
# Reported ranges (modulator codes, levels): smallest first, largest second.
both "cosim cs::span = {smallest largest}" {cs::span {3 -1 2}} {cs::span {2 -1 3}} {-1 3}

if {$nfail} { puts "$nfail FAIL"; exit 1 }
puts "all worst-value cases of the slice, bitcell and co-simulation passed"
