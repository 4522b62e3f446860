# cells/rf/params.tcl -- parameters of the 1W1R register file generator
# (words x bits, column mux), in the style of the kit's device generators:
# rf::defaults, rf::ranges, rf::params (merge + check + consistency).
# Units: um, fF. The bitcell is the project's 8T cell (cells/bitcell); its
# parameters can be overridden through 'cell' (a name value list passed to
# bitcell::params).
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
source [file join [file dirname [file normalize [info script]]] .. bitcell params.tcl]
namespace eval rf {}

# Read-path sizing (ck_*, en_*, pd_*, lat_*) and delay_stages were set from
# the extracted 16x16 at ss 1.08 V 125 C (reports/rf16x16.md, "Read path"):
# with the first sizes (ck 0.84/1.68, en 3/6, pd 1.5/1.5, lat 0.6/1.0,
# 4 delay stages) the extracted clock-to-out was 2.43 ns at ss, 3 % inside
# the 2.5 ns limit; these give 2.19 ns. The olat output driver and the
# sense inverter are at the column pitch's single-finger maximum.
proc rf::defaults {} {
    return [dict create \
        name      {}  \
        words     16  \
        bits      16  \
        mux       1   \
        drive     1   \
        cell      {}  \
        l         0.13 \
        logic_wn  0.42  logic_wp  0.84 \
        wl_wn     1.5   wl_wp     3.0  \
        wd_wn     1.0   wd_wp     1.0  \
        pre_w     0.6   \
        keep_w    0.3   keep_l    1.3  \
        weak_w    0.3   weak_l    1.0  \
        sense_wn  0.3   sense_wp  1.0  \
        lat_wn    1.0   lat_wp    1.0  \
        out_wn    0.6   out_wp    1.0  \
        ck_wn     1.2   ck_wp     2.2  \
        en_wn     4.0   en_wp     8.0  \
        pd_wn     2.0   pd_wp     2.0  \
        buf_wn    4.0   buf_wp    8.0  \
        delay_stages 2 \
    ]
}

proc rf::ranges {} {
    set r [dict create \
        words {oneof 8 16 32 64} bits {oneof 4 8 16 32} mux {oneof 1 2 4} drive {oneof 1 2} \
        l {0.13 0.5} keep_l {0.13 4} weak_l {0.13 4} delay_stages {oneof 2 4 6 8 10}]
    foreach k {logic_wn logic_wp wl_wn wl_wp wd_wn wd_wp pre_w keep_w weak_w sense_wn sense_wp \
               lat_wn lat_wp out_wn out_wp ck_wn ck_wp en_wn en_wp buf_wn buf_wp pd_wn pd_wp} {
        dict set r $k {0.15 10}
    }
    return $r
}

# The read-port drive (1 or 2) scales the read stack of the cell (rg_w, ra_w)
# and the read-bitline periphery (precharge pre_w, keeper keep_w, sense
# inverter sense_wn/wp): the widths given (or the defaults) are those of
# drive 1. A 'cell' override of rg_w/ra_w is taken as given (not scaled).
proc rf::drive_keys {} { return {pre_w keep_w sense_wn sense_wp} }

# The default name of a variant: rf<words>x<bits>, then m<mux> when mux > 1
# and d<drive> when drive > 1 (rf16x16, rf32x8m2, rf16x16d2).
proc rf::default_name {words bits mux drive} {
    return "rf${words}x${bits}[expr {$mux > 1 ? "m$mux" : ""}][expr {$drive > 1 ? "d$drive" : ""}]"
}

# Merged and checked parameters plus derived figures:
#   rows = words/mux, cols = bits*mux, abits (word address), rbits (row), cbits (column)
#   given = the arguments as given (pass them, not the result, to rf::params again)
# spec/drive.tsv (or the table 'path', benches/rf/drive.tcl check): the default
# drive of an organisation, chosen by measurement (benches/rf/drive.tcl).
# -> {drive clk_ss_d1 clk_ss_d2} or "" when not listed.
proc rf::drive_row {words bits mux {path ""}} {
    if {$path eq ""} { set path [file join $::cetaf_root spec drive.tsv] }
    if {![file exists $path]} { return "" }
    foreach r [lrange [spec::read_tsv $path] 1 end] {
        lassign $r w b m d d1 d2
        if {$w == $words && $b == $bits && $m == $mux} { return [list $d $d1 $d2] }
    }
    return ""
}

proc rf::params {args} {
    set p [param::check [param::merge [rf::defaults] $args] [rf::ranges]]
    # no drive given: the organisation's default drive from spec/drive.tsv
    if {![dict exists $args drive]} {
        set row [rf::drive_row [dict get $p words] [dict get $p bits] [dict get $p mux]]
        if {$row ne ""} { dict set p drive [lindex $row 0] }
    }
    if {[dict get $p name] eq ""} {
        dict set p name [rf::default_name [dict get $p words] [dict get $p bits] [dict get $p mux] [dict get $p drive]]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p name]]} {
        error "parameter 'name' = '[dict get $p name]' not allowed (a letter, then letters, digits, _)"
    }
    set words [dict get $p words]; set mux [dict get $p mux]
    set rows [expr {$words / $mux}]
    if {$rows < 4} {
        error "parameter 'mux' = '$mux' too large for words = $words (allowed: words/mux >= 4)"
    }
    # read drive: scale the read stack and the read-bitline periphery
    set d [dict get $p drive]
    foreach k [rf::drive_keys] { dict set p $k [expr {$d * [dict get $p $k]}] }
    set bd [bitcell::defaults]
    dict set p cell [dict merge [dict create rg_w [expr {$d * [dict get $bd rg_w]}] \
        ra_w [expr {$d * [dict get $bd ra_w]}]] [dict get $p cell]]
    # the bitcell overrides are checked by the bitcell's own ranges
    if {[catch {bitcell::params {*}[dict get $p cell]} err]} {
        error "parameter 'cell': $err"
    }
    dict set p given $args
    dict set p rows  $rows
    dict set p cols  [expr {[dict get $p bits] * $mux}]
    dict set p abits [rf::log2 $words]
    dict set p rbits [rf::log2 $rows]
    dict set p cbits [rf::log2 $mux]
    return $p
}

proc rf::log2 {n} {
    set k 0
    while {(1 << $k) < $n} { incr k }
    return $k
}

# Address bits -> predecoder groups of 2, LSB first: list of {first_bit nbits}.
# Group 0 is clocked (2 bits at most); a last group of one bit is merged into
# the group before it when that is not group 0 (5 row bits: 2 + 3, so the
# word-line driver stays a 2-input gate that fits the bitcell-high strip).
proc rf::groups {nbits} {
    set g {}
    for {set b 0} {$b < $nbits} {incr b 2} {
        lappend g [list $b [expr {min(2, $nbits - $b)}]]
    }
    if {[llength $g] >= 3 && [lindex $g end 1] == 1} {
        lassign [lindex $g end-1] b0 nb
        set g [lreplace $g end-1 end [list $b0 [expr {$nb + 1}]]]
    }
    return $g
}
