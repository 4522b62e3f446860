# spec_edges.tcl -- the specification report at its limits.
#   1. spec::worst / spec::verdict on unequal samples in both orders: the verdict
#      must rest on the worst sample whichever comes first;
#   2. every kind of row (<=, >=, ==, vdd with its range ends and its corner
#      term) exactly at its limit (PASS) and just past it (FAIL), each side;
#      then through the whole report: per view, one corner just past the limit
#      while the other corners pass, once per side of the limit;
#   3. bad input: a missing measurement file, an empty file, a short line, a
#      line with no value and a non-numeric value each FAIL (or stop the report);
#      inf, -inf and NaN FAIL every kind of row (section 1).
# Prints ok/FAIL per case; exit 1 on any FAIL.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root tools spec_report.tcl]
set root $::cetaf_root
set work [tl::workdir spec_edges]
interp alias {} expect {} tl::same
# an error inside the report code is that case's FAIL, not the end of the test
proc V {op limit vals {cv ""}} {
    if {[catch {spec::verdict $op $limit $vals $cv} r]} { return "error: $r" }
    return $r
}

# ---- 1. worst of unequal samples, both orders ------------------------------------
foreach {op limit a b want} {
    <=  1.0  0.9  1.1  {1.1 FAIL}
    <=  1.0  0.5  0.9  {0.9 PASS}
    >=  150  151  149  {149 FAIL}
    >=  150  160  151  {151 PASS}
    ==  0    2    0    {2 FAIL}
    ==  0    0    -1   {-1 FAIL}
    ==  0    0    0    {0 PASS}
} {
    expect "worst $op $limit of {$a $b}" [V $op $limit [list $a $b]] $want
    expect "worst $op $limit of {$b $a}" [V $op $limit [list $b $a]] $want
}
proc W {args} { if {[catch {spec::worst {*}$args} r]} { return "error: $r" }; return $r }
expect "spec::worst == picks the sample farthest from the limit {2 0}" [W == {2 0} 0] 2
expect "spec::worst == picks the sample farthest from the limit {0 2}" [W == {0 2} 0] 2
expect "spec::worst <= is the greatest {3 1 2}" [W <= {3 1 2} 0] 3
expect "spec::worst >= is the least {3 1 2}" [W >= {3 1 2} 0] 1
# vdd judges every sample: a wrong supply anywhere fails, in either order
expect "vdd {1.08 1.20} at ss (1.08 V)" [V vdd 1.08:1.32 {1.08 1.20} 1.08] {1.20 FAIL}
expect "vdd {1.20 1.08} at ss (1.08 V)" [V vdd 1.08:1.32 {1.20 1.08} 1.08] {1.20 FAIL}
expect "vdd {1.08 1.08} at ss" [V vdd 1.08:1.32 {1.08 1.08} 1.08] {1.08 PASS}
# a value that is not a finite number never passes (it would pass a >= row as inf, a <= row
# as -inf), alone or beside a passing sample, in both orders
foreach {op limit bad good} {>= 150 inf 151  <= 2.5 -inf 2.0  <= 2.5 Inf 2.0  >= 150 NaN 151  == 0 nan 0} {
    expect "not finite: $op $limit {$bad}" [lindex [V $op $limit [list $bad]] 1] FAIL
    expect "not finite: $op $limit {$good $bad}" [lindex [V $op $limit [list $good $bad]] 1] FAIL
    expect "not finite: $op $limit {$bad $good}" [lindex [V $op $limit [list $bad $good]] 1] FAIL
}
expect "not finite: vdd {inf}" [lindex [V vdd 1.08:1.32 {inf} 1.08] 1] FAIL
expect "not finite: report {nan}" [lindex [V report "" {nan}] 1] FAIL
# a reported figure measured twice must agree with itself
expect "report {3.2 3.3}" [lindex [V report "" {3.2 3.3}] 1] FAIL
expect "report {3.3 3.2}" [lindex [V report "" {3.3 3.2}] 1] FAIL
expect "report {3.2 3.2}" [V report "" {3.2 3.2}] {3.2 REPORT}

# ---- 2. each kind of row at its limit and just past it -----------------------------
foreach {what op limit val cv want} {
    "<= at the limit"              <=  2.5  2.5        ""   PASS
    "<= just above"                <=  2.5  2.5001     ""   FAIL
    ">= at the limit"              >=  150  150        ""   PASS
    ">= just below"                >=  150  149.999    ""   FAIL
    "== at the limit"              ==  0    0          ""   PASS
    "== just above"                ==  0    1          ""   FAIL
    "== just below"                ==  0    -1         ""   FAIL
    "vdd range: at the low end"    vdd 1.08:1.32 1.08      1.08   PASS
    "vdd range: just below it"     vdd 1.08:1.32 1.0799    1.0799 FAIL
    "vdd range: at the high end"   vdd 1.08:1.32 1.32      1.32   PASS
    "vdd range: just above it"     vdd 1.08:1.32 1.3201    1.3201 FAIL
    "vdd corner: at +1 mV"         vdd 1.08:1.32 1.201     1.20   PASS
    "vdd corner: just past +1 mV"  vdd 1.08:1.32 1.2011    1.20   FAIL
    "vdd corner: at -1 mV"         vdd 1.08:1.32 1.199     1.20   PASS
    "vdd corner: just past -1 mV"  vdd 1.08:1.32 1.1989    1.20   FAIL
    "a number is required"         <=  2.5  abc        ""   FAIL
    "no sample"                    <=  2.5  {}         ""   FAIL
} {
    expect $what [lindex [V $op $limit $val $cv] 1] $want
}

