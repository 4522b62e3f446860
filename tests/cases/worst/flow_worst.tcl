# tests/cases/worst/flow_worst.tcl -- worst values, the
# hand analysis, the TAF digital side and the tile. Every proc that picks a
# worst, least or greatest value that is judged, reported or written is run on
# UNEQUAL inputs in BOTH orders; the expected value is the right extreme in
# both, so the case fails when min and max change places. No simulator and no
# OpenROAD: the files are sourced (their main code runs only from the command
# line; tile/check.tcl's procs live in tile/check_procs.tcl) and the small
# procs called alone.
#   tclsh tests/cases/worst/flow_worst.tcl
# Prints "ok <case>" or "FAIL <case>: ..." per case; exit 1 on any FAIL.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach f {hand/hand.tcl taf/eq4.tcl taf/ntf_check.tcl taf/dsm_check.tcl taf/figures.tcl
           tile/check_procs.tcl tile/tile.tcl} {
    source [file join $root $f]
}

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# ---------------------------------------------------------------- hand/hand.tcl
# Hold SNM (Seevinck): each lobe is the LARGEST |d| on its side of the rotated
# butterfly (u > 0 one lobe, u <= 0 the other): the largest square that fits.
# The sign of d does not choose the lobe, u does.
both "hand::lobes = largest |d| per side of u" \
    {hand::lobes {{0.3 0.2} {0.5 -0.45} {-0.2 0.1} {-0.6 -0.35}}} \
    {hand::lobes {{-0.6 -0.35} {-0.2 0.1} {0.5 -0.45} {0.3 0.2}}} {0.45 0.35}
case "hand::lobes of one side only (the other lobe 0)" [hand::lobes {{0.1 0.2} {0.2 0.3}}] {0.3 0}
# The SNM is the SMALLER lobe: noise flips the cell through its weaker side.
both "hand::smaller_lobe = SNM" {hand::smaller_lobe 0.446 0.531} {hand::smaller_lobe 0.531 0.446} 0.446
# sigma(dI/I) and sigma(dt) over the corners: the limit (1 %, 10 ps) must hold
# at every corner, so the LARGEST spread is the one judged and reported.
both "hand::worst_sigma = largest sigma(dI/I) (%)" \
    {hand::worst_sigma {0.51 0.37 0.65 0.38}} {hand::worst_sigma {0.38 0.65 0.37 0.51}} 0.65
both "hand::worst_sigma = largest sigma(dt) (s)" \
    {hand::worst_sigma {0.58e-12 1.12e-12 0.34e-12}} {hand::worst_sigma {0.34e-12 1.12e-12 0.58e-12}} 1.12e-12
# The area for matching is set at the LARGEST gm/I (nearest weak inversion:
# sigma(dI/I) grows with gm/I).
both "hand::worst_gmi = largest gm/I" \
    {hand::worst_gmi {12.86 9.40 16.40 9.46}} {hand::worst_gmi {9.46 16.40 9.40 12.86}} 16.40
# Hold SNM and write trip are margins (>= 150 mV): the SMALLEST corner is worst.
both "hand::worst_margin = smallest SNM" \
    {hand::worst_margin {0.531 0.482 0.446 0.565}} {hand::worst_margin {0.565 0.446 0.482 0.531}} 0.446
both "hand::worst_margin = smallest write trip" \
    {hand::worst_margin {0.490 0.334 0.617}} {hand::worst_margin {0.617 0.334 0.490}} 0.334
# The half cell's minimum output voltage: the HIGHER of its two floors (every
# device must stay saturated, so the binding floor is the higher one).
# tt row: switch floor 0.642-0.558+0.171 = 0.255, stack floor 0.397+0.171 = 0.568
# -> 0.568; and a case where the switch floor is the higher (1.1 against 0.6).
case "hand::vout_min = higher floor (the stack's)" [hand::vout_min 0.642 0.558 0.171 0.397] 0.568
case "hand::vout_min = higher floor (the switch's)" [hand::vout_min 1.2 0.3 0.2 0.4] 1.1

# ---------------------------------------------------------------- taf/eq4.tcl
# eq. (2) against the computed infinity norm: the cross-check passes only if
# every point agrees, so the WORST (largest) difference is judged (< 1e-3).
both "eq4::worst_dev = largest difference" \
    {eq4::worst_dev {1e-4 3e-3 2e-5}} {eq4::worst_dev {2e-5 3e-3 1e-4}} 3e-3
case "eq4::worst_dev without a point" [eq4::worst_dev {}] 0.0
# The notch band with N <= Nt: from its LOWEST to its HIGHEST frequency.
both "eq4::band = {lowest highest}" \
    {eq4::band {0.18 0.2 0.25 0.32}} {eq4::band {0.32 0.25 0.2 0.18}} {0.18 0.32}
