# tests/cases/rf/variant_lookup.tcl -- a variant that is not in
# spec/variants.tsv, named by the generator's default name (cells/rf/variants.tcl
# variants::lookup; make views-<name>, mk/views.mk):
#  - a good name gives its parameters and 'listed 0'; a listed one 'listed 1';
#  - a bad name or parameter is refused with an error naming it (exit 2) and
#    prints nothing on stdout;
#  - make views-block-<name> of a variant not listed refuses the short form,
#    naming the full form, and writes nothing under build/rf/<name>.
# Writes build/test/rf_variant_lookup/ (the stderr of each call) and deletes
# build/rf/rf16x8m2d2 (the folder the refused make must not write) before the make:
# both declared (out=, tests/checks/rf.list); nothing in the system's temporary folder.
# Prints one line per case and ends "variant_lookup: pass" or fails (exit 1).
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
cd $root
set bad {}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1 >@stdout} out]
    return [list $rc $out]
}
# its one folder (out= of the check): the stderr of each call
set out_dir build/test/rf_variant_lookup
file delete -force $out_dir; file mkdir $out_dir
proc vt {args} {
    # -> {exit stdout stderr}
    set ef [file join $::out_dir stderr.txt]
    set rc [catch {exec tclsh cells/rf/variants.tcl {*}$args 2> $ef} out]
    set f [open $ef]; set err [read $f]; close $f; file delete $ef
    if {$rc} { regsub {\n?child process exited abnormally$} $out {} out }
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    return [list $code [string trim $out] [string trim $err]]
}
# good names
foreach {name want listed} {
    rf16x8     {words 16 bits 8 mux 1 drive 1} 0
    rf8x8d2    {words 8 bits 8 mux 1 drive 2} 0
    rf32x16m2  {words 32 bits 16 mux 2 drive 1} 0
    rf16x16    {words 16 bits 16 mux 1 drive 1} 1
    rf32x8d2   {words 32 bits 8 mux 1 drive 2} 1
} {
    lassign [vt params -name $name] c out err
    if {$c != 0 || $out ne $want} { lappend bad "$name: params gave exit $c '$out' $err, want '$want'" }
    lassign [vt listed -name $name] c out err
    if {$c != 0 || $out ne $listed} { lappend bad "$name: listed gave exit $c '$out', want $listed" }
    puts "good  $name -> $want (listed $listed)"
}
# bad names: refused, the error names the parameter or the rule, nothing on stdout
foreach {name word} {
    rf16x7      "'bits'"
    rf33x8      "'words'"
    rf16x8m3    "'mux'"
    rf16x8d9    "'drive'"
    rf16x8m1    "default name is 'rf16x8'"
    rf16x8d1    "default name is 'rf16x8'"
    nokit16x8   "not a default name"
    rf16x8x     "not a default name"
    ""          "give -name"
} {
    lassign [vt params -name $name] c out err
    if {$c != 2 || $out ne "" || [string first $word $err] < 0} {
        lappend bad "'$name': exit $c, stdout '$out', stderr '$err' (want exit 2, nothing on stdout, an error naming $word)"
    }
    puts "bad   '$name' -> $err"
}
# make views-block-<name> of a variant not listed, short form: refused, nothing written
file delete -force build/rf/rf16x8m2d2
set rc [catch {exec make --no-print-directory views-block-rf16x8m2d2 FORM=short 2>@1} out]
if {!$rc || ![string match "*not in spec/variants.tsv*FORM=full*" $out] || [file exists build/rf/rf16x8m2d2]} {
    lappend bad "make views-block-rf16x8m2d2 FORM=short: exit $rc, '$out', build/rf/rf16x8m2d2 [expr {[file exists build/rf/rf16x8m2d2] ? "written" : "absent"}]"
}
puts "short form of a variant not listed: [lindex [split [string trim $out] \n] 0]"
if {[llength $bad]} { puts "variant_lookup: FAIL\n  [join $bad "\n  "]"; exit 1 }
puts "variant_lookup: pass"
