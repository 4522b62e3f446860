# cells/rf/netlist.tcl -- schematic netlist of the 1W1R register file.
#
#   rf::netlist path ?name value ...?   writes the leaf subcircuits, the bitcell
#                                       <name>_bitcell (rf_bitcell of cells/bitcell
#                                       at the variant's sizes) and .subckt <name>
#   rf::cell_master name b              the bitcell master of bank b of variant name
#   rf::pins p                          the top-level pin list
#
# Architecture (all transistor level):
#  - CLK buffer; latch clock CKL = CLK or CLK delayed (delay_stages inverters
#    after the buffer), so the input latches close on the rising edge (CLK pin
#    straight into the NOR) and reopen only after the word lines are off.
#  - Input latches: DIN transparent while CKL=0; WE, WADDR, RE, RADDR while
#    the buffered clock is low.
#  - Write: WCLK = CLK.WE; predecoders (groups of 2 address bits, group 0
#    gated by WCLK, per bank when mux>1), word-line drivers AND the groups.
#    Write-bitline drivers drive WBL=DIN, WBLB=!DIN of the latched data.
#  - Read: RCLK = CLK.RE; read predecoders (group 0 gated by RCLK), RWL drivers.
#    RBL precharged while RCLK=0 (PCH = RCLK delayed 2 stages), sense inverter,
#    output latch transparent while LE=1 / LEB=0 (RCLK delayed 2 / 1 stages;
#    per mux column: LE.column-select);
#    DOUT holds the last read value until the next read.
# Word address = row * mux + bank: bank = low cbits, row = high rbits.
# Columns (mux > 1): the columns of a bit are interleaved, physical column
# c = bit * mux + bank, so that a bit's write driver and output latch span its
# mux neighbouring columns. The write bitlines of a bit are shared by its mux
# columns (one driver); each bank has its own write word line per row, so a
# write opens only the cells of the addressed bank (no half-selected cell);
# the read word line is shared and every column has its own read bitline and
# sense inverter, the output latch taking the addressed bank's. The cells of
# bank b > 0 are the master <name>_bitcell_w<b> (the same circuit, its access
# gates strapped to another word-line track in the layout, cells/bitcell/wwl.tcl).
# Cell names: every cell of a variant carries the variant's name (<name>_<leaf>,
# <name>_bitcell, <name>_bitcell_w<b>): the bitcell's sizes follow the variant
# (drive 2 widens its read stack), and a GDS merge or a netlist that holds two
# variants keeps one cell per name (tests/cases/rf/merge_names.py).
source [file join [file dirname [file normalize [info script]]] leaves.tcl]
source [file join [file dirname [file normalize [info script]]] .. bitcell netlist.tcl]

proc rf::pins {p} {
    set pins {CLK WE}
    for {set i 0} {$i < [dict get $p abits]} {incr i} { lappend pins "WADDR\[$i\]" }
    for {set i 0} {$i < [dict get $p bits]} {incr i}  { lappend pins "DIN\[$i\]" }
    lappend pins RE
    for {set i 0} {$i < [dict get $p abits]} {incr i} { lappend pins "RADDR\[$i\]" }
    for {set i 0} {$i < [dict get $p bits]} {incr i}  { lappend pins "DOUT\[$i\]" }
    return [concat $pins VDD VSS]
}

# literal of bit b of an address with latched true/complement nets
proc rf::lit {pfx b val} { return [expr {$val ? "${pfx}q$b" : "${pfx}b$b"}] }

# predecoder for the address bits 'bits' (list of bit numbers) gated by 'en':
# returns {instances outputs}
proc rf::predec {n pfx bits en out} {
    set inst {}; set outs {}
    set k [llength $bits]
    for {set j 0} {$j < (1 << $k)} {incr j} {
        set ins {}
        for {set i 0} {$i < $k} {incr i} {
            lappend ins [rf::lit $pfx [lindex $bits $i] [expr {($j >> $i) & 1}]]
        }
        set y ${out}_$j
        if {$en ne ""} {
            # clocked predecoder: static AND of the literals, then the clock
            lappend inst [list X${out}_$j ${n}_pdec$k [concat [list $en] $ins $y VDD VSS]]
        } elseif {[llength $ins] == 1} {
            # single literal, no enable: buffer it
            lappend inst [list X${out}_$j ${n}_inv [list [rf::lit $pfx [lindex $bits 0] [expr {1 - $j}]] $y VDD VSS]]
        } else {
            lappend inst [list X${out}_$j ${n}_and[llength $ins] [concat $ins $y VDD VSS]]
        }
        lappend outs $y
    }
    return [list $inst $outs]
}

