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
    set o [rfb::opts $argv [dict create -names {} -rev "" -out reports/views_clk.md]]
    set rev [dict get $o -rev]
    if {$rev eq ""} { error "option '-rev' is required (the commit whose Liberty files were the old ones)" }
    set tmp [file join $::cetaf_root build views_report]
    file delete -force $tmp; file mkdir $tmp
    set L {}
    lappend L "# Register-file views: minimum period and CLK pulse widths" ""
    lappend L "Written by \`benches/rf/views_report.tcl -rev $rev\` at commit [vr::commit], from the runs of" \
        "\`FORM=full benches/rf/liberty.tcl -what period|mpwh|mpwl -corners <corner>\` (the commands \`make views-clk-<name>\`" \
        "runs, one per item and corner, eight to ten at once on this machine's eight cores, one ngspice thread each," \
        "2026-12-17) and \`tclsh cells/rf/liberty.tcl -only clk\`. Before: the Liberty files of commit $rev. Nothing here" \
        "was typed in." ""
    lappend L "## Definition" ""
    lappend L "Pattern \`tests/cases/rf/<words>x<bits>/worst.pat\` (tests/cases/rf/gen_patterns.tcl, pat::worst), 12 cycles:" \
        "write only, read only, write and read together, idle; a word read the cycle after it is written; reads that" \
        "flip every DOUT bit; writes that flip every bit of their word; complementary addresses on both ports; WE and" \
        "RE low while the addresses and DIN move (DOUT must hold, nothing may be written). Every DOUT bit of every" \
        "checked cycle is sampled 0.98 T after the cycle's rising CLK edge, just before the next rising edge where a" \
        "register takes it: above 0.8 VDD for a 1, below 0.2 VDD for a 0. Each trial is a whole transient of the" \
        "extracted block from power-up (benches/rf/timing.tcl). Minimum period: 50 % duty, bisection in 0.5-0.8 T" \
        "(then 0.4-1 T) of the bench period T; pulse widths: the other phase a whole T, bisection in 0.1 ns to T/2; to" \
        "0.02 ns. The pattern before (\`tight\`) read no word the cycle after writing it with every bit flipping." ""
    lappend L "## Figures" ""
    lappend L "| variant | corner | figure | before (ns) | now (ns) | last failing trial (ns) | first passing trial (ns) | CPU of the run (s) |" \
        "|---|---|---|---|---|---|---|---|"
    set cmp {}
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
            }
            set tsv [file join $tmp compare_${n}_$c.tsv]
            catch {exec tclsh [file join $::cetaf_root benches rf lib_compare.tcl] -ref $old -new $new -tsv $tsv} out
            if {![file exists $tsv]} { error "lib_compare of $n $c wrote no table: $out" }
            dict set cmp $n $c [lrange [split [string trim [vr::readf $tsv]] \n] 1 end]
        }
    }
    lappend L "" "## Everything else unchanged" ""
    lappend L "Each Liberty file before against now, entry type by entry type (benches/rf/lib_compare.tcl): the worst" \
        "difference of every other entry type must be zero." ""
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
