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
# Every cell of a variant is named for it (<name>_<leaf>, the bitcell <name>_bitcell and the
# bank masters <name>_bitcell_w<b>: cells/rf/netlist.tcl rf::cell_master), so that two variants
# never hold two different cells under one name (a GDS merge, as a tile's flow does, keeps one
# cell per name). rf-cell-names: the GDS of every listed variant and of two that are not listed
# (rf8x8, rf16x8, by the default names make views-<name> builds) merged into one layout by cell
# name: every cell of the merged layout must be the cell each variant drew; their schematic
# netlists, and their extracted ones, may define a subcircuit name twice only with one body
# (tests/cases/rf/merge_names.py). The two unlisted variants: layout, kit DRC, Magic DRC, LVS
# (make rf-signoff). rf-cell-names-collide: damaged copies (tests/cases/rf/gds_rename.py) whose
# bitcell takes rf16x16's name must fail it: rf32x8d2's (drive 2, a wider read stack), and
# rf8x8's with one shape one database unit (1 nm) off; rf8x8's unchanged under that name (the
# same cell) passes.
# (est: CPU s of a 1-job run beside a characterisation on the other cores, 2026-12-18)
set extra {rf8x8 45 rf16x8 65}
foreach {n e} $extra {
    puts "$n-layout\tout=build/rf/$n/layout est=$e release=2\tmake -s RF_NAME=$n rf-signoff"
}
set extra [dict keys $extra]
set all [concat [variants::names] $extra]
set py {${PYTHON_EXE:-/opt/eda/bin/python3}}
set aft [join [lmap n $all {string cat $n-layout}] ,]
proc rf::gds {n} { return build/rf/$n/layout/$n.gds }
set gds [lmap n $all {rf::gds $n}]
set sch [lmap n $all {string cat build/rf/$n/layout/sch.spice}]
set ext [lmap n $all {string cat build/rf/$n/layout/$n.spice}]
puts "rf-cell-names\tout=build/rf/cell_names after=$aft est=3 release=2\t$py tests/cases/rf/merge_names.py -out build/rf/cell_names/merged.gds [join $gds] -spice [join $sch] -spice [join $ext]"
set d build/rf/cell_names_collide
set cmds {}
foreach {src tag nudge} {rf32x8d2 d2 0 rf8x8 nudge 1 rf8x8 same 0} {
    lappend cmds "$py tests/cases/rf/gds_rename.py -in [rf::gds $src] -out $d/$tag.gds -cell ${src}_bitcell -as rf16x16_bitcell -nudge $nudge"
    set g [lmap n $all {expr {$n eq $src ? "$d/$tag.gds" : [rf::gds $n]}}]
    set run "$py tests/cases/rf/merge_names.py -out $d/merged_$tag.gds [join $g]"
    lappend cmds [expr {$tag eq "same" ? $run : "tests/foundation/expect_fail.sh 'merge_names: FAIL cell rf16x16_bitcell is drawn differently' $run"}]
}
puts "rf-cell-names-collide\tout=$d after=$aft est=7 release=2\t[join $cmds { && }]"
