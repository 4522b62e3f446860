# tools/release.tcl -- tag a release (git tag cetaf-<version>), refused while the
# list of unmet figures (spec/unmet.tsv) holds an open row, or while the work tree
# has uncommitted changes. Names the rows that block it. A row that analysis and
# three recorded attempts show out of reach (reach = out-of-reach) does not block;
# it is printed with its best figure. A list that cannot be read (missing, no
# header line, a short row) refuses the release.
#   tclsh tools/release.tcl -version r2 ?-unmet spec/unmet.tsv?
source [file join [file dirname [info script]] common.tcl]
set o [param::merge [dict create -version "" -unmet [file join $::cetaf_root spec unmet.tsv]] $argv]
set v [dict get $o -version]
if {[catch {unmet::read [dict get $o -unmet]} rows]} {
    puts "release: refused: $rows"
    exit 1
}
set open {}; set far {}
foreach r $rows { if {[dict get $r reach] eq "open"} { lappend open $r } else { lappend far $r } }
if {[llength $open]} {
    puts "release: refused: [dict get $o -unmet] holds [llength $open] unmet row(s):"
    foreach r $open { puts "  [dict get $r id]  [dict get $r what]" }
    exit 1
}
foreach r $far {
    puts "release: out of reach (three recorded attempts): [dict get $r id]  [dict get $r what]; best figure: [dict get $r measured]; needed: [dict get $r needed]"
}
if {![regexp {^[A-Za-z0-9][A-Za-z0-9._-]*$} $v]} {
    puts "release: parameter 'VERSION' = '$v' not allowed (letters, digits, . _ -; e.g. make release VERSION=r2)"
    exit 2
}
cd $::cetaf_root
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    puts "release: refused: the work tree has uncommitted changes"
    exit 1
}
exec git tag -a cetaf-$v -m "CETAF release $v (spec/unmet.tsv: no open row)"
puts "release: tagged cetaf-$v"
