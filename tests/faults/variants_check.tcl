# tests/faults/variants_check.tcl -- the fixed list of register-file faults runs
# on every listed variant (spec/variants.tsv): tests/faults/faults.tsv must hold,
# for each variant V, the rows
#   rf_read_stack_V    read-stack nmos width halved, drawn      (spec row R2, ss, extracted)
#   rf_rbl_open_V      read bit line opened in the layout       (block LVS)
#   rf_wbl_swap_V      write bit lines swapped on one column    (pattern test, that bit only)
#   lef_pin_moved_V    a LEF pin moved off its label            (LEF-vs-GDS check)
#   lef_pin_offgrid_V  a LEF pin one grid step off its track    (LEF-vs-GDS check)
# and, for a column-muxed variant (mux > 1),
#   rf_wwl_strap_V     bank-1 cells on bank 0's write word line (block LVS)
# each with design V, its patch, and a command that names V (RF_NAME=V, -name V,
# or V's parameters). The drive table's damaged copies are gate lines of their
# own (tests/checks/rf.gen.tcl, drive-wrong-<V>-high|low).
#
#   tclsh tests/faults/variants_check.tcl ?-list tests/faults/faults.tsv?
# Prints one line per variant; exit 0 when every row is there, 1 otherwise
# (each missing or wrong row named), 2 when a list cannot be read.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root cells rf variants.tcl]
source [file join $root tests faults run.tcl]
set o [param::merge [dict create -list [file join $root tests faults faults.tsv]] $argv]
if {[catch {fr::read_list [dict get $o -list]} rows]} { puts "variants_check: $rows"; exit 2 }
if {[catch {fr::read_preps [file join $root tests faults preps.tsv]} preps]} { puts "variants_check: $preps"; exit 2 }
if {[catch {variants::all} vs]} { puts "variants_check: $vs"; exit 2 }
set kinds {rf_read_stack rf_rbl_open rf_wbl_swap lef_pin_moved lef_pin_offgrid}
set bad {}
foreach v $vs {
    set n [dict get $v name]
    set pp [dict get $v params]
    set want $kinds
    if {[dict get $pp mux] > 1} { lappend want rf_wwl_strap }
    set have {}
    foreach k $want {
        set nm ${k}_$n
        if {![dict exists $rows $nm]} { lappend bad "$nm missing"; continue }
        set r [dict get $rows $nm]
        if {[dict get $r design] ne $n} { lappend bad "$nm: design '[dict get $r design]', want $n"; continue }
        # the patch: the row's own, or that of the faulty run it judges (prep:<run>)
        if {[catch {fr::patch_of $r $preps} pt]} { lappend bad "$nm: $pt"; continue }
        if {$pt ne "tests/faults/$k.patch" && !($k eq "rf_wwl_strap" && $pt eq "tests/faults/bitcell_wwl_strap.patch")} {
            lappend bad "$nm: patch '$pt', want tests/faults/$k.patch"; continue
        }
        set cmd [dict get $r command]
        if {[regexp {^prep:(.+)$} [dict get $r patch] -> pn]} {
            # the faulty run is the variant's: its design and command name it
            set pr [dict get $preps $pn]
            if {[dict get $pr design] ne $n} { lappend bad "$nm: its faulty run $pn is of design '[dict get $pr design]', want $n"; continue }
            append cmd " " [dict get $pr command]
        }
        if {![regexp "RF_NAME=$n\\M|-name $n\\M" $cmd] && [string first "\"$pp\"" $cmd] < 0} {
            lappend bad "$nm: its command does not name $n"; continue
        }
        lappend have $k
    }
    puts "variant $n: [llength $have] of [llength $want] faults listed ([join $have {, }])"
}
if {[llength $bad]} { puts "variants_check: FAIL: [join $bad {; }]"; exit 1 }
puts "variants_check: pass: every listed variant has its fixed list of faults"
