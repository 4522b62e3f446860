# benches/rf/power_check.tcl -- the Liberty's CLK internal_power entries against the energies of
# the gate's own extracted pattern transient (benches/rf/readwrite.tcl, the check
# <name>-ext-<corner>): a judge that simulates nothing (CLK internal_power).
#
#   tclsh benches/rf/power_check.tcl -params {..} -corner tt|ss|ff ?-lib FILE? ?-dir FOLDER?
#
# -lib: the Liberty judged (default views/<name>/<name>_<corner>.lib); -dir: the transient's
# records (default build/rf/<name>/readwrite_extracted/<corner>): results.tsv (e_write_fJ,
# e_read_fJ, e_idle_fJ: VDD energy of a clock cycle that only writes / only reads / does
# neither, the mean over those cycles, the first write and first read left out) and
# dout_rw_<corner>.txt (which cycles write or read, the DOUT word each read gave).
#
# The Liberty (cells/rf/liberty.tcl from benches/rf/liberty.tcl 'power'): one internal_power
# group per cycle kind on CLK, rise_power in pJ per clock cycle (1 V x 1 pF), fall_power 0:
#   "WE & !RE" a write, "!WE & RE" a read, "WE & RE" both, "!WE & !RE" idle.
# A cycle's energy is the VDD energy in its window, about [tk, tk + T] (tk its CLK edge): the
# CLK edge, the write or read it starts, and the input changes INTO THE NEXT cycle (at
# t(k+1) - 0.45 T); the changes into cycle k itself come before its window.
# WHAT DATA THE CHARACTERISATION ASSUMES (benches/rf/liberty.tcl lc::cycles ref, lc::power):
# words A and B whose every address bit differs, data X = 0101.. and NX = 1010..; CLK 0.12 ns
# (20-80 %, the middle of the table), 10 fF on every DOUT bit, the corner's bench period
# (3 / 5 / 2 ns at tt / ss / ff), window tk - 0.01 T to tk + 0.99 T, the DOUT loads' charge
# (C VDD^2 for each rising bit) taken out.
#   write "WE & !RE": word B from X to NX: EVERY bit of the stored word flips; in the window:
#          RE rises and every RADDR bit toggles (the next cycle reads A);
#   read  "!WE & RE": the mean of B after A and A after B: EVERY DOUT bit moves (half rise);
#          in the window: every RADDR bit toggles, or RE falls;
#   both  "WE & RE": A written from NX to X while B is read: every stored and DOUT bit moves;
#   idle  "!WE & !RE": the cycle after a read, nothing moves in the window.
# The write and read entries are the every-bit-flips figures of that data, not a mean.
# THE TRANSIENT'S DATA (rf16x16: tests/cases/rf/16x16/short.pat at tt, corners.pat at ss and
# ff, the same first cycles and the same last four): its write is cycle 2, C3C3 into word 3
# from the word's power-up content (how many bits flip is unknown: the bench starts with
# 'uic'); in the window 12 of 16 DIN bits, 1 of 4 WADDR bits, RE and 2 of 4 RADDR bits (the
# next cycle writes and reads); its read is the last cycle, word 8 (8787) after word 11 (B4B4):
# 8 DOUT bits move, 4 rise,
# nothing in the window; its idle cycle follows a read, in the window RE and 2 RADDR bits (the
# next cycle reads); CLK 0.03 ns, window tk - 0.01 T to tk + T, the DOUT loads' charge included.
# The check prints, per cycle it takes, what moves in the transient.
# Here the DOUT loads' charge is taken out of the transient's read as the characterisation
# does (C VDD^2 per bit that rises, counted from the DOUT record's words), so both sides count
# the block alone; the transient's window is 1 % longer (tk + T against tk + 0.99 T).
# Verdict, for each of write, read and idle: the Liberty's entry within 30 % of the transient's.
# Why 30 %: the two sides move different data (above) at a different CLK slew, and the
# difference grows with the word: the committed files lie from the transient (tt / ss / ff,
# reports/views_power_check.md)
#            write                    read                  idle
#   rf16x16  -12.6 / -13.2 / -13.0 %  +8.6 / +9.0 / +8.3 %  -11.8 / -11.7 / -12.8 %
#   rf8x32   -17.4 / -21.0 / -19.0 %  +1.5 / +1.7 / +1.4 %  -9.6 / -9.9 / -10.2 %
#   rf32x8m2  +0.3 /  -0.7 /  -0.3 %  +3.8 / +3.3 / +3.6 %  -14.1 / -14.2 / -14.6 %
# the same at each corner to 4 %: the data's effect (the run's write window holds the next
# cycle's DIN toggles, 12 of 16, 24 of 32 and 6 of 8), not scatter. 30 % passes them with 9 % to
# spare and fails a factor of 2 (+100 % / -50 %), an idle figure for a write or a read (-52 % or
# more), a unit slip and a missing entry. It does not tell a write and a read exchanged (17-26 %
# apart in the run), and it is no bound on the data: a write that flips every bit costs more
# than one that flips none (4.42 against 2.20 pJ at tt on rf8x32, the request 'Every Liberty entry type re-measured by an independent simulation'), and the Liberty's
# write and read are its every-bit figures.
# "WE & RE": NOT compared: the bench records no energy of a cycle that both writes and reads
# (spec/unmet.tsv U50); its entry must exist and be a number.
#
# Exit 0: every entry agrees; 1: an entry differs, or the records or the Liberty cannot be
# judged (a file, a field, an entry or the corner missing or garbled): never a pass without a figure.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
namespace eval pq {
    variable tol 0.30
    # Liberty 'when' -> the transient's figure (results.tsv, fJ); "" = not recorded
    variable kinds {{WE & !RE} write e_write_fJ {!WE & RE} read e_read_fJ {WE & RE} both "" {!WE & !RE} idle e_idle_fJ}
}

