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
source [file join $::cetaf_root cells rf liberty.tcl]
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
# The datasheet against the sources of its figures (tests/cases/rf/ds_compare.tcl: every
# figure that the Liberty files views/<name>/*.lib or the spec report build/spec/report-<name>.tsv
# also hold, the same number to half a unit of the datasheet's last printed digit):
#   ds-<name>            the short-form datasheet this gate wrote (after <name>)
#   ds-committed-<name>  the committed datasheets/<name>.md (full form), where there is one: its
#                        Liberty figures, its area against this gate's report, its pattern-run
#                        figures against its own specification table
#   ds-<name>-edges      copies (tests/cases/rf/ds_damage.tcl) just past the tolerance on each
#                        side: the slow Liberty's minimum period at the datasheet's figure +/-
#                        (0.0005 + 0.0001) must fail on that figure alone, at +/- 0.0005 pass; the
#                        report's extracted ss clock-to-out +/- (0.00005 + 0.00001) must fail on
#                        the specification table's row; the datasheet with the ss minimum CLK
#                        high one unit of its last digit off must fail on that figure alone
#   ds-<name>-broken     the datasheet, the slow Liberty or the report missing, a figure garbled,
#                        a row cut short: each must fail as "could not judge" (exit 2)
# A variant without its Liberty files (views.gen.tcl: views-<name>-pending) is compared with
# -views none (its datasheet may print no Liberty figure) and gets the report's cases only.
proc rf::ds_checks {n b r} {
    set have 1
    foreach c {tt ss ff} { if {![file exists [file join $::cetaf_root views $n [lv::file_name $n $c]]]} { set have 0 } }
    set vo [expr {$have ? "" : " -views none"}]
    set ds $b/datasheet/$n.md
    set cmp "tclsh tests/cases/rf/ds_compare.tcl -name $n -form short"
    set ef tests/foundation/expect_fail.sh
    set dd "tclsh tests/cases/rf/ds_damage.tcl -name $n -ds $ds"
    puts "ds-$n\tout=$b/ds_compare/gate.tsv after=$n est=3 release=$r\t$cmp -ds $ds$vo -out $b/ds_compare/gate.tsv"
    if {[file exists [file join $::cetaf_root datasheets $n.md]]} {
        puts "ds-committed-$n\tout=$b/ds_compare/committed.tsv after=$n est=3 release=$r\ttclsh tests/cases/rf/ds_compare.tcl -name $n -form full -ds datasheets/$n.md$vo -out $b/ds_compare/committed.tsv"
    }
    set e $b/ds_compare/edges
    set cmds {}
    if {$have} {
        foreach side {high low} {
            lappend cmds "$dd -what lib-$side -out $e/lib-$side" \
                "$ef '1 of \[0-9\]* figures differ: minimum period ss\$' $cmp -ds $ds -views $e/lib-$side/views -out $e/lib-$side.tsv" \
                "$dd -what lib-edge-$side -out $e/lib-edge-$side" \
                "$cmp -ds $ds -views $e/lib-edge-$side/views -out $e/lib-edge-$side.tsv"
        }
        lappend cmds "$dd -what one -out $e/one" \
            "$ef '1 of \[0-9\]* figures differ: minimum CLK high ss\$' $cmp -ds $e/one/$n.md -out $e/one.tsv"
    }
    foreach side {high low} {
        lappend cmds "$dd -what report-$side -out $e/report-$side" \
            "$ef 'DIFF     specification rows | R2 clk_to_out extracted | ss' $cmp -ds $ds$vo -report $e/report-$side/report.tsv -out $e/report-$side.tsv"
    }
    puts "ds-$n-edges\tout=$e after=$n est=10 release=2\t[join $cmds { && }]"
    set k $b/ds_compare/broken
    set cmds [list \
        "$ef 'CANNOT JUDGE .*datasheet .* missing' $cmp -ds $k/absent.md$vo -out $k/absent.tsv" \
        "$ef 'CANNOT JUDGE .*spec report .* missing' $cmp -ds $ds$vo -report $k/absent_report.tsv -out $k/no_report.tsv"]
    if {$have} {
        lappend cmds "$dd -what no-lib -out $k/no-lib" \
            "$ef 'CANNOT JUDGE .*Liberty .* missing' $cmp -ds $ds -views $k/no-lib/views -out $k/no-lib.tsv" \
            "$dd -what garbled -out $k/garbled" \
            "$ef 'CANNOT JUDGE .*garbled line .*is not a number' $cmp -ds $k/garbled/$n.md -out $k/garbled.tsv" \
            "$dd -what cut -out $k/cut" \
            "$ef 'CANNOT JUDGE .*garbled line .*cells where the table has' $cmp -ds $k/cut/$n.md -out $k/cut.tsv"
    }
    puts "ds-$n-broken\tout=$k after=$n est=8 release=2\t[join $cmds { && }]"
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
    puts "$n\tout=$b/datasheet/$n.md*,$b/datasheet/${n}_views.png,$b/datasheet/${n}_worst_read.png,build/spec/report-$n.tsv*,build/taf/plot/${n}_views.*,build/taf/plot/${n}_worst_read.* after=$n-* release=$r\t$mk rf-datasheet rf-spec"
    rf::ds_checks $n $b $r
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
