# tile/rtl_check.tcl -- RTL bench of the tile's client logic (make tile-rtl):
# Icarus, tile/tb/tb_tile.v with the behavioural macro tile/tb/rf_model.v in
# each channel, sized like its variant (-name: one variant, or two: channels A
# and B), every committed TAF pattern (tests/cases/taf/*.tri.hex) that fits
# every store, 3 pattern periods each, clock period 5 ns (tile/tb/tb_tile.v).
#   tclsh tile/rtl_check.tcl ?-name "rf16x16 ?rf32x8d2?"? ?-libs "file ?file?"?
# The model's clock-to-out in each channel: read from that channel's macro's slow Liberty,
# views/<name>/<name>_slow_1p08V_125C.lib (-libs: other files, one per channel, for the
# tests), by tile/lib_tco.tcl: the LARGEST entry of the cell_rise and cell_fall tables of
# its CLK->DOUT arc. The bench has neither CLK slew nor DOUT load, and its verdict (DOUT
# captured at the next rising edge) must hold at whatever point of the table the tile sits
# (its CLK slew after clock-tree synthesis and its DOUT wire and flop load), so it takes the
# latest edge the table gives: its last row and column (CLK slew 0.5 ns, load 0.08 pF),
# e.g. 2.7298 ns on rf16x16, where the datasheet's figure at the bench's point (0.03 ns,
# 10 fF) is 2.2 ns. A Liberty file without that arc fails the check (criterion liberty).
# The bench folder is build/tile/rtl/<names joined by _>.
# Each failed pattern prints one line "tile-rtl FAIL <criterion>: <pattern>: <bench line>",
# criterion streams (a channel's taf_h/taf_l streams match the pattern at no latency
# 0..8), wrap (wrap does not pulse once per pattern period) or bench (the bench did not
# run or printed no verdict); a Liberty file without the arc "tile-rtl FAIL liberty: ...";
# exit 1 on any failure.
source [file join [file dirname [file normalize [info script]]] .. cells rf lef_flow.tcl]
source [file join [file dirname [file normalize [info script]]] lib_tco.tcl]
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set o [dict create -name rf16x16 -libs ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "tile-rtl: unknown option '$k' (allowed: -name, -libs)"; exit 1 }
    dict set o $k $v
}
set vs [lefflow::variants]
set names [dict get $o -name]
if {[llength $names] < 1 || [llength $names] > 2} { puts stderr "tile-rtl: parameter 'name' = '$names': one or two variants"; exit 1 }
set libs [dict get $o -libs]
if {$libs eq ""} { set libs [lmap n $names {file join $root views $n ${n}_slow_1p08V_125C.lib}] }
if {[llength $libs] != [llength $names]} { puts stderr "tile-rtl: parameter 'libs' = '$libs': one Liberty file per variant ($names)"; exit 1 }
set defs {}; set nw 1000; set tcos {}
foreach n $names sfx {"" _B} lib $libs {
    if {$n eq ""} break
    if {![dict exists $vs $n]} { puts stderr "tile-rtl: parameter 'name' = '$n' is not a variant (allowed: [dict keys $vs])"; exit 1 }
    if {[catch {libtco::clk_to_out $lib} tc]} { puts "tile-rtl FAIL liberty: $n: $tc"; exit 1 }
    set tco [dict get $tc tco]
    lappend tcos $tco
    puts "tile-rtl: $n: clock-to-out $tco ns (the latest of cell_rise [dict get $tc rise], cell_fall [dict get $tc fall] ns, [file tail $lib])"
    set p [rf::params {*}[dict get $vs $n] name $n]
    set W [dict get $p words]; set B [dict get $p bits]; set A [dict get $p abits]
    set nw [expr {min($nw, $W * $B / 128)}]
    set dp [expr {$sfx eq "" ? "RF" : "RF_B"}]
    lappend defs -D${dp}_MACRO=rf_model -D${dp}_WORDS=$W -D${dp}_BITS=$B -D${dp}_ABITS=$A \
        -Ptb_tile.WORDS$sfx=$W -Ptb_tile.BITS$sfx=$B -Ptb_tile.ABITS$sfx=$A -Ptb_tile.TCO$sfx=$tco
}
set n [join $names _]
set d [file join $root build tile rtl $n]
file mkdir $d
set vvp [file join $d tb.vvp]
file delete -force $vvp
exec iverilog -g2012 {*}$defs -o $vvp \
    [file join $root tile tb tb_tile.v] [file join $root tile tb rf_model.v] \
    [file join $root tile rtl taf_rf_tile.v] [file join $root rtl taf_counter.v]
set fails 0; set runs 0
foreach pat [lsort [glob [file join $root tests cases taf *.tri.hex]]] {
    set f [open $pat]; set k 0
    foreach l [split [read $f] \n] { if {[string trim $l] ne "" && ![string match //* $l]} { incr k } }
    close $f
    if {$k > $nw} { puts "tile-rtl: [file tail $pat]: $k words do not fit $n ($nw words in the smallest store), skipped"; continue }
    incr runs
    set rc [catch {exec vvp -n $vvp +pat=$pat +words=$k +periods=3} out]
    set line [lindex [regexp -inline -line {^tb_tile: .*$} $out] 0]
    if {!$rc && [regexp {^tb_tile: PASS } $line]} { puts "tile-rtl: [file tail $pat]: $line"; continue }
    incr fails
    set crit bench
    if {[regexp {^tb_tile: FAIL channel .*: streams do not match} $line]} { set crit streams }
    if {[regexp {^tb_tile: FAIL channel .*: wrap pulsed} $line]} { set crit wrap }
    if {$line eq ""} { set line "no verdict from the bench: [lindex [split [string trim $out] \n] end]" }
    puts "tile-rtl FAIL $crit: [file tail $pat]: [regsub {^tb_tile: (FAIL )?} $line {}]"
}
if {!$runs} { puts "tile-rtl FAIL bench: no pattern fits $n"; exit 1 }
if {$fails} { puts "tile-rtl: $n: $fails of $runs patterns FAILED (model clock-to-out [join $tcos { / }] ns, 5 ns clock)"; exit 1 }
puts "tile-rtl: $n: $runs patterns PASS (model clock-to-out [join $tcos { / }] ns, 5 ns clock)"