# row decoder. Predecoders of the latched row address in groups of 2 bits;
# group 0 is gated by the port's clock enable (one copy per enable: per bank
# for the write port), the other groups are shared. Each word-line driver
# ANDs one line of every group. ports: list of {enable wl-prefix pd-prefix}.
proc rf::rowdec {p pfx ports pdpfx} {
    dict with p {}
    set n $name
    set inst {}
    set grps [rf::groups $rbits]
    set ng [llength $grps]
    set shared {}
    for {set g 1} {$g < $ng} {incr g} {
        lassign [lindex $grps $g] b0 nb
        set bl {}
        for {set i 0} {$i < $nb} {incr i} { lappend bl [expr {$cbits + $b0 + $i}] }
        lassign [rf::predec $n $pfx $bl "" ${pdpfx}$g] pi po
        set inst [concat $inst $pi]
        lappend shared $po
    }
    lassign [lindex $grps 0] b0 nb
    set bl {}
    for {set i 0} {$i < $nb} {incr i} { lappend bl [expr {$cbits + $b0 + $i}] }
    foreach pt $ports {
        lassign $pt en wlpfx ppfx
        lassign [rf::predec $n $pfx $bl $en ${ppfx}0] pi po
        set inst [concat $inst $pi]
        set lines [concat [list $po] $shared]
        for {set r 0} {$r < $rows} {incr r} {
            set ins {}; set rr $r
            foreach po $lines grp $grps {
                set nb [lindex $grp 1]
                lappend ins [lindex $po [expr {$rr & ((1 << $nb) - 1)}]]
                set rr [expr {$rr >> $nb}]
            }
            lappend inst [list X${wlpfx}$r ${n}_wldrv [concat $ins ${wlpfx}$r VDD VSS]]
        }
    }
    return $inst
}

proc rf::top_instances {p} {
    dict with p {}
    set n $name
    set I {}
    # clocks
    # the buffered clock drives the read-side input latches and the delay
    # chain across the block: buffer-sized (the extracted wire is ~50 fF)
    lappend I [list Xckb ${n}_bufinv {CLK ckb VDD VSS}]
    lappend I [list Xck  ${n}_bufinv {ckb ck VDD VSS}]
    set prev ck
    for {set i 1} {$i <= $delay_stages} {incr i} {
        lappend I [list Xdl$i ${n}_ckinv [list $prev ckd$i VDD VSS]]
        set prev ckd$i
    }
    # the latches close straight from the CLK pin (short hold time), and
    # reopen only after the delayed clock has fallen too
    lappend I [list Xckl0 ${n}_nor2 [list CLK $prev cklx VDD VSS]]
    lappend I [list Xckl1 ${n}_bufinv {cklx ckl VDD VSS}]
    lappend I [list Xckl2 ${n}_bufinv {ckl cklb VDD VSS}]
    # input latches: the write data (DIN) on the delayed-reopen clock
    # ckl/cklb (the bitlines must hold until the word line is off); the
    # addresses and enables of both ports straight on the buffered clock, so
    # they are transparent for the whole low phase and settle long before the
    # next edge. A write address that changes after the clock falls cannot
    # open a word line: the clocked predecoder group is gated by wclk, which
    # falls two gates after CLK, before the new address has passed the latch
    # (buffered clock, latch, static AND: five gates). With the write address
    # on ckl (reopening only after the word line was off) the extracted rf8x32
    # at tt, 3 ns, took the new address only ~0.1 ns after the next edge: the
    # previous row's word line opened again with the new data.
    # A read address changing as the read ends can only disturb the
    # precharging bitlines, after the output latch has closed.
    lappend I [list Xlwe ${n}_dlat {WE ck ckb weq web VDD VSS}]
    lappend I [list Xlre ${n}_dlat {RE ck ckb req reb VDD VSS}]
    for {set i 0} {$i < $abits} {incr i} {
        lappend I [list Xlwa$i ${n}_dlat [list "WADDR\[$i\]" ck ckb waq$i wab$i VDD VSS]]
        lappend I [list Xlra$i ${n}_dlat [list "RADDR\[$i\]" ck ckb raq$i rab$i VDD VSS]]
    }
    # write and read clocks, gated straight from the CLK pin
    lappend I [list Xwclk ${n}_ckand2 {CLK weq wclk VDD VSS}]
    lappend I [list Xrclk0 ${n}_ckand2 {CLK req rclk VDD VSS}]
    # output-latch enables and precharge, buffered from rclk (which otherwise
    # only drives the read predecoders). The precharge turns off two stages
    # after rclk rises, before the read word line comes up; as the read ends
    # the latch's pull-up half (leb, one stage) closes before the precharge
    # turns on (two stages), so the falling sense output cannot reach DOUT.
    lappend I [list Xle0 ${n}_bufinv {rclk leb VDD VSS}]
    lappend I [list Xle1 ${n}_bufinv {leb le VDD VSS}]
    lappend I [list Xpch0 ${n}_bufinv {leb pch VDD VSS}]
    # bank (column) selects
    set cb {}
    for {set i 0} {$i < $cbits} {incr i} { lappend cb $i }
    for {set b 0} {$b < $mux} {incr b} {
        if {$mux == 1} {
            set wen($b) wclk; set le($b) le; set leb($b) leb
            continue
        }
        set wl {}; set rl {}
        for {set i 0} {$i < $cbits} {incr i} {
            lappend wl [rf::lit wa $i [expr {($b >> $i) & 1}]]
            lappend rl [rf::lit ra $i [expr {($b >> $i) & 1}]]
        }
        set k [expr {$cbits + 1}]
        lappend I [list Xwen$b ${n}_ckand$k [concat $wl wclk wen$b VDD VSS]]
        lappend I [list Xle_b$b  ${n}_ckand$k [concat $rl le le$b VDD VSS]]
        lappend I [list Xleb_b$b ${n}_ckinv [list le$b leb$b VDD VSS]]
        set wen($b) wen$b; set le($b) le$b; set leb($b) leb$b
    }
    # decoders
    set wports {}
    for {set b 0} {$b < $mux} {incr b} { lappend wports [list $wen($b) wwl${b}_ wpd${b}_] }
    set I [concat $I [rf::rowdec $p wa $wports wpd] [rf::rowdec $p ra [list {rclk rwl rpd}] rpd]]
    # columns: physical column c = bit*mux + bank
    for {set i 0} {$i < $bits} {incr i} {
        set wb [list wbl$i wblb$i]
        lappend I [list Xcw$i ${n}_colw [concat [list "DIN\[$i\]" ckl cklb] $wb VDD VSS]]
        set oi {}
        for {set b 0} {$b < $mux} {incr b} {
            set c [expr {$i * $mux + $b}]
            lappend I [list Xcr$c ${n}_colr [list rbl$c pch s$c VDD VSS]]
            lappend oi s$c $le($b) $leb($b)
        }
        lappend I [list Xo$i ${n}_olat [concat $oi "DOUT\[$i\]" VDD VSS]]
    }
    # array
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set b [expr {$c % $mux}]; set i [expr {$c / $mux}]
            lappend I [list Xb${r}_$c [rf::cell_master $n $b] \
                [list wbl$i wblb$i wwl${b}_$r rwl$r rbl$c VDD VSS]]
        }
    }
    return $I
}