proc pq::rel {path} {
    set r [file normalize $::cetaf_root]/
    set path [file normalize $path]
    return [expr {[string first $r $path] == 0 ? [string range $path [string length $r] end] : $path}]
}
proc pq::slurp {path what} {
    if {![file exists $path]} { error "$what $path missing" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# the four CLK internal_power entries of a Liberty -> dict kind -> pJ
proc pq::lib_power {lib n} {
    variable kinds
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set L [lib::parse $lib]
    if {[lib::attr $L voltage_unit ""] ne "1V"} { error "[file tail $lib]: voltage_unit is not \"1V\"" }
    set cu [lib::complex $L capacitive_load_unit]
    if {[lindex $cu 0] != 1 || [string tolower [lindex $cu 1]] ne "pf"} { error "[file tail $lib]: capacitive_load_unit is ($cu), not (1, pf): internal_power not in pJ" }
    set clk [lib::group [lib::group $L cell $n] pin CLK]
    set ips [lib::groups $clk internal_power]
    set out {}
    foreach {when kind -} $kinds {
        set g [lmap ip $ips { expr {[lib::attr $ip when ""] eq $when ? $ip : [continue]} }]
        if {[llength $g] != 1} { error "[file tail $lib]: [llength $g] internal_power groups of CLK with when \"$when\", want 1" }
        # the values as written (one number: lib::table would read digits out of a garbled one)
        foreach tb {rise_power fall_power} {
            set raw [lib::complex [lib::group [lindex $g 0] $tb] values]
            set $tb [string trim [join $raw]]
            if {[llength $raw] != 1 || ![string is double -strict [set $tb]]} { error "[file tail $lib]: internal_power \"$when\" $tb '[join $raw {, }]' is not a number" }
        }
        set v $rise_power; set fv $fall_power
        if {$fv != 0} { error "[file tail $lib]: internal_power \"$when\" fall_power '$fv' is not 0 (the cycle's energy is on the rising edge)" }
        dict set out $kind $v
    }
    return $out
}

# the transient's row of corner c in results.tsv
proc pq::results {path c} {
    pq::slurp $path "the transient's results"
    set rows [spec::read_tsv $path]
    set hdr [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        set d {}
        foreach k $hdr v $r { dict set d $k $v }
        if {![dict exists $d corner] || [dict get $d corner] ne $c} continue
        foreach k {vdd period_ns dout_load_pF e_write_fJ e_read_fJ e_idle_fJ} {
            if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} {
                error "$path: no number '$k' for corner $c ('[expr {[dict exists $d $k] ? [dict get $d $k] : {}}]')"
            }
        }
        foreach k {e_write_fJ e_read_fJ e_idle_fJ} {
            if {[dict get $d $k] <= 0} { error "$path: $k [dict get $d $k] at corner $c is not positive (no cycle of that kind)" }
        }
        return $d
    }
    error "$path holds no row of corner $c"
}

# The DOUT record -> dict write read idle: the cycles the bench's means take (its rule: a
# kind's first cycle left out, not for idle), each as {k up moved next}: the DOUT bits that rose
# and that moved in the cycle (a read: from the word the previous read or check gave), and the
# input bits that change inside the cycle's window (the inputs of cycle k+1 change at
# t(k+1) - 0.45 T = t(k) + 0.55 T): "WE RE DIN x/b WADDR x/a RADDR x/a", as the bench drives
# them (a word given is driven, "-" holds the last one)
proc pq::cycles {path bits abits} {
    set rows {}; set n 0
    foreach line [split [pq::slurp $path "the transient's DOUT record"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len != 7} { error "$path: garbled line '$line' (want: k we waddr din re raddr dout)" }
        lassign $line k we wa wd re ra dout
        if {$k != $n || $we ni {0 1} || $re ni {0 1}} { error "$path: garbled line '$line' (cycle $n expected)" }
        if {$dout ne "-" && ![regexp "^\[01\]{$bits}\$" $dout]} { error "$path: cycle $k: DOUT '$dout' is not $bits bits of 0 and 1" }
        foreach {f v} [list waddr $wa raddr $ra] { if {$v ne "-" && ![string is integer -strict $v]} { error "$path: cycle $k: $f '$v' is not a number" } }
        if {$wd ne "-" && ![regexp {^[0-9A-Fa-f]+$} $wd]} { error "$path: cycle $k: din '$wd' is not hexadecimal" }
        lappend rows [list $we $wa $wd $re $ra $dout]
        incr n
    }
    if {!$n} { error "$path holds no cycle" }
    # the driven input values of every cycle (held where the record gives "-"; 0 before the first)
    set drv {}; set h [dict create wa 0 wd 0 ra 0]
    foreach r $rows {
        lassign $r we wa wd re ra
        if {$wa ne "-"} { dict set h wa $wa }
        if {$wd ne "-"} { dict set h wd [expr {"0x$wd"}] }
        if {$ra ne "-"} { dict set h ra $ra }
        lappend drv [dict merge $h [dict create we $we re $re]]
    }
    set out [dict create write {} read {} idle {}]
    set firstw 1; set firstr 1; set prev ""
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $rows $k] we wa wd re ra dout
        set up 0; set mv 0
        if {$re && $dout ne "-" && $prev ne ""} {
            foreach a [split $prev ""] b [split $dout ""] { if {$a ne $b} { incr mv; if {$b eq "1"} { incr up } } }
        }
        set next ""
        if {$k + 1 < $n} {
            set a [lindex $drv $k]; set b [lindex $drv $k+1]
            foreach s {we re} { if {[dict get $a $s] != [dict get $b $s]} { append next "[string toupper $s] " } }
            foreach {s nm w} [list wd DIN $bits wa WADDR $abits ra RADDR $abits] {
                set x [expr {[dict get $a $s] ^ [dict get $b $s]}]; set c 0
                while {$x} { incr c [expr {$x & 1}]; set x [expr {$x >> 1}] }
                if {$c} { append next "$nm $c/$w " }
            }
            if {$next eq ""} { set next "none" }
        } else { set next "none (the last cycle)" }
        set e [list $k $up $mv [string trim $next]]
        if {$we && !$re} { if {$firstw} { set firstw 0 } else { dict lappend out write $e } }
        if {$re && !$we} {
            if {$firstr} { set firstr 0 } else {
                if {$prev eq "" || $dout eq "-"} { error "$path: cycle $k: no DOUT word before or after the read: the rising bits cannot be counted" }
                dict lappend out read $e
            }
        }
        if {!$we && !$re} { dict lappend out idle $e }
        if {$dout ne "-"} { set prev $dout }
    }
    foreach what {write read idle} {
        if {![llength [dict get $out $what]]} { error "$path: no $what cycle that the bench's mean takes" }
    }
    return $out
}

