# cells/rf/variants.tcl -- the register-file family (spec/variants.tsv) and
# the variant given on the make command line (RF="words=32 bits=8 mux=2 drive=2").
#
#   tclsh cells/rf/variants.tcl names                 the listed variant names
#   tclsh cells/rf/variants.tcl params -name N        generator parameters of a listed variant, or of
#                                                    a variant not listed, given by its default name
#                                                    rf<words>x<bits>[m<mux>][d<drive>] (e.g. rf16x8)
#   tclsh cells/rf/variants.tcl listed -name N        1 if N is in spec/variants.tsv, else 0
#   tclsh cells/rf/variants.tcl params -rf "k=v ..."  the same for a variant given by parameters
#   tclsh cells/rf/variants.tcl name ...              its name (same options)
#   tclsh cells/rf/variants.tcl schematic -name N     corners of its schematic view
# A bad parameter or combination is refused with a named error (exit 2) and
# nothing is printed on stdout.
source [file join [file dirname [file normalize [info script]]] params.tcl]
namespace eval variants {}

proc variants::path {} { return [file join $::cetaf_root spec variants.tsv] }

# -> list of dicts {name params schematic note}
proc variants::all {} {
    set out {}
    set rows [spec::read_tsv [variants::path]]
    set hdr [lindex $rows 0]
    if {$hdr ne {name words bits mux drive schematic note}} {
        error "[variants::path]: header must be 'name words bits mux drive schematic note'"
    }
    foreach r [lrange $rows 1 end] {
        lassign $r name words bits mux drive sch note
        set pp [::list words $words bits $bits mux $mux drive $drive]
        set p [rf::params {*}$pp]
        if {[dict get $p name] ne $name} {
            error "[variants::path]: variant '$name' must be named '[dict get $p name]' (rf<words>x<bits>\[m<mux>\]\[d<drive>\])"
        }
        foreach c [split $sch ,] {
            if {$c ni {tt ss ff}} { error "[variants::path]: variant $name: schematic corner '$c' not allowed (tt, ss, ff)" }
        }
        if {"tt" ni [split $sch ,]} { error "[variants::path]: variant $name: the schematic view must hold at tt" }
        lappend out [dict create name $name params $pp schematic [split $sch ,] note $note]
    }
    return $out
}

proc variants::names {} { return [lmap v [variants::all] {dict get $v name}] }

proc variants::get {name} {
    foreach v [variants::all] { if {[dict get $v name] eq $name} { return $v } }
    error "variant '$name' is not in spec/variants.tsv (listed: [join [variants::names] {, }])"
}

# A listed variant, or one that is not listed, given by the generator's default
# name rf<words>x<bits>[m<mux>][d<drive>] (its parameters checked by rf::params;
# its schematic view at tt). -> the same dict as variants::get
proc variants::lookup {name} {
    if {$name in [variants::names]} { return [variants::get $name] }
    if {![regexp {^rf([0-9]+)x([0-9]+)(?:m([0-9]+))?(?:d([0-9]+))?$} $name -> w b m d]} {
        error "variant '$name' is not in spec/variants.tsv (listed: [join [variants::names] {, }]) and not a default name rf<words>x<bits>\[m<mux>\]\[d<drive>\]"
    }
    set pp [::list words $w bits $b mux [expr {$m eq "" ? 1 : $m}] drive [expr {$d eq "" ? 1 : $d}]]
    set p [rf::params {*}$pp]
    if {[dict get $p name] ne $name} {
        error "variant '$name': its default name is '[dict get $p name]' (rf<words>x<bits>\[m<mux>\]\[d<drive>\], m1 and d1 left out)"
    }
    return [dict create name $name params $pp schematic tt note "not listed"]
}

# "words=32 bits=8 mux=2 drive=2" -> generator parameters (checked)
proc variants::parse {spec} {
    set pp {}
    foreach kv $spec {
        if {![regexp {^([a-z_]+)=(\S+)$} $kv -> k v]} { error "RF: '$kv' is not name=value (e.g. RF=\"words=32 bits=8 mux=2 drive=2\")" }
        if {$k ni {words bits mux drive name}} { error "RF: parameter '$k' not allowed (words, bits, mux, drive, name)" }
        lappend pp $k $v
    }
    rf::params {*}$pp
    return $pp
}

proc variants::main {argv} {
    set argv [lassign $argv cmd]
    set o [param::merge {-name "" -rf ""} $argv]
    if {$cmd eq "names"} { return [variants::names] }
    if {[dict get $o -rf] ne ""} {
        set pp [variants::parse [dict get $o -rf]]
        set sch tt
    } else {
        if {[dict get $o -name] eq ""} { error "give -name N or -rf \"words=.. bits=..\"" }
        set v [variants::lookup [dict get $o -name]]
        set pp [dict get $v params]
        set sch [dict get $v schematic]
    }
    switch -- $cmd {
        listed    { return [expr {[dict get [rf::params {*}$pp] name] in [variants::names]}] }
        params    { return $pp }
        name      { return [dict get [rf::params {*}$pp] name] }
        schematic { return [join $sch] }
        default   { error "unknown command '$cmd' (names, params, name, schematic, listed)" }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "variants.tcl"} {
    if {[catch {variants::main $::argv} out]} { puts stderr "variants: $out"; exit 2 }
    puts $out
}
