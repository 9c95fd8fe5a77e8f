#--------------------------------------------------------------------------------------------------
# lef.tcl: the abstract (LEF) of a drawn block
#--------------------------------------------------------------------------------------------------
# usage: tclsh layout/lef.tcl DIR CELL
#
# Magic loads DIR/CELL.mag and writes DIR/CELL.lef with `lef write CELL -hide`: a pin for each
# labelled port, on the metal that carries its label, and one obstruction a layer over the rest of
# the block (the inside hidden). Ports named VDD* are marked as power and VSS as ground. The LEF is
# then read back: its macro must be CELL, CLASS BLOCK, with a SIZE, and hold exactly the ports of
# the .mag, each with at least one rectangle. Anything missing stops the script with exit 1.

proc fail {msg} {puts stderr "lef: $msg"; exit 1}

if {[llength $argv] != 2} {fail "usage: tclsh layout/lef.tcl DIR CELL"}
lassign $argv dir cell
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {fail "'$cell' is not a cell name"}
set dir [file normalize $dir]
if {![file readable $dir/$cell.mag]} {fail "$dir/$cell.mag is missing (make layout)"}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} {fail "no ihp-sg13g2 Magic set-up under PDK_ROOT"}

# ---- the ports that the .mag labels ----
# A port label in a .mag: "flabel LAYER ... NAME" followed by "port INDEX ...".
set fh [open $dir/$cell.mag]
set lines [split [read $fh] \n]
close $fh
set ports {}
for {set i 0} {$i < [llength $lines] - 1} {incr i} {
    set l [lindex $lines $i]
    if {[regexp {^flabel\s} $l] && [regexp {^port\s} [lindex $lines [expr {$i+1}]]]} {
        lappend ports [lindex $l end]
    }
}
set ports [lsort -unique $ports]
if {[llength $ports] == 0} {fail "$cell.mag labels no port"}

# ---- Magic ----
file delete -force $dir/$cell.lef
set ms [open $dir/lef_magic.tcl w]
puts $ms "crashbackups stop
drc off
load $cell
box 0 0 0 0
foreach p [list $ports] {
    if {\[string match VDD* \$p\]} {port \$p use power} elseif {\$p eq {VSS}} {port \$p use ground}
}
lef write $cell -hide
quit -noprompt"
close $ms
set here [pwd]
cd $dir
set err ""
catch {exec magic -dnull -noconsole -rcfile $rc lef_magic.tcl < /dev/null >& lef.log} err
cd $here
if {![file readable $dir/$cell.lef] || [file size $dir/$cell.lef] == 0} {
    fail "Magic wrote no $cell.lef ($dir/lef.log) $err"
}

# ---- read it back ----
set fh [open $dir/$cell.lef]
set lef [read $fh]
close $fh
if {![regexp "MACRO $cell\\s" $lef]} {fail "$cell.lef has no MACRO $cell"}
if {![regexp {CLASS BLOCK ;} $lef]} {fail "$cell.lef is not CLASS BLOCK"}
if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> w h]} {fail "$cell.lef has no SIZE"}
set pins [regexp -all -inline -line {^\s*PIN (\S+)\s*$} $lef]
set got {}
foreach {- p} $pins {lappend got $p}
set got [lsort -unique $got]
if {$got ne $ports} {fail "$cell.lef has pins {$got}, the .mag's ports are {$ports}"}
foreach p $ports {
    if {![regexp "PIN $p\\s.*?RECT \[^;\]*;.*?END $p\\s" $lef]} {fail "$cell.lef: pin $p has no rectangle"}
}
if {![regexp {\sOBS\s} $lef]} {fail "$cell.lef has no obstruction"}
puts "lef: $cell.lef, $w x $h um, [llength $ports] pins"
