# patterns.tcl -- the committed TAF pattern cases: write them, or check them.
#
#   tclsh taf/patterns.tcl -write ?-case name|all? ?-dir tests/cases/taf?
#       generate the files of each case (all of them are built in memory
#       first; each file is written tmp + rename).
#   tclsh taf/patterns.tcl ?-case name|all? ?-dir D? ?-out build/taf/patterns?
#       check the files in D (default the committed ones):
#        a. format: '//' comments, words*1 lines of 32 hex digits;
#        b. properties read from the file alone: in every tap segment each
#           half is one run of ones from the tap start whose length is the
#           snapped sawtooth crossing; TAF_H only where TAF_L; the binary file
#           has two equal halves; the rf16 file is the same bits;
#        c. the file equals a fresh generation from the case parameters;
#        d. responses computed from the file's bits: stopband attenuation of
#           FIR, binary and tri-level TAF, DFT cross-check, DC area check,
#           eq. (5)/(6) bound; the case's expectation on the tri-level gain.
# Files per case: <case>.tri.hex (TAF_H in [127:64], TAF_L in [63:0]),
# <case>.bin.hex (binary TAF in both halves), <case>.tri.rf16.hex (16-bit rows).
set here [file dirname [file normalize [info script]]]
source [file join $here response.tcl]
source [file join $here tsv.tcl]
namespace eval pats {
    # name {generator parameters} {fstop fmax (F_tap units)} min tri-level gain (dB)
    # default: the Fig. 11 analogue (wideband FIR, small a_min; the paper claims
    #          a better stopband for the tri-level TAF: at least +3 dB asked);
    # narrow : large a_min (Fig. 9(a)); long2w: two words, 16 taps (multi-word
    #          counter walk). No gain is asked of these two (reported only).
    variable cases {
        default {taps 8 cutoff 0.1 window hann words 1}   {0.3 0.5}  3
        narrow  {taps 8 cutoff 0.05 window rect words 1}  {0.3 0.5}  -
        long2w  {taps 16 cutoff 0.05 window hann words 2} {0.15 0.5} -
    }
}

proc pats::case {name} {
    foreach {n p b g} $pats::cases { if {$n eq $name} { return [list $p $b $g] } }
    error "parameter 'case' = '$name' not allowed (one of: all, [join [pats::names] {, }])"
}
proc pats::names {} { set l {}; foreach {n p b g} $pats::cases { lappend l $n }; return $l }

proc pats::files {dir name} {
    return [dict create tri [file join $dir $name.tri.hex] bin [file join $dir $name.bin.hex] \
        rf16 [file join $dir $name.tri.rf16.hex]]
}

# file contents of one case -> dict tri/bin/rf16 -> {comments words}
proc pats::contents {name} {
    lassign [pats::case $name] p
    set pd [pattern::make {*}$p]
    set b [dict get $pd bits]
    set tri [pattern::words [dict get $b H] [dict get $b L]]
    set bin [pattern::words [dict get $b B] [dict get $b B]]
    set hdr [list "CETAF TAF pattern, case '$name', written by taf/patterns.tcl -write: do not edit" \
        "params: $p (G = [dict get $pd G] grid points per tap, [dict get $pd n] grid points)" \
        "taps (largest 1): [lmap h [dict get $pd fir h] {format %.5f $h}]"]
    set fmt "one line per 128-bit word, 32 hex digits, MSB first (\$readmemh); word w = grid slots 64w..64w+63"
    return [dict create \
        tri  [list [concat $hdr [list $fmt "bits \[127:64\] = TAF_H, \[63:0\] = TAF_L; bit i of a half = slot 64w+i (bit 0 first in time)"]] $tri] \
        bin  [list [concat $hdr [list $fmt "binary TAF in both halves (\[127:64\] = \[63:0\]): drives both half cells"]] $bin] \
        rf16 [list [concat $hdr [list "register-file view of $name.tri.hex: one 16-bit row per line, address 8w+r = bits \[16r+15:16r\] of word w (rows 0-3 TAF_L, 4-7 TAF_H)"]] [pattern::rf16 $tri]]]
}

proc pats::write {dir names} {
    set all {}
    foreach n $names { dict set all $n [pats::contents $n] }
    foreach n $names {
        dict for {kind c} [dict get $all $n] {
            pattern::write [dict get [pats::files $dir $n] $kind] {*}$c
        }
    }
}

