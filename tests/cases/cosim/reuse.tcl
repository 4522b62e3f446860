# tests/cases/cosim/reuse.tcl -- the keyed reuse of the co-simulation's first run
# (benches/cosim/rfread.tcl -reuse_from; tools/sim.tcl sim::key, sim::lookup),
# on the gate's clean first run (the cosim check's build/cosim/rf16x16/short/tt/rfread,
# read only). Nothing is simulated.
#
#   tclsh tests/cases/cosim/reuse.tcl -case equal|refused -out <folder>
#        ?-from build/cosim/rf16x16/short/tt/rfread?
#
# equal    run 1 (rfread.tcl, rf16x16, tt) into -out with -reuse_from the gate's
#          folder: it must say that it took the simulation from there, write a
#          key equal to the gate's, and give the gate's results (results.tsv,
#          sim_s and sim_from aside; pattern.hex, capture.hex) with sim_from
#          naming the folder.
# refused  the decision rfread.tcl takes before it simulates (rr::key of a deck,
#          rr::reuse over folders), on copies of the gate's folder in -out: the
#          gate's deck and netlist unchanged must be taken (the control: else
#          every refusal below would pass for nothing); then each must be
#          refused, naming why:
#            keyfile   a copy whose key file has the netlist's md5 altered
#            netlist   the gate's deck with its netlist one byte different
#            deck      the gate's deck one byte different
#            params    the digital side's parameters different (LAG)
#            rtl       the digital side's source one byte different
#            nokey     a copy without its key file
#            emptykey  a copy with an empty key file
#            garbage   a copy whose key file is not a key
#            nowaves   a copy with the equal key but no waves.txt
#            own       the run's own folder named
# Exit 0: every case as above; 1: a case not; 2: cannot run (no gate run, no key).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches cosim rfread.tcl]

