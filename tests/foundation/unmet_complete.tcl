# unmet_complete.tcl ?-unmet spec/unmet.tsv? -- the list of unmet figures names what the
# tree does not do. What can be read off the tree is derived here;
# the rest is the requirement's fixed list. Each item must be named by an open row of
# the list (its 'what' holds every word given), else FAIL:
#   - every listed variant without a committed datasheet (datasheets/<name>.md);
#   - every listed variant whose schematic view misses a corner that a spec row asks of
#     that view (spec/variants.tsv against spec/spec.tsv);
#   - every column mux the generator allows (cells/rf/params.tcl) that the layout refuses;
#   - the kit deck run with --no_density by any flow (density and fill not checked);
#   - the co-simulation's short form (the gate's) at fewer corners than its full form;
#   - the short form's transient step above the conventions' 40 ps for digital edges;
#   - the requirement's blocks not built: the 2R1W variant, the 8-way interleaved slice
#     row; the tile at the typical corner and for the other variants; d_cosim with Icarus.
# Prints ok/FAIL per item; exit 1 on any FAIL.
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
source [file join $::cetaf_root cells rf variants.tcl]
source [file join $::cetaf_root cells rf layout.tcl]
set root $::cetaf_root
set o [param::merge [dict create -unmet [file join $root spec unmet.tsv]] $argv]
set rows [unmet::read [dict get $o -unmet]]
set nbad 0
# an open row whose 'what' holds every word (case-insensitive)
proc named {words} {
    foreach r $::rows {
        if {[dict get $r reach] ne "open"} continue
        set w [string tolower [dict get $r what]]
        set all 1
        foreach x $words { if {[string first [string tolower $x] $w] < 0} { set all 0; break } }
        if {$all} { return [dict get $r id] }
    }
    return ""
}
proc need {what words} {
    set id [named $words]
    if {$id ne ""} { puts "ok   $what: on the list as $id" } else { puts "FAIL $what: no open row of the unmet list names it (words: $words)"; incr ::nbad }
}

# datasheets and schematic corners of every listed variant
set spec [spec::read_spec [file join $root spec spec.tsv] [spec::read_corners]]
set schreq {}
foreach r $spec {
    if {[dict get $r block] ne "rf" && ![string match rf* [dict get $r block]]} continue
    if {"schematic" ni [dict get $r views]} continue
    foreach c [dict get $r corners_req] { if {$c in {tt ss ff}} { dict set schreq $c 1 } }
}
foreach v [variants::all] {
    set n [dict get $v name]
    if {![file exists [file join $root datasheets $n.md]]} { need "datasheet of $n not committed" [list datasheet $n] }
    foreach c [lsort [dict keys $schreq]] {
        if {$c ni [dict get $v schematic]} { need "schematic view of $n not benched at $c" [list schematic $n $c] }
    }
}
# column mux values the generator allows and the layout refuses
set muxes [lrange [dict get [rf::ranges] mux] 1 end]
foreach m $muxes {
    if {[catch {rflay::check [rf::params words 32 bits 8 mux $m]} err]} { need "column mux $m allowed by the generator, refused by the layout" [list "mux $m"] }
}
# density and fill
set nd [catch {exec grep -rlI -- --no_density [file join $root cells] [file join $root tile]} files]
if {!$nd && [string trim $files] ne ""} { need "kit deck run with --no_density ([llength [split [string trim $files] \n]] files)" {density fill} }
# the co-simulation's short form against its full form
set f [open [file join $root benches cosim cosim.tcl]]; set t [read $f]; close $f
if {[regexp {form eq "full" \? "([^"]*)" : "([^"]*)"} $t -> full short] && [llength $short] < [llength $full]} {
    need "co-simulation short form at [join $short ,] only (full form: [join $full ,])" {co-simulation ss ff}
}
# the short form's transient step (benches/rf/readwrite.tcl rw::tmax)
source [file join $root benches rf readwrite.tcl]
set env(FORM) short
foreach c {tt ss ff} {
    set s [rw::tmax [dict create -tmax auto] $c]
    if {$s > 40e-12 + 1e-15} { need "short form's step at $c [expr {$s * 1e12}] ps > 40 ps" {step 20-40 ps} }
}
# the requirement's fixed list
need "the 2R1W variant" {2R1W}
need "the 8-way interleaved slice row" {8-way interleaved slice row}
need "the tile at the typical corner" {tile typical}
need "the tile for the other variants" {tile "not with every variant with views"}
need "d_cosim with Icarus" {d_cosim Icarus}
puts "unmet complete: $nbad failure(s)"
exit [expr {$nbad > 0}]
