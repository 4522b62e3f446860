# benches/rf/views_report.tcl -- the short report of the minimum period and CLK
# pulse widths (reports/views_clk.md): for each variant given,
#  - the Liberty files before (git, -rev) and after (the working tree) entry
#    type by entry type (benches/rf/lib_compare.tcl): only the minimum period
#    and the pulse widths may have moved;
#  - those figures before and after, with the bisection's last failing and
#    first passing trial (build/rf/<name>/liberty/<corner>/<item>.tsv);
#  - CPU of each of those characterisation runs (build/rf/<name>/liberty.<corner>.<item>.cpu,
#    bash 'times' of make views-clk-<name>).
#
#   tclsh benches/rf/views_report.tcl -names "rf16x16 rf8x32" -rev REV ?-out reports/views_clk.md?
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval vr {}

proc vr::readf {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc vr::kv {path} {
    set d {}
    foreach r [spec::read_tsv $path] { dict set d [lindex $r 0] [lrange $r 1 end] }
    return $d
}
# CPU seconds of a bash 'times' file: the children's user + system (second line)
proc vr::cpu {path} {
    set l [split [string trim [vr::readf $path]] \n]
    set s 0.0
    foreach x [lindex $l 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $x -> m sec]} { error "$path: cannot read '$x'" }
        set s [expr {$s + 60 * $m + $sec}]
    }
    return $s
}
proc vr::commit {} {
    set h [string trim [exec git -C $::cetaf_root rev-parse --short HEAD]]
    if {[string trim [exec git -C $::cetaf_root status --porcelain --untracked-files=no]] ne ""} { append h -dirty }
    return $h
}
# the CLK figures of a Liberty file: dict period mpwh mpwl
proc vr::clk_figs {path n} { return [lib::clk_figures [lib::group [lib::group [lib::parse $path] cell $n] pin CLK]] }

