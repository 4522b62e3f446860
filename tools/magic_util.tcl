# tools/magic_util.tcl -- helpers shared by the Magic scripts (sourced inside Magic).
namespace eval magutil {}

# Magic DRC error count of a cell, full rule style (`drc count total` gives
# nothing in batch mode; `drc list count total` does)
proc magutil::drc_count {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    return $n
}