# check one case; returns list of failure strings, fills res (figures)
proc pats::check {dir name resVar} {
    upvar $resVar res
    set fails {}
    lassign [pats::case $name] p band mingain
    set fs [pats::files $dir $name]
    foreach k {tri bin rf16} { if {![file readable [dict get $fs $k]]} { return [list "missing file [dict get $fs $k]"] } }
    set tri [pattern::load [dict get $fs tri]]
    set bin [pattern::load [dict get $fs bin]]
    set rf  [pattern::load [dict get $fs rf16]]
    set words [dict get $p words]
    # a. format
    foreach {k w} [list tri $tri bin $bin] {
        if {[llength $w] != $words} { lappend fails "$k: [llength $w] words, want $words" }
        foreach x $w { if {![regexp {^[0-9a-f]{32}$} $x]} { lappend fails "$k: bad word '$x'" } }
    }
    if {[llength $fails]} { return $fails }
    set u [pattern::unpack $tri]
    set ub [pattern::unpack $bin]
    set H [dict get $u H]; set L [dict get $u L]; set B [dict get $ub H]
    # b. properties, from the file and the FIR only
    set fir [fir::design {*}[dict filter $p key taps cutoff window]]
    set n [expr {64*$words}]
    set g [expr {$n / [dict get $fir taps]}]
    if {[dict get $ub H] ne [dict get $ub L]} { lappend fails "bin: the two halves differ" }
    if {[pattern::rf16 $tri] ne $rf} { lappend fails "rf16: rows differ from the tri-level words" }
    set k 0
    foreach h [dict get $fir h] {
        set want [dict create B [expr {$h*$g}] L [expr {min(2*$h,1.0)*$g}] H [expr {min(max(2*$h-1,0.0),1.0)*$g}]]
        foreach half {B L H} {
            set seg [lrange [set $half] [expr {$k*$g}] [expr {$k*$g+$g-1}]]
            set w [expr {int(floor([dict get $want $half] + 0.5))}]
            set exp [concat [lrepeat $w 1] [lrepeat [expr {$g-$w}] 0]]
            if {$seg ne $exp} {
                lappend fails "tap $k, $half: bits [join $seg {}] but the sawtooth crossing [format %.3f [dict get $want $half]] snaps to [join $exp {}]"
            }
        }
        incr k
    }
    foreach a $H b $L j [fir::range $n] { if {$a && !$b} { lappend fails "slot $j: TAF_H set without TAF_L" } }
    # c. fresh generation
    set gen [pats::contents $name]
    foreach {k w} [list tri $tri bin $bin rf16 $rf] {
        set gw [lindex [dict get $gen $k] 1]
        foreach x $w y $gw i [fir::range [llength $gw]] {
            if {$x ne $y} { lappend fails "$k word $i: file $x, generator $y (xor [format %032llx [expr {"0x$x" ^ "0x$y"}]])"; break }
        }
    }
    # d. responses of the file's bits
    set pd [dict create fir $fir G $g n $n bits [dict create B $B L $L H $H] \
        edges [dict get [pattern::make {*}$p] edges]]
    lassign $band fstop fmax
    set r [response::eval $pd $fstop $fmax]
    foreach f [dict get $r fails] { lappend fails $f }
    if {$mingain ne "-" && [dict get $r gain_tri_over_bin] < $mingain} {
        lappend fails [format "tri-level stopband gain over binary %.2f dB < %s dB" [dict get $r gain_tri_over_bin] $mingain]
    }
    set res $r
    dict set res fstop $fstop; dict set res fmax $fmax; dict set res params $p
    return $fails
}

proc pats::main {argv} {
    set o [dict create -case all -dir tests/cases/taf -out build/taf/patterns -write 0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-write"} { dict set o -write 1; continue }
        if {![dict exists $o $a]} { error "unknown option '$a' (allowed: [join [dict keys $o] {, }])" }
        dict set o $a [lindex $argv [incr i]]
    }
    set names [expr {[dict get $o -case] eq "all" ? [pats::names] : [list [dict get $o -case]]}]
    foreach n $names { pats::case $n }
    set dir [dict get $o -dir]
    if {[dict get $o -write]} {
        pats::write $dir $names
        puts "patterns: wrote [join $names {, }] into $dir"
    }
    set nf 0
    set rows {}
    foreach n $names {
        set fails [pats::check $dir $n r]
        if {[llength $fails]} {
            incr nf
            puts "patterns: case $n FAIL"
            foreach f [lrange $fails 0 9] { puts "   $f" }
            continue
        }
        puts [format "patterns: case %-8s pass: stopband %.2f..%.2f F_tap: FIR %.1f dB, binary %.1f dB, tri-level %.1f dB (gain %+.1f dB); unsnapped binary %.1f, tri %.1f; a_min %.4f" \
            $n [dict get $r fstop] [dict get $r fmax] [dict get $r atten_fir] [dict get $r atten_bin] [dict get $r atten_tri] \
            [dict get $r gain_tri_over_bin] [dict get $r atten_bin_unsnapped] [dict get $r atten_tri_unsnapped] [dict get $r amin]]
        foreach k {atten_fir atten_bin atten_tri gain_tri_over_bin atten_bin_unsnapped atten_tri_unsnapped amin fstop fmax dc_fir dc_bin dc_tri} {
            lappend rows [list $n $k [format %.4f [dict get $r $k]]]
        }
        foreach row [dict get $r gmis] {
            lappend rows [list $n gmis [join [lmap v $row {format %.4f $v}] ,]]
        }
        lappend rows [list $n params [dict get $r params]]
    }
    if {$nf == 0} { tsv::write [file join [dict get $o -out] results.tsv] {case item value} $rows }
    puts "patterns: $nf case(s) failed"
    return $nf
}

if {[info script] eq $::argv0} {
    if {[catch {pats::main $::argv} n]} { puts stderr "patterns: ERROR $n"; exit 2 }
    exit [expr {$n > 0}]
}