proc vr::main {argv} {
    set o [rfb::opts $argv [dict create -names {} -rev "" -out reports/views_clk.md -runs ""]]
    if {[dict get $o -runs] eq ""} { error "option '-runs' is required (the code commit and date of the characterisation runs)" }
    set rev [dict get $o -rev]
    if {$rev eq ""} { error "option '-rev' is required (the commit whose Liberty files were the old ones)" }
    set tmp [file join $::cetaf_root build views_report]
    file delete -force $tmp; file mkdir $tmp
    set L {}
    lappend L "# Register-file views: minimum period and CLK pulse widths" ""
    lappend L "Written by \`benches/rf/views_report.tcl -rev $rev\` at commit [vr::commit], from the runs of" \
        "\`FORM=full benches/rf/liberty.tcl -what ref|period|mpwh|mpwl -corners <corner>\` (the commands of \`make views-clk-<name>\`:" \
        "'ref' first at every corner, then one run per item and corner, eight at once on this machine's eight cores, one" \
        "ngspice thread each; [dict get $o -runs]) and \`tclsh cells/rf/liberty.tcl -only clk\`. Before: the Liberty files of commit $rev." \
        "Nothing here was typed in." ""
    lappend L "## Definition" ""
    lappend L "A trial is a whole transient of the extracted block from power-up (benches/rf/timing.tcl tm::clk_pass). It passes" \
        "when both hold:" "" \
        "1. every checked DOUT bit is right, sampled 0.98 T after the cycle's rising CLK edge, just before the next rising edge" \
        "   where a register takes it: above 0.8 VDD for a 1, below 0.2 VDD for a 0;" \
        "2. every CLK->DOUT arc of the run stays within the Liberty's: the latest rising and the latest falling clock-to-out" \
        "   (50 % to 50 %) and the largest rising and falling DOUT transition (20-80 %) are each at most 5 % above the" \
        "   characterisation's own 'ref' point (cell_rise, cell_fall, rise_transition, fall_transition at CLK 0.12 ns, 0.01 pF)." "" \
        "CLK has a 0.12 ns transition (20-80 %), which the Liberty states as CLK's max_transition, and DOUT carries 0.01 pF;" \
        "the other inputs have 0.03 ns edges. The maximum step is 20 ps. The minimum period uses pattern \`worst\`" \
        "(tests/cases/rf/<words>x<bits>/worst.pat, 12 cycles: every kind of cycle, a word read the cycle after its write," \
        "reads and writes that flip every bit, complementary addresses, WE and RE low while the inputs move) at 50 % duty." \
        "The CLK high time uses \`worst\` too, and the CLK low time uses \`worst\` followed by \`clk_low\` (eight" \
        "write-only cycles, an idle cycle that moves every address and DIN bit, then the first reads of words that hold" \
        "all ones; reports/rf_clk_low.md). For a pulse width the other phase is a whole bench period T. Bisection: the" \
        "period in 0.5-0.8 T (then 0.4-1 T), a pulse width in 0.1 ns to T/2 (then to T), to 0.02 ns." "" \
        "Before: the same bisections on function alone, with pattern \`worst\` for all three figures, a 0.03 ns CLK edge" \
        "and a 40 ps step. At those figures the block read right, but its clock-to-out was up to 25 % later than the" \
        "Liberty's and its DOUT edges up to 5 times slower (reports/rf_clk_period.md). At the old CLK low times it lost" \
        "writes (reports/rf_clk_low.md)." ""
    lappend L "## Figures" ""
    lappend L "| variant | corner | figure | before (ns) | now (ns) | last failing trial (ns) | first passing trial (ns) | CPU of the run (s) |" \
        "|---|---|---|---|---|---|---|---|"
    set cmp {}
    set TR {}
    foreach n [dict get $o -names] {
        set p [rf::params {*}[exec tclsh [file join $::cetaf_root cells rf variants.tcl] params -name $n]]
        foreach c {tt ss ff} {
            set fn [lv::file_name $n $c]
            set old [file join $tmp $fn]
            set f [open $old w]; puts -nonewline $f [exec git -C $::cetaf_root show $rev:views/$n/$fn]; close $f
            set new [file join $::cetaf_root views $n $fn]
            set B [vr::clk_figs $old $n]; set A [vr::clk_figs $new $n]
            foreach w {period mpwh mpwl} nm {"minimum period" "CLK high" "CLK low"} {
                set d [vr::kv [file join [rfb::builddir $p] liberty $c $w.tsv]]
                lassign [join [dict get $d value]] rel fig
                if {$rel ne "="} { error "$n $c $w: '$rel $fig' is not a figure" }
                if {abs($fig - [dict get $A $w]) > 1e-4} { error "$n $c $w: the Liberty holds [dict get $A $w], the run measured $fig" }
                lassign [join [dict get $d bracket_ns]] lo hi
                set cf [file join [rfb::builddir $p] liberty.$c.$w.cpu]
                set cpu [expr {[file exists $cf] ? [format %.0f [vr::cpu $cf]] : "not recorded"}]
                lappend L "| $n | $c | $nm | [dict get $B $w] | $fig | $lo | $hi | $cpu |"
                # the bracket's two trials with their arcs (trial/<i>: t / verdict / arcs)
                foreach k [lsort -dictionary [dict keys $d trial/*]] {
                    lassign [split [join [dict get $d $k]] /] t v
                    set t [string trim $t]
                    if {$t eq $lo || $t eq $hi} { dict set TR "$n $c $nm $t" [string trim [join [lrange [split [join [dict get $d $k]] /] 1 end] /]] }
                }
            }
            set tsv [file join $tmp compare_${n}_$c.tsv]
            catch {exec tclsh [file join $::cetaf_root benches rf lib_compare.tcl] -ref $old -new $new -tsv $tsv} out
            if {![file exists $tsv]} { error "lib_compare of $n $c wrote no table: $out" }
            dict set cmp $n $c [lrange [split [string trim [vr::readf $tsv]] \n] 1 end]
        }
    }
    lappend L "" "## The bracket's trials" "" \
        "The last failing and the first passing trial of each figure, with the arcs each measured (rise / fall: latest" \
        "clock-to-out / largest transition, ns) or its bit errors." "" \
        "| variant | corner | figure | trial (ns) | verdict and arcs |" "|---|---|---|---|---|"
    dict for {k v} $TR {
        lassign $k n c
        set t [lindex $k end]; set nm [join [lrange $k 2 end-1]]
        lappend L "| $n | $c | $nm | $t | $v |"
    }
    lappend L "" "## Everything else unchanged" ""
    lappend L "Each Liberty file before against now, entry type by entry type (benches/rf/lib_compare.tcl): the worst" \
        "difference of every other entry type must be zero (CLK's max_transition is counted with the pulse widths)." ""
    lappend L "| variant | corner | entry type | entries | worst difference | verdict |" "|---|---|---|---|---|---|"
    dict for {n byc} $cmp {
        dict for {c rows} $byc {
            foreach row $rows {
                lassign [split $row \t] type cnt worst lim verdict where
                lappend L "| $n | $c | $type | $cnt | $worst | $verdict |"
            }
        }
    }
    set out [file join $::cetaf_root [dict get $o -out]]
    set f [open $out w]; puts $f [join $L \n]; close $f
    puts "wrote $out"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "views_report.tcl"} {
    if {[catch {vr::main $::argv} err]} { puts stderr "views_report: $err"; exit 2 }
}