namespace eval ru { variable bad 0 }
proc ru::ok {cond what} {
    variable bad
    if {$cond} { puts "ok: $what" } else { puts "FAIL: $what"; incr bad }
}
proc ru::read {p} { set f [open $p]; set t [::read $f]; close $f; return $t }
proc ru::write {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
proc ru::tsv {p} {
    lassign [split [string trimright [ru::read $p] \n] \n] h v
    set d {}
    foreach k [split $h \t] x [split $v \t] { dict set d $k $x }
    return $d
}
# a copy of the gate's run folder (its files, not its subfolders)
proc ru::copy {from to} {
    file delete -force $to; file mkdir $to
    foreach f [glob -nocomplain -types f -directory $from *] { file copy $f $to }
    return $to
}
# one byte of a file changed (the first digit or letter after the first line)
proc ru::change {p} {
    set t [ru::read $p]
    set i [string first \n $t]
    regexp -start [expr {$i + 1}] -indices {[0-9A-Za-z]} $t at
    set j [lindex $at 0]
    set c [string index $t $j]
    ru::write $p [string replace $t $j $j [expr {$c eq "1" ? "2" : "1"}]]
}

proc ru::main {argv} {
    variable bad
    set o [cs::opts $argv [dict create -case "" -out "" -from [file join $::cetaf_root build cosim rf16x16 short tt rfread]]]
    set G [file normalize [dict get $o -from]]
    set out [dict get $o -out]
    if {$out eq ""} { error "parameter 'out' missing" }
    set out [file normalize $out]
    if {![file isfile [file join $G rfread.key]]} { error "$G/rfread.key missing: no keyed run 1 of the cosim check to test against" }
    set org [lindex [cs::variant rf16x16 1] 0]
    set vopts [rr::vopts $org 1]
    switch [dict get $o -case] {
        equal {
            file delete -force $out
            set rc [catch {exec tclsh [file join $::cetaf_root benches cosim rfread.tcl] -variant rf16x16 -corner tt \
                -dir $out -reuse_from $G 2>@1} txt]
            puts $txt
            ru::ok [expr {$rc == 0}] "run 1 with -reuse_from the gate's folder completed (exit $rc)"
            ru::ok [expr {[string first "\nrfread rf16x16 tt: simulation reused from $G (equal key " "\n$txt"] >= 0}] "it says it took the simulation from $G"
            ru::ok [expr {![regexp -line {^rfread rf16x16 tt: (not reused|simulating)} $txt]}] "it names no refusal"
            ru::ok [expr {[ru::read [file join $out rfread.key]] eq [ru::read [file join $G rfread.key]]}] "its key file equals the gate's"
            set a [ru::tsv [file join $out results.tsv]]; set b [ru::tsv [file join $G results.tsv]]
            ru::ok [expr {[dict get $a sim_from] eq $G}] "results.tsv: sim_from [dict get $a sim_from]"
            ru::ok [expr {[dict get $b sim_from] eq "simulated"}] "the gate's results.tsv: sim_from [dict get $b sim_from]"
            set diff {}
            dict for {k v} $b { if {$k ni {sim_s sim_from} && (![dict exists $a $k] || [dict get $a $k] ne $v)} { lappend diff $k } }
            ru::ok [expr {![llength $diff] && [dict size $a] == [dict size $b]}] "results.tsv equals the gate's but for sim_s, sim_from (differing: {$diff})"
            foreach f {pattern.hex capture.hex} {
                ru::ok [expr {[ru::read [file join $out $f]] eq [ru::read [file join $G $f]]}] "$f equals the gate's"
            }
        }
        refused {
            file delete -force $out; file mkdir $out
            set deck [file join $G rfread.cir]
            set key [rr::key $deck $vopts]
            # the control: the gate's own deck and netlist, its key recomputed
            ru::ok [expr {$key eq [ru::read [file join $G rfread.key]]}] "control: the key of the gate's deck, recomputed, equals its key file"
            set c [ru::copy $G [file join $out control]]
            ru::ok [expr {[rr::reuse [file join $out run] $key [list $c] "control"] eq $c}] "control: a whole copy of the gate's folder is taken"
            # each refusal: {case expected-note dir key}
            set cases {}
            # key file: the netlist's md5 altered
            set d [ru::copy $G [file join $out keyfile]]
            set t [ru::read [file join $d rfread.key]]
            regexp -line {^([0-9a-f]{32}) include rf16x16\.spice$} $t -> m
            set m2 [string replace $m 0 0 [expr {[string index $m 0] eq "0" ? "1" : "0"}]]
            ru::write [file join $d rfread.key] [string map [list "$m include" "$m2 include"] $t]
            lappend cases keyfile "$d: key differs in: include rf16x16.spice" $d $key
            # a deck whose netlist is one byte different
            set d [file join $out netlist]; file mkdir $d
            file copy -force $deck [file join $G rf16x16.spice] $d
            ru::change [file join $d rf16x16.spice]
            lappend cases netlist "$G: key differs in: include rf16x16.spice" $G [rr::key [file join $d rfread.cir] $vopts]
            # the deck one byte different
            set d [file join $out deck]; file mkdir $d
            file copy -force $deck [file join $G rf16x16.spice] $d
            ru::change [file join $d rfread.cir]
            lappend cases deck "$G: key differs in: deck rfread.cir" $G [rr::key [file join $d rfread.cir] $vopts]
            # the digital side's parameters, and its source
            lappend cases params "$G: key differs in: d_cosim taf_rfread parameters" $G [rr::key $deck [lreplace $vopts end end -GLAG=[expr {$loader::lag + 1}]]]
            set d [file join $out rtl]; file mkdir $d
            file copy -force [file join $::cetaf_root rtl taf_rfread.v] $d
            ru::change [file join $d taf_rfread.v]
            lappend cases rtl "$G: key differs in: rtl/taf_rfread.v" $G [rr::key $deck $vopts [list [list rtl/taf_rfread.v [file join $d taf_rfread.v]]]]
            # the key file missing, empty, not a key
            set d [ru::copy $G [file join $out nokey]]; file delete [file join $d rfread.key]
            lappend cases nokey "$d: no key file rfread.key" $d $key
            set d [ru::copy $G [file join $out emptykey]]; ru::write [file join $d rfread.key] ""
            lappend cases emptykey "$d: key file rfread.key unreadable (not a key)" $d $key
            set d [ru::copy $G [file join $out garbage]]; ru::write [file join $d rfread.key] "garbage\n"
            lappend cases garbage "$d: key file rfread.key unreadable (not a key)" $d $key
            # the key equal, an output missing
            set d [ru::copy $G [file join $out nowaves]]; file delete [file join $d waves.txt]
            lappend cases nowaves "$d: equal key, but no waves.txt" $d $key
            # the run's own folder
            set d [ru::copy $G [file join $out own]]
            lappend cases own "$d: this run's own folder" $d $key
            foreach {n want d k} $cases {
                set run [expr {$n eq "own" ? $d : [file join $out run]}]
                # rr::reuse prints its notes: catch them
                set said [ru::capture [list rr::reuse $run $k [list $d] "case $n"] from]
                ru::ok [expr {$from eq "" && [string first "case $n: not reused: $want" $said] >= 0 \
                    && [string first "case $n: simulating (no earlier run with an equal key)" $said] >= 0}] \
                    "$n: refused, simulate: [string map {\n " | "} [string trim $said]]"
            }
        }
        default { error "parameter 'case' = '[dict get $o -case]' not allowed (one of: equal, refused)" }
    }
    return $bad
}

# run a command, its stdout (puts) captured: -> the text; the result in var
proc ru::capture {cmd var} {
    upvar $var res
    rename ::puts ::ru::_puts
    set ::ru::said ""
    proc ::puts {args} { append ::ru::said [lindex $args end] \n }
    set rc [catch {uplevel 1 $cmd} res]
    rename ::puts ""
    rename ::ru::_puts ::puts
    if {$rc} { error $res }
    return $::ru::said
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ru::main $::argv} bad]} { puts stderr "reuse: ERROR $bad"; exit 2 }
    if {$bad} { puts "reuse: FAIL $bad case(s)"; exit 1 }
    puts "reuse: PASS"
    exit 0
}