# ---- 2b. through the whole report: one corner fails, the others pass ----------------
set spec [file join $work spec.tsv]
set f [open $spec w]
puts $f [join {E1 blk supply - vdd 1.08:1.32 V tt,ss,ff schematic,extracted confirmed} \t]
puts $f [join {E2 blk up - <= 2.5 ns tt,ss,ff schematic,extracted confirmed} \t]
puts $f [join {E3 blk down - >= 150 mV tt,ss,ff schematic,extracted confirmed} \t]
puts $f [join {E4 blk errs - == 0 count tt,ss,ff schematic,extracted confirmed} \t]
close $f
set vdd {tt 1.20 ss 1.08 ff 1.32}
# good figures, at the limits
proc good {} {
    global vdd
    set g {}
    foreach v {schematic extracted} {
        foreach c {tt ss ff} {
            dict set g [list supply $v $c] [dict get $vdd $c]
            dict set g [list up $v $c] 2.5
            dict set g [list down $v $c] 150
            dict set g [list errs $v $c] 0
        }
    }
    return $g
}
proc report {tag figs} {
    global work spec
    set d [file join $work $tag]
    file mkdir $d
    set recs {}
    dict for {k val} $figs { lassign $k p v c; lappend recs [list blk $p $v $c $val x test] }
    meas::write [file join $d blk.test.tsv] $recs
    set rc [catch {exec tclsh [file join $::cetaf_root tools spec_report.tcl] -spec $spec -meas $d -out [file join $d report.tsv]} txt]
    set st {}
    set f [open [file join $d report.tsv]]; gets $f
    while {[gets $f l] >= 0} { lassign [split $l \t] b p v c val u lim br s; dict set st "$p/$v/$c" $s }
    close $f
    return [list $rc $st]
}
# the FAIL rows of a report, sorted
proc fails {st} { return [lsort [lmap {k s} $st {expr {$s eq "FAIL" ? $k : [continue]}}]] }
lassign [report good [good]] rc st
expect "all figures at their limits: exit status" $rc 0
expect "all figures at their limits: FAIL rows" [fails $st] {}
set n 0
foreach v {schematic extracted} {
    foreach {p val what} {
        up     2.5001  "<= one corner just above"
        down   149.999 ">= one corner just below"
        errs   1       "== one corner one above"
        errs   -1      "== one corner one below"
        supply 1.0799  "vdd one corner below the range"
        supply 1.205   "vdd one corner off its corner supply"
    } {
        # the failing corner moves with the case so that every corner is tried
        set c [lindex {tt ss ff} [expr {[incr n] % 3}]]
        if {$p eq "supply" && $val == 1.205 && $c eq "tt"} { set val 1.195 }
        set figs [good]
        dict set figs [list $p $v $c] $val
        lassign [report case$n $figs] rc st
        expect "$what ($v $c): exit status non-zero" [expr {$rc != 0}] 1
        expect "$what ($v $c): the one FAIL row" [fails $st] [list $p/$v/$c]
    }
}

# ---- 3. bad input -----------------------------------------------------------------
# a missing measurement file: its figures are missing, the rows FAIL
lassign [report missing {}] rc st
file delete [file join $work missing blk.test.tsv]
set rc [catch {exec tclsh [file join $root tools spec_report.tcl] -spec $spec -meas [file join $work missing] -out [file join $work missing report.tsv]} txt]
expect "no measurement file: exit status non-zero" [expr {$rc != 0}] 1
expect "no measurement file: every row FAILs" [regexp {spec: 0 ok, 24 FAIL} $txt] 1
# a measurement file cut to nothing, a short line, a line with no value: the report stops
foreach {tag body} [list \
    empty "" \
    short "# block\tparameter\tview\tcorner\tvalue\tunit\tsource\nblk\tup\tschematic\ttt\n" \
    novalue "# block\tparameter\tview\tcorner\tvalue\tunit\tsource\nblk\tup\tschematic\ttt\t\tns\ttest\n"] {
    set d [file join $work bad_$tag]
    file mkdir $d
    set f [open [file join $d blk.test.tsv] w]; puts -nonewline $f $body; close $f
    set rc [catch {exec tclsh [file join $root tools spec_report.tcl] -spec $spec -meas $d -out [file join $d report.tsv]} txt]
    expect "measurement file '$tag': exit status non-zero" [expr {$rc != 0}] 1
    expect "measurement file '$tag': says what is wrong" [regexp {empty|does not parse} $txt] 1
}
# a non-numeric value: that row FAILs
set figs [good]
dict set figs {up extracted ss} 2.1ns
lassign [report nonnum $figs] rc st
expect "non-numeric value: exit status non-zero" [expr {$rc != 0}] 1
expect "non-numeric value: the one FAIL row" [fails $st] up/extracted/ss

tl::done "spec edges"
