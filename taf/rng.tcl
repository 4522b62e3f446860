# rng.tcl -- fixed-seed pseudo-random numbers, independent of the Tcl version:
# 64-bit linear congruential generator (Knuth MMIX constants), the top 31 bits
# are the output. rng::seed s; rng::int lo hi (inclusive); rng::uniform (0..1).
namespace eval rng { variable s 1 }
proc rng::seed {s} {
    if {![string is wideinteger -strict $s] || $s <= 0} { error "parameter 'seed' = '$s' must be a positive integer" }
    set rng::s $s
}
proc rng::next {} {
    set rng::s [expr {($rng::s * 6364136223846793005 + 1442695040888963407) & 0xffffffffffffffff}]
    return [expr {$rng::s >> 33}]
}
proc rng::int {lo hi} { return [expr {$lo + [rng::next] % ($hi - $lo + 1)}] }
proc rng::uniform {} { return [expr {[rng::next] / 2147483648.0}] }