proc pq::main {argv} {
    variable tol; variable kinds
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -dir ""]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    if {$c ni {tt ss ff}} { error "option '-corner' = '$c' not allowed (one of: tt, ss, ff)" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join [rfb::builddir $p] readwrite_extracted $c] }
    set res [pq::results [file join $dir results.tsv] $c]
    set C [pq::cycles [file join $dir dout_rw_$c.txt] [dict get $p bits] [dict get $p abits]]
    set P [pq::lib_power $lib $n]
    set vdd [dict get $res vdd]; set cl [dict get $res dout_load_pF]
    # the DOUT loads' charge of the transient's reads (pJ), as the characterisation takes it out
    set nup [tcl::mathop::+ 0 {*}[lmap r [dict get $C read] { lindex $r 1 }]]
    set nrd [llength [dict get $C read]]
    set load_pJ [expr {double($nup) / $nrd * $cl * $vdd * $vdd}]
    set T [dict create write [expr {[dict get $res e_write_fJ] / 1e3}] \
        read [expr {[dict get $res e_read_fJ] / 1e3 - $load_pJ}] idle [expr {[dict get $res e_idle_fJ] / 1e3}]]
    puts "power_check: [file tail $lib] CLK internal_power against the extracted pattern transient of $n at $c ([pq::rel [file join $dir results.tsv]]), [expr {round($tol * 100)}] % allowed"
    puts "  the characterisation's data (benches/rf/liberty.tcl 'power', CLK 0.12 ns, DOUT load charge taken out): write: every bit of the stored word flips,"
    puts "    in its window WE, RE and every RADDR bit; read: every DOUT bit moves, in its window every RADDR bit or RE; idle: nothing moves"
    puts "  the transient's data (benches/rf/readwrite.tcl, DOUT record dout_rw_$c.txt, CLK [dict get $res clk_slew_ns] ns): the stored word's flips unknown (power-up content); the cycles taken:"
    foreach kind {write read idle} {
        foreach e [dict get $C $kind] {
            lassign $e k up mv next
            puts "    $kind cycle $k: [expr {$kind eq "read" ? "DOUT $mv/[dict get $p bits] bits move ($up rise); " : ""}]in its window: $next"
        }
    }
    set bad {}
    foreach {when kind key} $kinds {
        set L [dict get $P $kind]
        if {$key eq ""} {
            puts [format "%-3s %-5s %-11s Liberty %.4f pJ: not compared, the transient records no energy of this cycle kind (spec/unmet.tsv U50)" $c $kind "\"$when\"" $L]
            continue
        }
        set m [dict get $T $kind]
        set dev [expr {($L - $m) / $m}]
        set note [expr {$kind eq "read" ? [format " (e_read_fJ %.1f fJ less %.4f pJ: %.2f DOUT bits rising per read x %g pF x (%g V)^2)" [dict get $res $key] $load_pJ [expr {double($nup) / $nrd}] $cl $vdd] : " ($key [format %.1f [dict get $res $key]] fJ)"}]
        puts [format "%-3s %-5s %-11s Liberty %.4f pJ, transient %.4f pJ%s: %+.2f %%" $c $kind "\"$when\"" $L $m $note [expr {100 * $dev}]]
        if {abs($dev) > $tol} { lappend bad [format "internal_power \"%s\" (%s): the Liberty's %.4f pJ differs from the transient's %.4f pJ by %+.1f %%" $when $kind $L $m [expr {100 * $dev}]] }
    }
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    puts "power_check: [file tail $lib] agrees (write, read and idle within [expr {round($tol * 100)}] %; both not compared)"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "power_check.tcl"} {
    if {[catch {pq::main $::argv} err]} { puts "power_check: $err"; exit 1 }
}