# bitcell master of bank b of the variant named n (the layout's cell of that
# word-line track): n_bitcell, n_bitcell_w<b>; the cells/bitcell flow draws
# them as rf_bitcell, rf_bitcell_w<b> (bitcell::wwl_master), cells/rf/magic.tcl
# takes them in under these names
proc rf::cell_master {n b} {
    if {![string is integer -strict $b] || $b < 0 || $b > 3} { error "parameter 'bank' = '$b' not allowed (0 .. 3)" }
    return [expr {$b == 0 ? "${n}_bitcell" : "${n}_bitcell_w$b"}]
}

proc rf::netlist_text {args} {
    set p [rf::params {*}$args]
    set n [dict get $p name]
    set t "* $n: [dict get $p words]x[dict get $p bits] 1W1R register file, mux [dict get $p mux]\n"
    append t "* generated by cells/rf/netlist.tcl; params: [dict get $p given] (effective: [dict remove $p rows cols abits rbits cbits given])\n"
    # only the sub-circuits that the block instantiates: a leaf that no
    # instance calls is left out, so that every sub-circuit written is in use
    set insts [rf::top_instances $p]
    set used [lsort -unique [lmap i $insts {lindex $i 1}]]
    set bc [bitcell::netlist_text {*}[dict get $p cell]]
    for {set b 0} {$b < [dict get $p mux]} {incr b} {
        set m [rf::cell_master $n $b]
        set cb [string map [list ".subckt rf_bitcell " ".subckt $m " ".ends rf_bitcell" ".ends $m"] \
            [regsub -all -line {^\*.*\n} $bc ""]]
        if {$b == 0} {
            set cb "* $m: rf_bitcell of cells/bitcell/netlist.tcl at this variant's sizes\n[regsub -all -line {^\* rf_bitcell: .*\n} [lindex [regexp -inline {^(?:\*[^\n]*\n)*} $bc] 0] {}]$cb"
        }
        append t $cb
    }
    dict for {ln leaf} [rf::leaves $p] {
        if {$ln in $used} { append t [rf::leaf_spice $ln $leaf] }
    }
    append t ".subckt $n [join [rf::pins $p]]\n"
    foreach i $insts {
        lassign $i in cell nets
        append t "$in [join $nets] $cell\n"
    }
    append t ".ends $n\n"
    return $t
}

proc rf::netlist {path args} {
    set t [rf::netlist_text {*}$args]
    file mkdir [file dirname $path]
    set f [open $path.tmp w]; puts -nonewline $f $t; close $f
    file rename -force $path.tmp $path
    return $path
}

if {[info script] eq $::argv0} {
    # tclsh cells/rf/netlist.tcl OUT ?name value ...?
    if {[llength $::argv] < 1} { puts stderr "usage: netlist.tcl out.spice ?name value ...?"; exit 2 }
    if {[catch {rf::netlist {*}$::argv} err]} { puts stderr "rf netlist: $err"; exit 1 }
}
