# benches/rf/views_report.tcl -- the short report of the fast characterisation
# (reports/views_fast.md): for each variant given,
#  - validation: the Liberty files written from its characterisation
#    (build/rf/<name>/liberty/, cells/rf/liberty.tcl -dir build/rf/<name>/fast_lib)
#    against the committed ones (the reference), entry type by entry type
#    (benches/rf/lib_compare.tcl, the tolerances of the requirement);
#  - the minimum period and CLK pulse widths (the 'worst' pattern): the
#    committed figure before, the new one, the bisection's last failing and
#    first passing trial (build/rf/<name>/liberty/<corner>/<item>.tsv);
#  - cost: CPU of every characterisation item (build/rf/<name>/liberty.<corner>.<item>.cpu,
#    bash 'times' of make views-char) and the side-by-side run of both methods
#    (build/rf/<name>/cost_ff.tsv, benches/rf/char_cost.tcl).
#
#   tclsh benches/rf/views_report.tcl -validate "rf16x16 rf8x32" -new "rf32x8d2 rf32x8m2" ?-ref DIR? ?-out reports/views_fast.md?
# -ref: the folder holding views/<name>/ of the reference (default: the tree's
# own committed views); -new: variants characterised for the first time (no
# reference: their cost and period figures only).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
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

proc vr::main {argv} {
    set o [rfb::opts $argv [dict create -validate {} -new {} -ref "" -out reports/views_fast.md]]
    set ref [dict get $o -ref]
    if {$ref eq ""} { set ref $::cetaf_root }
    set items {cq power caps period mpwh mpwl ws wh ds dh wes weh rs rh res reh}
    set L {}
    lappend L "# Register-file views: the fast characterisation" ""
    lappend L "Written by \`benches/rf/views_report.tcl\` at commit [vr::commit] from the build of the runs named below" \
        "(\`make views-char-<name> views-clk-<name> FORM=full\`, \`make views-cost-<name> FORM=full\`, this machine, one" \
        "ngspice thread per run). Figures are those runs'; nothing here was typed in." ""
    lappend L "## Method" ""
    lappend L "Every figure of the Liberty files is measured as before (benches/rf/liberty.tcl: the same trial decks," \
        "samples, thresholds, slews, loads and bisections). The setup/hold, minimum-period and pulse-width bisections run" \
        "by \`-method fast\` (benches/rf/fast.tcl): the part that every trial of one bisection shares is simulated once and" \
        "its node voltages stored; one ngspice session per bisection reads the circuit once and runs each trial from" \
        "there, its sources replaced by \`alter\`; each trial's transient stops at its last DOUT sample. The CLK->DOUT" \
        "tables, pin capacitances, energies and leakage come from the same transients as before." ""
    foreach n [dict get $o -validate] {
        set p [rf::params {*}[exec tclsh [file join $::cetaf_root cells rf variants.tcl] params -name $n]]
        lappend L "## $n: validation against the committed whole-block Liberty" ""
        lappend L "Reference: \`views/$n/\` as committed before (whole transients per trial). New: the Liberty written from this" \
            "characterisation. Worst difference per entry type and corner (benches/rf/lib_compare.tcl); 'reported': the" \
            "definition changed (next section)." ""
        lappend L "| corner | entry type | entries | worst difference | limit | verdict | where |" "|---|---|---|---|---|---|---|"
        foreach c {tt ss ff} {
            set r [file join $ref views $n [lv::file_name $n $c]]
            set nw [file join [rfb::builddir $p] fast_lib [lv::file_name $n $c]]
            set tsv [file join [rfb::builddir $p] fast_lib compare_$c.tsv]
            catch {exec tclsh [file join $::cetaf_root benches rf lib_compare.tcl] -ref $r -new $nw -tsv $tsv} out
            if {![file exists $tsv]} { error "lib_compare of $n $c wrote no table: $out" }
            foreach row [lrange [split [string trim [vr::readf $tsv]] \n] 1 end] {
                lassign [split $row \t] type cnt worst lim verdict where
                regsub {^library\([^)]*\)/cell\([^)]*\)/} $where "" where
                lappend L "| $c | $type | $cnt | $worst | $lim | $verdict | [string map {| /} $where] |"
            }
        }
        lappend L ""
    }
    lappend L "## Minimum period and CLK pulse widths" ""
    lappend L "Pattern \`tests/cases/rf/<words>x<bits>/worst.pat\` (tests/cases/rf/gen_patterns.tcl, pat::worst): every kind of" \
        "cycle the block allows (write only, read only, both, idle; a word read the cycle after it is written; reads" \
        "flipping every DOUT bit; writes flipping every bit of a word; complementary addresses on both ports; WE and RE" \
        "low with the addresses and DIN moving, DOUT held). Each DOUT bit of every checked cycle is sampled 0.98 T after" \
        "the cycle's rising CLK edge (just before the next rising edge, where a register takes it): above 0.8 VDD for a" \
        "1, below 0.2 VDD for a 0. Period: 50 % duty; pulse width: the other phase at half the bench period. Bisection" \
        "to 0.02 ns; the table gives the bisection's own last failing and first passing trial around each figure. In the" \
        "gate, one figure per variant is tried again at ff with whole transients (views-<name>-clk)." ""
    lappend L "| variant | corner | figure | committed before (ns) | new (ns) | last failing trial (ns) | first passing trial (ns) |" "|---|---|---|---|---|---|---|"
    foreach n [concat [dict get $o -validate] [dict get $o -new]] {
        set p [rf::params {*}[exec tclsh [file join $::cetaf_root cells rf variants.tcl] params -name $n]]
        foreach c {tt ss ff} {
            set S {}
            foreach w {period mpwh mpwl} {
                set d [vr::kv [file join [rfb::builddir $p] liberty $c $w.tsv]]
                lassign [dict get $d value] rel fig
                if {$rel ne "="} { error "$n $c $w: '$rel $fig' is not a figure" }
                dict set S $w [list $fig {*}[dict get $d bracket_ns]]
            }
            set old {}
            set r [file join $ref views $n [lv::file_name $n $c]]
            if {[file exists $r]} {
                set cell [lib::group [lib::parse $r] cell $n]
                set clk [lib::group $cell pin CLK]
                dict set old period [lindex [lib::table [lib::group [lib::timing $clk CLK minimum_period] rise_constraint]] 2 0 0]
                dict set old mpwh [lindex [lib::table [lib::group [lib::timing $clk CLK min_pulse_width] rise_constraint]] 2 0 0]
                dict set old mpwl [lindex [lib::table [lib::group [lib::timing $clk CLK min_pulse_width] fall_constraint]] 2 0 0]
            }
            foreach w {period mpwh mpwl} nm {"minimum period" "CLK high" "CLK low"} {
                lassign [dict get $S $w] fig lo hi
                lappend L "| $n | $c | $nm | [expr {[dict exists $old $w] ? [dict get $old $w] : "-"}] | $fig | $lo | $hi |"
            }
        }
    }
    lappend L ""
    lappend L "## Cost" ""
    lappend L "CPU of each characterisation item, summed over the items and corners (bash \`times\` of each run, one" \
        "ngspice thread; the machine ran eight such runs at once)." ""
    lappend L "| variant | items x corners | CPU (s) | of it: setup/hold | period and pulse widths | CLK->DOUT, caps, power |" "|---|---|---|---|---|---|"
    foreach n [concat [dict get $o -validate] [dict get $o -new]] {
        set p [rf::params {*}[exec tclsh [file join $::cetaf_root cells rf variants.tcl] params -name $n]]
        set tot 0.0; set cons 0.0; set clk 0.0; set rest 0.0; set k 0
        foreach c {tt ss ff} {
            foreach w $items {
                set f [file join [rfb::builddir $p] liberty.$c.$w.cpu]
                if {![file exists $f]} { error "$f missing: the CPU of $n $c $w was not recorded" }
                set s [vr::cpu $f]
                set tot [expr {$tot + $s}]; incr k
                if {$w in {period mpwh mpwl}} { set clk [expr {$clk + $s}] } elseif {$w in {cq power caps}} { set rest [expr {$rest + $s}] } else { set cons [expr {$cons + $s}] }
            }
        }
        lappend L [format "| %s | %d | %.0f | %.0f | %.0f | %.0f |" $n $k $tot $cons $clk $rest]
    }
    lappend L ""
    foreach n [concat [dict get $o -validate] [dict get $o -new]] {
        set p [rf::params {*}[exec tclsh [file join $::cetaf_root cells rf variants.tcl] params -name $n]]
        set f [file join [rfb::builddir $p] cost_ff.tsv]
        if {![file exists $f]} continue
        set d [vr::kv $f]
        lappend L "Side by side ($n, ff, the ten setup/hold bisections at both CLK slews, \`make views-cost-$n FORM=full\`):" \
            "whole transients [lindex [dict get $d cpu_whole_s] 0] s of CPU, fast [lindex [dict get $d cpu_fast_s] 0] s, ratio [lindex [dict get $d ratio] 0]." ""
        lappend L "| bisection | entry | whole (ns) | fast (ns) |" "|---|---|---|---|"
        foreach row [split [string trim [vr::readf $f]] \n] {
            set r [split $row \t]
            if {[lindex $r 0] ne "figure"} continue
            lappend L "| [lindex $r 1] | [lindex $r 2] | [lindex $r 3] | [lindex $r 4] |"
        }
        lappend L ""
    }
    set out [file join $::cetaf_root [dict get $o -out]]
    set f [open $out w]; puts $f [join $L \n]; close $f
    puts "wrote $out"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "views_report.tcl"} {
    if {[catch {vr::main $::argv} err]} { puts stderr "views_report: $err"; exit 2 }
}
