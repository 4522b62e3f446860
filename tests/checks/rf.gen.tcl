# tests/checks/rf.gen.tcl -- the gate's checks of every register-file variant
# of spec/variants.tsv, printed as check lines (tools/run_checks.tcl):
#   <name>-layout      layout, kit DRC + Magic DRC, LVS, extraction (make rf-signoff rf-publish)
#   <name>-sch-<c>     the pattern bench on the schematic, one corner per check
#   <name>-ext-<c>     the same on the extracted block, tt ss ff (ff gives ffh leakage too); ss and
#                      ff run the corners pattern where the organisation has one
#                      (benches/rf/readwrite.tcl) and take the standby leakage from the state of
#                      the tt run: after <name>-ext-tt
#   <name>             datasheet (short form, under build/) and every spec row of the variant
#   lef-limits-<name>  the LEF-vs-GDS check at its limits on copies of the committed LEF
#                      (tests/cases/lef/limits.tcl: one grid step off the track, the minimum area
#                      and 0.001 um2 under it, SIZE one grid step either way, a hole in the OBS,
#                      a LEF cut short)
#   drive-wrong-<name>-high|low  the drive check (benches/rf/drive.tcl check) on a damaged copy of
#                      spec/drive.tsv whose figure for this variant is its measured ss clock-to-out
#                      x 1.06 / x 0.94 (5.7 % / 6.4 % off; 5 % allowed): it must fail on this variant
# est: seconds on one core, measured on the 2-core CI kind (scheduling only).
source [file join [file dirname [file normalize [info script]]] .. .. cells rf variants.tcl]
# (CPU s of the 16x16 in a 6-job gate run, 2026-12-17; the pattern length scales with words)
set est16 [dict create layout 90 sch-tt 150 sch-ss 175 sch-ff 165 ext-tt 175 ext-ss 210 ext-ff 185]
# the extracted ss / ff runs take the corners pattern where the organisation has
# one: their estimate scales with its length against the whole pattern's
proc rf::ext_est {v c e} {
    if {$c eq "tt"} { return $e }
    set d [file join $::cetaf_root tests cases rf [dict get $v params words]x[dict get $v params bits]]
    if {![file exists [file join $d corners.pat]]} { return $e }
    set n {}
    foreach f {corners short} {
        set h [open [file join $d $f.pat]]; set t [read $h]; close $h
        dict set n $f [llength [lsearch -all -inline -not -regexp [split [string trim $t] \n] {^#}]]
    }
    return [expr {int($e * double([dict get $n corners]) / [dict get $n short])}]
}
foreach v [variants::all] {
    set n [dict get $v name]
    set est {}
    set k [expr {[dict get $v params words] / 16.0}]
    dict for {key e} $est16 { dict set est $key [expr {$key eq "layout" ? $e : int($e * max(0.5, $k))}] }
    # Release 1 is the 16x16; the rest of the family is Release 2
    set r [expr {$n eq "rf16x16" ? 1 : 2}]
    set mk "make -s RF_NAME=$n"
    # out: what each check writes (one run folder per worker, tools/run_checks.tcl)
    set b build/rf/$n
    puts "$n-layout\tout=build/gds/$n.gds,$b/layout,$b/ext,$b/datasheet/$n.png*,build/spec/meas/$n.area.extracted.tsv* est=[dict get $est layout] release=$r\t$mk rf-signoff rf-publish"
    foreach c [dict get $v schematic] {
        puts "$n-sch-$c\tout=$b/readwrite_schematic/$c,build/spec/meas/$n.readwrite.schematic.$c.tsv* est=[dict get $est sch-$c] release=$r\t$mk rf-bench VIEW=schematic CORNER=$c"
    }
    foreach c {tt ss ff} {
        set cp [file exists [file join $::cetaf_root tests cases rf [dict get $v params words]x[dict get $v params bits] corners.pat]]
        set af [expr {$c ne "tt" && $cp ? "$n-layout,$n-ext-tt" : "$n-layout"}]
        puts "$n-ext-$c\tout=$b/readwrite_extracted/$c,build/spec/meas/$n.readwrite.extracted.$c.tsv* after=$af est=[rf::ext_est $v $c [dict get $est ext-$c]] release=$r\t$mk rf-bench VIEW=extracted CORNER=$c"
    }
    puts "lef-limits-$n\tout=build/lef/limits/$n after=$n-layout est=15 release=2\ttclsh tests/cases/lef/limits.tcl -name $n"
    foreach {side fac} {high 1.06 low 0.94} {
        set t build/rf/drive_damage/$n.$side.tsv
        puts "drive-wrong-$n-$side\tout=$t* after=rf-drive est=2 release=2\ttclsh tests/cases/rf/drive_damage.tcl -name $n -factor $fac -out $t && tests/foundation/expect_fail.sh 'FAIL $n ' tclsh benches/rf/drive.tcl check $t"
    }
    puts "$n\tout=$b/datasheet/$n.md*,$b/datasheet/${n}_views.png,build/spec/report-$n.tsv*,build/taf/plot/${n}_views.* after=$n-* release=$r\t$mk rf-datasheet rf-spec"
}