case "eq4::band without a point" [eq4::band {}] {{} {}}
# The band's |cos w_i| limit: the SMALLER of eq. (4)'s bound and 1.
case "eq4::cos_limit = the bound when below 1" [eq4::cos_limit 0.4142] 0.4142
case "eq4::cos_limit = 1 when the bound is above" [eq4::cos_limit 1.7] 1.0

# ---------------------------------------------------------------- taf/ntf.tcl
# ||NTF||inf is the LARGEST |NTF| over the band: (1 - z^-1) is 0 at dc and 2
# at Fs/2, (1 + z^-1) the other way round; the coefficients reversed give the
# same magnitude, so both orders must give 2.
both "ntf::hinf lp1 = largest |NTF| (2 at Fs/2)" {ntf::hinf {1.0 -1.0} 64} {ntf::hinf {-1.0 1.0} 64} 2.0
case "ntf::hinf hp1 = largest |NTF| (2 at dc)" [ntf::hinf {1.0 1.0} 64] 2.0

# ---------------------------------------------------------------- taf/ntf_check.tcl
# The worst-case shaped-error range of a mode is its LARGEST L1 over A.
both "ntfc::keep_worst = largest L1 with its A" \
    {dict get [ntfc::keep_worst [ntfc::keep_worst {} bp2 4.0 -32] bp2 6.25 26] bp2} \
    {dict get [ntfc::keep_worst [ntfc::keep_worst {} bp2 6.25 26] bp2 4.0 -32] bp2} {6.25 26}
# The model's codes without overflow: {smallest largest n_ovf}; the codes of
# overflowed samples (15, 0) do not count.
both "ntfc::code_range = {smallest largest ovf}" \
    {ntfc::code_range {{3 0} {12 0} {15 1} {0 1} {7 0}}} \
    {ntfc::code_range {{7 0} {0 1} {15 1} {12 0} {3 0}}} {3 12 2}

# ---------------------------------------------------------------- taf/response.tcl
# The stopband attenuation is set by the LARGEST |H/H(0)| in the stopband
# (0.3..0.5 here: 0.02 -> 33.98 dB); the passband point 0.5 at 0.1 is outside.
set ft {0 0.1 0.3 0.4 0.5}
both "response::atten = -dB of the largest stopband |H/H0|" \
    {response::atten {1.0 0.5 0.01 0.02 0.001} $ft 0.3 0.5} \
    {response::atten {1.0 0.5 0.001 0.02 0.01} $ft 0.3 0.5} [expr {-20*log10(0.02)}]
# The DFT cross-check fails on the LARGEST difference of the two responses.
both "response::max_diff = largest |a - b|" \
    {response::max_diff {1.0 2.0 3.0} {1.1 2.5 2.9}} {response::max_diff {2.9 2.5 1.1} {3.0 2.0 1.0}} 0.5
# a_min of eq. (5)/(6) is the SMALLEST tap (it gives the shortest pulse).
both "response::smallest_tap = a_min" \
    {response::smallest_tap {0.62 0.31 1.0}} {response::smallest_tap {1.0 0.31 0.62}} 0.31
# The shortest tri-level pulse: the SMALLER of (L-1) a_min and one tap period.
both "response::shortest_pulse = smaller of (L-1) a_min and 1" \
    {response::shortest_pulse 3 0.2} {response::shortest_pulse 2 0.4} 0.4
both "response::shortest_pulse clipped at 1 tap" \
    {response::shortest_pulse 3 0.81} {response::shortest_pulse 2 1.62} 1.0

# ---------------------------------------------------------------- taf/dsm_check.tcl
# The NTF's max dB error is the LARGEST |d|: a negative error counts by its size.
both "dsmc::max_abs = largest |d|" {dsmc::max_abs {0.4 -1.3 0.9}} {dsmc::max_abs {0.9 -1.3 0.4}} 1.3
# A notch is the DEEPEST (lowest) bin within +-0.05 of f0 (L = 64, f0 = 0.25:
# bins 13..19); the deeper of bins 15 and 17 wins wherever it is, and the
# -60 dB bin 2 is outside the window.
proc meas {a15 a17} {
    set m [lrepeat 33 -5.0]
    lset m 2 -60.0; lset m 15 $a15; lset m 17 $a17
    return $m
}
case "dsmc::deepest = lowest bin (order 1)" [dsmc::deepest [meas -30.0 -25.0] 0.25 64] {-30.0 15}
case "dsmc::deepest = lowest bin (order 2)" [dsmc::deepest [meas -25.0 -30.0] 0.25 64] {-30.0 17}

