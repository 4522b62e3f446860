# tools/magic_util.tcl -- helpers shared by the Magic scripts (sourced inside Magic).
namespace eval magutil {}

# Magic DRC error count of a cell, full rule style (`drc count total` gives
# nothing in batch mode; `drc list count total` does: 0 for a clean cell, as
# Magic 8.3.629 returns it, so anything but an integer means DRC did not run)
proc magutil::drc_count {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {![string is integer -strict $n]} { error "Magic DRC of $name gave '$n', not a count" }
    return $n
}
