# tools/release.tcl -- tag a release (git tag cetaf-<version>), refused while the
# list of unmet figures (spec/unmet.tsv) holds a row, or while the work tree
# has uncommitted changes. Names the rows that block it.
#   tclsh tools/release.tcl -version r2 ?-unmet spec/unmet.tsv?
source [file join [file dirname [info script]] common.tcl]
set o [param::merge [dict create -version "" -unmet [file join $::cetaf_root spec unmet.tsv]] $argv]
set v [dict get $o -version]
set rows [lrange [spec::read_tsv [dict get $o -unmet]] 1 end]
if {[llength $rows]} {
    puts "release: refused: [dict get $o -unmet] holds [llength $rows] unmet row(s):"
    foreach r $rows { puts "  [lindex $r 0]  [lindex $r 1]" }
    exit 1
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
exec git tag -a cetaf-$v -m "CETAF release $v (spec/unmet.tsv empty)"
puts "release: tagged cetaf-$v"
