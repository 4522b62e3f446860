# tests/cases/docs/docs_check.tcl -- the docs against the tree.
#  1. every project path quoted in the docs (README.md, reports/*.md, datasheets/*.md,
#     spec/unmet.tsv) names a file or folder of the tree, or the line that quotes it
#     names the commit where it lived ("commit <hash>"): a removed file is never quoted
#     as the source of a figure without its commit;
#  2. the README's summary of the views ("per-corner Liberty and the Verilog model of
#     ...") names exactly the variants of spec/variants.tsv that have Liberty files
#     and a Verilog model under views/<name>/.
#   tclsh tests/cases/docs/docs_check.tcl ?-readme F? ?-docs "F ..."?
# Prints "docs FAIL <what>: ..." per miss; exit 1 on any, 0 when all hold. A file
# it must read and cannot is a failure.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
cd $root
set o [dict create -readme README.md -docs ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts "docs FAIL option: unknown option '$k' (allowed: -readme, -docs)"; exit 2 }
    dict set o $k $v
}
set docs [dict get $o -docs]
if {$docs eq ""} {
    set docs [concat [list [dict get $o -readme]] [lsort [glob -nocomplain reports/*.md datasheets/*.md]] [list spec/unmet.tsv]]
}
set nfail 0
proc miss {what msg} { global nfail; puts "docs FAIL $what: $msg"; incr nfail }
proc readf {p} { set f [open $p]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }

# 1. quoted paths
set re {(?:^|[^\w/.-])((?:benches|cells|tools|tests|tile|taf|rtl|mk|views|reports|datasheets|spec|docs|hand)/[\w./-]+)}
set npaths 0
foreach d $docs {
    if {[catch {readf $d} txt]} { miss read "$d: $txt"; continue }
    set lines [split $txt \n]
    set n 0
    foreach line $lines {
        incr n
        foreach {- r} [regexp -all -inline -indices $re $line] {
            lassign $r i j
            # a name pattern (views/<name>/<name>_{typ,...}.lib, build/..*) names no one file
            if {[string index $line [expr {$j + 1}]] in {< \{ * [}} continue
            set p [string trimright [string range $line $i $j] ".,):;"]
            incr npaths
            if {[file exists $p]} continue
            # the commit may follow on the next line of a wrapped sentence
            if {[regexp {commit [0-9a-f]{7,40}\M} [join [lrange $lines $n-1 $n] " "]]} continue
            miss path "$d:$n quotes $p, which is not in the tree, without the commit where it lived"
        }
    }
}
if {!$npaths} { miss path "no project path found in [llength $docs] file(s): nothing was checked" }

# 2. the README's views summary
set readme [dict get $o -readme]
if {[catch {readf $readme} txt]} {
    miss read "$readme: $txt"
} else {
    set txt [regsub -all {\s+} $txt " "]
    if {![regexp {per-corner Liberty and the Verilog model of ([^;(]+)} $txt -> said]} {
        miss views "$readme: no sentence 'per-corner Liberty and the Verilog model of ...'"
    } else {
        set said [lsort [regexp -all -inline {rf\w+} $said]]
        set have {}
        foreach r [split [readf spec/variants.tsv] \n] {
            set v [lindex [split $r \t] 0]
            if {$v eq "" || [string index $v 0] eq "#" || $v eq "name"} continue
            if {[llength [glob -nocomplain views/$v/${v}_*.lib]] == 3 && [file exists views/$v/$v.v]} { lappend have $v }
        }
        set have [lsort $have]
        if {$said ne $have} { miss views "$readme says Liberty and model for {[join $said {, }]}; the tree has them for {[join $have {, }]}" }
    }
}
puts "docs: $npaths quoted paths, $nfail failure(s)"
exit [expr {$nfail > 0}]
