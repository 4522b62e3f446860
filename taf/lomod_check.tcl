# lomod_check.tcl -- stand-alone Icarus test of the counter and the two muxes
# (rtl/taf_lomod.v): each committed pattern file is loaded through the 32-bit
# write port and played for several periods; every cycle's pos, word, wrap,
# taf_h and taf_l must equal what the pattern generator says for that case
# (regenerated from its parameters, not read from the file). Run with the
# store as large as the pattern (WORDS = words) and larger (WORDS = 4, the
# counter must still wrap after the pattern's last word).
#
# tclsh taf/lomod_check.tcl ?-case name|all? ?-dir tests/cases/taf? ?-out build/taf/lomod?
set here [file dirname [file normalize [info script]]]
source [file join $here patterns.tcl]
namespace eval lomod {}

proc lomod::build {out words} {
    set root $::cetaf_root
    set vvp [file join $out lomod_w$words.vvp]
    exec iverilog -g2012 -Ptb_lomod.WORDS=$words -o $vvp {*}[lmap f {
        rtl/tb/tb_lomod.v rtl/taf_lomod.v rtl/taf_counter.v rtl/taf_muxpair.v rtl/taf_mux64.v} {
        file join $root $f }]
    return $vvp
}

proc lomod::main {argv} {
    set o [param::merge {-case all -dir tests/cases/taf -out build/taf/lomod -periods 3} $argv]
    set out [file normalize [dict get $o -out]]
    file mkdir $out
    set names [expr {[dict get $o -case] eq "all" ? [pats::names] : [list [dict get $o -case]]}]
    set periods [dict get $o -periods]
    set fails 0
    foreach n $names {
        lassign [pats::case $n] p
        set words [dict get $p words]
        set bits [dict get [pattern::make {*}$p] bits]
        foreach kind {tri bin} {
            set file [dict get [pats::files [dict get $o -dir] $n] $kind]
            if {![file readable $file]} { puts "lomod: $n $kind: missing $file"; incr fails; continue }
            set eh [dict get $bits [expr {$kind eq "tri" ? "H" : "B"}]]
            set el [dict get $bits [expr {$kind eq "tri" ? "L" : "B"}]]
            foreach store [lsort -unique [list $words 4]] {
                set vvp [lomod::build $out $store]
                set res [file join $out $n.$kind.w$store.txt]
                set log [exec vvp -n $vvp +pat=$file +out=$res +words=$words +periods=$periods]
                if {[regexp ERROR $log]} { error "tb_lomod: $log" }
                set f [open $res]; set lines [split [string trim [read $f]] \n]; close $f
                set nerr 0; set first ""
                set total [expr {$periods*$words*64}]
                if {[llength $lines] != $total} { set nerr 1; set first "[llength $lines] cycles, want $total" }
                set c 0
                foreach l $lines {
                    set slot [expr {$c % ($words*64)}]
                    set want [list [expr {$slot % 64}] [expr {$slot / 64}] [lindex $eh $slot] [lindex $el $slot] \
                        [expr {$slot == $words*64 - 1}]]
                    if {$l ne $want} {
                        if {!$nerr} { set first "cycle $c (slot $slot): rtl {$l}, want {$want} (pos word taf_h taf_l wrap)" }
                        incr nerr
                    }
                    incr c
                }
                set st [expr {$nerr ? "FAIL" : "pass"}]
                if {$nerr} { incr fails }
                puts [format "lomod: %-8s %-3s store %d words, %d periods: %d wrong cycles -> %s %s" $n $kind $store $periods $nerr $st $first]
            }
        }
    }
    puts "lomod: $fails failed check(s)"
    return $fails
}

if {[info script] eq $::argv0} {
    if {[catch {lomod::main $::argv} n]} { puts stderr "lomod: ERROR $n"; exit 2 }
    exit [expr {$n > 0}]
}
