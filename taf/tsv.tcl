# tsv.tcl -- tsv::write path header rows: a tab-separated results file under
# build/, written whole (tmp + rename); header is a list of column names.
namespace eval tsv {}
proc tsv::write {path header rows} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f "# [join $header \t]"
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $path.tmp $path
}
