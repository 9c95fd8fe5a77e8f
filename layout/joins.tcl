#--------------------------------------------------------------------------------------------------
# joins.tcl: the assembled rotator's joins between the decoder and the macro
#--------------------------------------------------------------------------------------------------
# usage: tclsh layout/joins.tcl DIR
#
# Magic extracts DIR/rotator.mag with its two blocks as subcells (ext2spice hierarchy on) into DIR/ext;
# the top cell's netlist then calls rot_decoder and rot_analog once each. It must hold that:
#   - each of DA0..DA5, DB0..DB5, S0..S7 is one net that joins exactly two pins, the decoder's
#     output of that name (DA[0] in the flow's naming) and the macro's input of that name, and is
#     no port of the assembly;
#   - the decoder's VDD and the macro's VDDD are one net, the assembly's port VDDD, and the decoder's
#     VSS and the macro's VSS are one net, its port VSS;
#   - every other pin of either block is a port of the assembly of the same name, or (the macro's NA,
#     NB) too.
# It prints wrong_joins = N, the count of joins that are not so. Any failure, or anything missing or
# unread, stops it with an error and exit 1.

proc fail {msg} {puts stderr "joins: $msg"; exit 1}

if {[llength $argv] != 1} {fail "usage: tclsh layout/joins.tcl DIR"}
set dir [file normalize [lindex $argv 0]]
if {![file readable $dir/rotator.mag]} {fail "$dir/rotator.mag is missing (make assembly)"}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} {fail "no ihp-sg13g2 Magic set-up under PDK_ROOT"}

# ---- Magic: the hierarchical netlist ----
file delete -force $dir/ext
file mkdir $dir/ext
set ms [open $dir/ext/joins_magic.tcl w]
puts $ms "crashbackups stop
drc off
path search [list [list $dir]]
load rotator
select top cell
extract path [list $dir/ext]
extract no all
extract all
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice cthresh infinite
ext2spice -p [list $dir/ext] -o [list $dir/ext/rotator.spice]
quit -noprompt"
close $ms
set here [pwd]
cd $dir/ext
catch {exec magic -dnull -noconsole -rcfile $rc joins_magic.tcl < /dev/null >& joins.log}
cd $here
if {![file readable $dir/ext/rotator.spice]} {fail "Magic wrote no netlist ($dir/ext/joins.log)"}

# ---- the netlist: subcircuits' ports and the top cell's calls ----
set fh [open $dir/ext/rotator.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
set cur ""
foreach line [split $text \n] {
    set f [regexp -all -inline {\S+} $line]
    if {[llength $f] == 0} continue
    set k [string tolower [lindex $f 0]]
    if {$k eq ".subckt"} {
        set cur [lindex $f 1]
        set ports($cur) [lrange $f 2 end]
    } elseif {$k eq ".ends"} {
        set cur ""
    } elseif {$cur eq "rotator" && [string match x* $k]} {
        lappend calls([lindex $f end]) [lrange $f 1 end-1]
    }
}
foreach c {rotator rot_decoder rot_analog} {
    if {![info exists ports($c)]} {fail "the netlist has no subcircuit $c ($dir/ext/rotator.spice)"}
}
foreach c {rot_decoder rot_analog} {
    if {![info exists calls($c)] || [llength $calls($c)] != 1} {fail "the top cell does not call $c once"}
    set nets [lindex $calls($c) 0]
    if {[llength $nets] != [llength $ports($c)]} {fail "the call of $c has [llength $nets] nets for [llength $ports($c)] ports"}
    foreach p $ports($c) n $nets {set on($c,$p) $n}
}
# how many block pins each net of the top cell meets
foreach c [array names calls] {
    foreach call $calls($c) {foreach n $call {incr uses($n)}}
}
proc net {c p} {
    global on
    if {![info exists on($c,$p)]} {fail "$c has no port $p in the extraction"}
    return $on($c,$p)
}

# ---- the checks ----
set bad 0
set seen {}
foreach bus {DA DB S} width {6 6 8} {
    for {set i 0} {$i < $width} {incr i} {
        set a [net rot_decoder "$bus\[$i\]"]
        set b [net rot_analog $bus$i]
        if {$a ne $b} {
            puts "joins: $bus$i: the decoder's pin is on $a, the macro's on $b"; incr bad
        } elseif {$uses($a) != 2} {
            puts "joins: $bus$i: net $a meets $uses($a) block pins, not 2"; incr bad
        } elseif {$a in $ports(rotator)} {
            puts "joins: $bus$i: net $a is a port of the assembly"; incr bad
        } elseif {$a in $seen} {
            puts "joins: $bus$i: net $a joins another control net"; incr bad
        }
        lappend seen $a
    }
}
foreach {dp mp} {VDD VDDD VSS VSS} {
    set a [net rot_decoder $dp]
    set b [net rot_analog $mp]
    if {$a ne $b || $a ne $mp} {puts "joins: the decoder's $dp is on $a, the macro's $mp on $b, not both on port $mp"; incr bad}
}
foreach p {CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 I_DATA Q_DATA} {
    set a [net rot_decoder [expr {[regexp {^PHASE([0-9])$} $p -> i] ? "PHASE\[$i\]" : $p}]]
    if {$a ne $p || $uses($a) != 1} {puts "joins: the decoder's $p is on $a ($uses($a) block pins), not the port $p alone"; incr bad}
}
foreach p {VDDA IREF BBIP BBIM BBQP BBQM NA NB} {
    set a [net rot_analog $p]
    if {$a ne $p || $uses($a) != 1} {puts "joins: the macro's $p is on $a ($uses($a) block pins), not the port $p alone"; incr bad}
}
foreach p {VDDA VDDD VSS IREF CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 I_DATA Q_DATA
           BBIP BBIM BBQP BBQM NA NB} {
    if {$p ni $ports(rotator)} {puts "joins: the assembly has no port $p"; incr bad}
}
puts "wrong_joins = $bad"
if {$bad} {fail "$bad joins wrong ($dir/ext/rotator.spice)"}
puts "joins: 20 control nets each join the decoder's pin and the macro's pin alone; VDDD, VSS and 19 other ports as drawn"
