# tests/cases/views/clk_just_past.tcl -- benches/rf/clk_check.tcl on a copy of a committed
# Liberty whose CLK figure is planted just past the check's limit on one side; the check
# must fail and name that side.
#
#   tclsh tests/cases/views/clk_just_past.tcl -what period|mpwh|mpwl -case small|large ?-reuse "folder ..."?
#
# rf16x16, ff: the characterisation's bisections (every bit right and every CLK->DOUT arc
# within 5 % of the Liberty's, CLK 0.12 ns) ended (reports/views_clk.md) with a last
# failing and a first passing trial of the minimum period at 1.4313 / 1.45 ns, of the
# CLK high time at 0.7047 / 0.7188 ns and of the CLK low time at 0.6344 / 0.6484 ns (the
# committed figures are the passing ones). The check tries the figure v (must pass) and
# v - max(5 %, 0.02 ns) (must fail); 5 % is the larger here.
#   small: v = the last failing trial: the trial at v fails ("too small");
#   large: v = the first passing trial / 0.95, written with 15 digits, so that v - 5 % is
#          the first passing trial itself (any smaller v would put it below, where no
#          trial was seen): the trial below passes ("too large"). That trial's deck is
#          the rf16x16 check's trial at its committed figure when that check re-measures
#          the same item (views-rf16x16-clk, the period): -reuse names its folder
#          (benches/rf/clk_check.tcl -reuse), and its result is taken, not simulated again.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set o [dict create -what period -case small -reuse {}]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "clk_just_past: unknown option '$k' (-what, -case, -reuse)"; exit 2 }
    dict set o $k $v
}
# what -> {last failing, first passing} trial (ns)
set brackets [dict create period {1.4313 1.45} mpwh {0.7047 0.7188} mpwl {0.6344 0.6484}]
set what [dict get $o -what]; set case [dict get $o -case]
if {![dict exists $brackets $what]} { puts stderr "clk_just_past: option '-what' = '$what' not allowed (period, mpwh, mpwl)"; exit 2 }
if {$case ni {small large}} { puts stderr "clk_just_past: option '-case' = '$case' not allowed (small, large)"; exit 2 }
lassign [dict get $brackets $what] lo hi
if {$case eq "small"} {
    set v $lo; set want "too small"
} else {
    set v [format %.15g [expr {$hi / 0.95}]]; set want "too large"
    if {abs($v - max(0.05 * $v, 0.02) - $hi) > 1e-12 || $v * 0.05 < 0.02} {
        puts stderr "clk_just_past: internal: $v ns is not just past the edge"; exit 2
    }
}
set lib [file join $root views rf16x16 rf16x16_fast_1p32V_m40C.lib]
if {![file exists $lib]} { puts stderr "clk_just_past: $lib missing"; exit 2 }
set f [open $lib]; set t [read $f]; close $f
# minimum_period: rise = fall = the period; min_pulse_width: rise = CLK high, fall = CLK low
set re {(timing_type : TYPE;\s*rise_constraint \(scalar\) \{ values \(")([-0-9.]+)("\); \}\s*fall_constraint \(scalar\) \{ values \(")([-0-9.]+)("\); \})}
set re [string map [list TYPE [expr {$what eq "period" ? "minimum_period" : "min_pulse_width"}]] $re]
if {![regexp $re $t -> a r b f c]} { puts stderr "clk_just_past: no $what entry in $lib"; exit 2 }
switch -- $what { period { set r $v; set f $v } mpwh { set r $v } mpwl { set f $v } }
regsub $re $t "\\1$r\\3$f\\5" t
set dir [file join $root build views clk_just_past $what.$case]
file delete -force $dir; file mkdir $dir
set copy [file join $dir rf16x16_fast_1p32V_m40C.lib]
set f [open $copy w]; puts -nonewline $f $t; close $f
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 16 bits 16 mux 1 drive 1} \
    -corner ff -what $what -lib $copy -dir $dir -reuse [dict get $o -reuse] 2>@1} out]
puts $out
set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
if {$code == 1 && [string match "*$want*" $out]} {
    puts "clk_just_past $what $case: the check fails the planted figure $v ns ($want): ok"
    exit 0
}
puts "clk_just_past $what $case: FAIL: the check on the planted figure $v ns gave exit $code without '$want'"
exit 1