# ---------------------------------------------------------------- taf/figures.tcl
# The sweep reports the tri-level gain's range: {SMALLEST LARGEST}.
both "fig::span = {smallest largest}" {fig::span {1.5 -2.0 6.3}} {fig::span {6.3 -2.0 1.5}} {-2.0 6.3}

# ---------------------------------------------------------------- taf/fir.tcl
# The taps are scaled so that the LARGEST is 1 (a TAF's full scale).
both "fir::largest = largest tap" {fir::largest {0.3 0.9 0.6}} {fir::largest {0.6 0.9 0.3}} 0.9
set h [dict get [fir::design taps 8 cutoff 0.1 window hann] h]
case "fir::design: the largest tap is 1, the smallest below" \
    [list [tcl::mathfunc::max {*}$h] [expr {[tcl::mathfunc::min {*}$h] < 1.0}]] {1.0 1}

# ---------------------------------------------------------------- tile/check.tcl (check_procs.tcl)
# Overlap of two intervals: the EARLIER end minus the LATER start.
both "tchk::overlap of overlapping intervals" {tchk::overlap 0 10 5 20} {tchk::overlap 5 20 0 10} 5
both "tchk::overlap of intervals apart (< 0)" {tchk::overlap 0 10 15 20} {tchk::overlap 15 20 0 10} -5
# A route reaches a pin when the boxes overlap or touch along an edge; boxes
# apart or meeting at one corner do not (the 'routed' verdict of every pin).
both "tchk::reaches: overlapping boxes" \
    {tchk::reaches {0 0 200 850} {100 400 600 500}} {tchk::reaches {100 400 600 500} {0 0 200 850}} 1
both "tchk::reaches: boxes apart" \
    {tchk::reaches {0 0 200 850} {300 400 600 500}} {tchk::reaches {300 400 600 500} {0 0 200 850}} 0
both "tchk::reaches: boxes touching along an edge" \
    {tchk::reaches {0 0 200 850} {200 400 600 500}} {tchk::reaches {200 400 600 500} {0 0 200 850}} 1
both "tchk::reaches: boxes meeting at a corner only" \
    {tchk::reaches {0 0 200 850} {200 850 600 900}} {tchk::reaches {200 850 600 900} {0 0 200 850}} 0
# A mirrored shape's corners: the SMALLER and LARGER of each coordinate.
both "tchk::box of mirrored corners" {tchk::box 100 50 20 80} {tchk::box 20 80 100 50} {20 50 100 80}
# The pin's bounding box over its shapes (the on-grid verdict is on its centre):
# the SMALLEST x0, y0 and the LARGEST x1, y1.
both "tchk::bbox of two shapes" \
    {tchk::bbox {{Metal4 0 0 200 850} {Metal4 100 -50 300 800}}} \
    {tchk::bbox {{Metal4 100 -50 300 800} {Metal4 0 0 200 850}}} {0 -50 300 850}
case "tchk::centre across a VERTICAL layer's tracks (x)" [tchk::centre {0 -50 300 850} VERTICAL] 150
case "tchk::centre across a HORIZONTAL layer's tracks (y)" [tchk::centre {0 -50 300 850} HORIZONTAL] 400
# Setup WNS: the worst slack when negative, 0 when timing is met.
case "tchk::wns of a met corner (+1.81 ns) is 0" [tchk::wns 1.81] 0.0
case "tchk::wns of a failing corner (-0.2 ns) is -0.2" [tchk::wns -0.2] -0.2

# ---------------------------------------------------------------- tile/tile.tcl
# The band around the macro: the LARGER of what the logic needs and the minimum.
both "tile::band = larger of need and minimum" {tile::band 12.3 15.0} {tile::band 15.0 12.3} 15.0
case "tile::band above the minimum" [tile::band 21.7 15.0] 21.7
# DRT: the verdict is on the LAST count the router printed (what is left).
set l1 "\[INFO DRT-0195\] Start 1st optimization iteration.\n    Number of violations = 12.\n\[INFO DRT-0195\] Start 2nd optimization iteration.\n    Number of violations = 0.\n"
set l2 "\[INFO DRT-0195\] Start 1st optimization iteration.\n    Number of violations = 0.\n\[INFO DRT-0195\] Start 2nd optimization iteration.\n    Number of violations = 12.\n"
case "tile::drt_violations = the last count (12 then 0)" [tile::drt_violations $l1] 0
case "tile::drt_violations = the last count (0 then 12)" [tile::drt_violations $l2] 12
case "tile::drt_violations without a count" [tile::drt_violations "no route"] ""

puts "flow_worst: $nok ok, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
