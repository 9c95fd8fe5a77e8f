#--------------------------------------------------------------------------------------------------
# loop: loop gain of the bias mirror, broken at the reference's gate
#--------------------------------------------------------------------------------------------------
# A command bench, run by signoff once per corner from the project's root:
#
#   tclsh benches/loop.tcl
#
# It reads rot_mirror out of $SIGNOFF_NETLIST as simulated at this corner, writes a renamed copy with
# the reference device's gate (the device whose drain is XREF and whose gate is VBN) on a node of its
# own, and builds an .ac deck of the whole rot_analog around it: IREF fed by the PMOS mirror fixture,
# the core at code 0 (state 3 of the decoder's table) so the switched units load VBN. A 1 GH inductor
# closes the break at DC; a 1 F capacitor injects the test signal at the gate. The loop gain is
# T = -v(VBN)/v(gate), both on the gate's side of the inductor.
#
# Prints phase_margin_deg (180 + phase of T where |T| falls through 1; the least if it does so more
# than once), unity_gain_mhz and loop_gain_dc_db (at 10 Hz). Exits non-zero, with the reason, when
# ngspice fails, the cell or the device is not found, or |T| never falls through 1.

proc fail {msg} {
    puts stderr "error: loop: $msg"
    exit 2
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run me through signoff, or set it by hand)"
    }
    return $::env($name)
}

proc slurp {path} {
    if {[catch {open $path r} fh]} { fail "cannot read $path" }
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    if {[catch {open $path w} fh]} { fail "cannot write $path" }
    puts -nonewline $fh $text
    close $fh
}

# SPICE lines with their continuations joined
proc joined_lines {text} {
    set out {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string index $line 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir [need SIGNOFF_DIR]
foreach name {SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP} { need $name }
foreach f [list spice/rot_core.sp spice/rot_analog.sp spice/mixer_bb.sp spice/iref_source.sp \
           benches/stimulus/states.inc] {
    if {![file readable [file join $root $f]]} { fail "$f is missing (run me from the project's root)" }
}

# The one subcircuit NAME of a netlist's text, renamed NAME_loop, as a list of joined lines
proc copy_subckt {text name where} {
    set body {}
    set inside 0
    set found 0
    foreach line [joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
                set inside 1
                incr found
                lappend body ".subckt ${name}_loop [lrange $words 2 end]"
            }
        } elseif {$first eq ".ends"} {
            lappend body ".ends ${name}_loop"
            set inside 0
        } else {
            lappend body $line
        }
    }
    if {$found != 1} { fail "$where holds [expr {$found ? $found : "no"}] subcircuit $name (want one)" }
    if {$inside} { fail "$name in $where has no .ends" }
    return $body
}

# ---- the mirror as simulated, with the reference's gate on its own node ----
set netlist_text [slurp $netlist]
set body [copy_subckt $netlist_text rot_mirror $netlist]

# the reference device: a MOS instance with drain XREF and gate VBN
set refs {}
for {set i 0} {$i < [llength $body]} {incr i} {
    set words [regexp -all -inline {\S+} [lindex $body $i]]
    if {[string toupper [string index [lindex $words 0] 0]] ni {X M}} continue
    if {[string toupper [lindex $words 1]] eq "XREF" && [string toupper [lindex $words 2]] eq "VBN"} {
        lappend refs $i
    }
}
if {[llength $refs] != 1} {
    fail "rot_mirror has [llength $refs] devices with drain XREF and gate VBN (want the one reference device)"
}
set i [lindex $refs 0]
set words [regexp -all -inline {\S+} [lindex $body $i]]
set refname [lindex $words 0]
lset words 2 LOOPG
lset body $i [join $words " "]
# the break, inside the copy: the inductor closes the loop at DC, the capacitor injects at the gate
set body [linsert $body end-1 \
    "* loop break (bench only): VBN -> 1 GH -> LOOPG, the reference's gate; 1 F from the ac source" \
    "lbreak VBN LOOPG 1G" \
    "cinject LOOPG LOOPI 1" \
    "vinject LOOPI 0 dc 0 ac 1"]

# ---- rot_analog with that copy in place of its mirror ----
set analog {}
set swapped 0
foreach line [copy_subckt [slurp [file join $root spice/rot_analog.sp]] rot_analog spice/rot_analog.sp] {
    set words [regexp -all -inline {\S+} $line]
    if {[string index [lindex $words 0] 0] ne "." && [string tolower [lindex $words end]] eq "rot_mirror"} {
        lset words end rot_mirror_loop
        set line [join $words " "]
        incr swapped
    }
    lappend analog $line
}
if {$swapped != 1} { fail "spice/rot_analog.sp instantiates rot_mirror $swapped times (want once)" }

# ---- the deck ----
# The core as simulated: the netlist's own rot_core (drawn and extracted) when it holds one, else the
# schematic level from spice/, as signoff does for a plain deck.
set core_inc ".include $root/spice/rot_core.sp"
if {[regexp -nocase -line {^\.subckt\s+rot_core\s} $netlist_text]} {
    set core_inc "* rot_core: the extracted one in the netlist above"
}
file mkdir $dir
spill [file join $dir mirror_loop.sp] "[join $body \n]\n[join $analog \n]\n"
set deck [join [list \
    "* loop: the bias mirror's loop gain, generated by benches/loop.tcl for this run only" \
    ".include $header" \
    ".include $netlist" \
    $core_inc \
    ".include $root/spice/mixer_bb.sp" \
    ".include $root/spice/iref_source.sp" \
    ".include $root/benches/stimulus/states.inc" \
    ".include [file join $dir mirror_loop.sp]" \
    "vdda vdda 0 {vdd}" \
    "vddd vddd 0 {vddd}" \
    "vddm vddm 0 {vdd}" \
    "* the reference current's source, a PMOS mirror on its own pin at vdd" \
    "virs virs 0 {vdd}" \
    "xirf virs 0 iref iref_source" \
    "* code 0, symbol (1,1): both DACs at 45 LSB, their units' gates on VBN" \
    "vstate state 0 3" \
    "xdut vdda vddd 0 iref da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5" \
    "+ s0 s1 s2 s3 s4 s5 s6 s7 bbip bbim bbqp bbqm na nb rot_analog_loop" \
    "xmixi vddm 0 bbip bbim mixer_bb" \
    "xmixq vddm 0 bbqp bbqm mixer_bb" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "echo \"loop_op_vbn = \$&v(xdut.vbn)\"" \
    "ac dec 40 10 10e9" \
    "let t = -v(xdut.vbn) / v(xdut.xmir.loopg)" \
    "let tdb = db(t)" \
    "let tph = 180 / pi * cph(t)" \
    "wrdata loop_gain.txt tdb tph" \
    ".endc" \
    ".end"] \n]
spill [file join $dir loop.sp] "$deck\n"

# ---- run ----
set log [file join $dir loop.log]
file delete -force [file join $dir loop_gain.txt]
set rc [catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b loop.sp > loop.log 2>&1"} err]
set text [expr {[file exists $log] ? [slurp $log] : ""}]
if {$rc} { fail "ngspice failed ($err), see $log" }
foreach pattern {{(?im)^\s*(error|fatal)\b.*$} {(?i)timestep too small} {(?i)simulation\(s\) aborted} \
                 {(?i)transient op}} {
    if {[regexp $pattern $text hit]} { fail "ngspice: [string trim $hit] (see $log)" }
}
if {![regexp {loop_op_vbn = (\S+)} $text -> vbn] || ![string is double -strict $vbn]} {
    fail "no operating point, see $log"
}

# ---- the figures ----
set freq {}; set mag {}; set ph {}
set data [file join $dir loop_gain.txt]
if {![file exists $data]} { fail "ngspice wrote no loop_gain.txt, see $log" }
foreach line [split [slurp $data] "\n"] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    if {[llength $w] != 4} { fail "loop_gain.txt: a line of [llength $w] columns: $line" }
    foreach v $w {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            fail "loop_gain.txt: not a finite number: $line"
        }
    }
    lassign $w f db f2 deg
    if {$f != $f2} { fail "loop_gain.txt: the two columns' frequencies differ: $line" }
    lappend freq $f; lappend mag $db; lappend ph $deg
}
set n [llength $freq]
if {$n < 40} { fail "loop_gain.txt holds $n points" }
if {[lindex $mag 0] <= 0} { fail "the loop gain is below 1 at [lindex $freq 0] Hz ([lindex $mag 0] dB)" }

# unity crossings from above, interpolated in log frequency
set pm {}
for {set k 1} {$k < $n} {incr k} {
    set m0 [lindex $mag [expr {$k - 1}]]; set m1 [lindex $mag $k]
    if {$m0 > 0 && $m1 <= 0} {
        set a [expr {$m0 / ($m0 - $m1)}]
        set f0 [lindex $freq [expr {$k - 1}]]; set f1 [lindex $freq $k]
        set fu [expr {exp(log($f0) + $a * (log($f1) - log($f0)))}]
        set p [expr {[lindex $ph [expr {$k - 1}]] + $a * ([lindex $ph $k] - [lindex $ph [expr {$k - 1}]])}]
        lappend pm [list [expr {180.0 + $p}] $fu]
    }
}
if {[llength $pm] == 0} { fail "|T| never falls through 1 between [lindex $freq 0] Hz and [lindex $freq end] Hz" }
lassign [lindex [lsort -real -index 0 $pm] 0] margin fu
puts "loop: broken at the gate of $refname"
puts [format "phase_margin_deg = %.3f" $margin]
puts [format "unity_gain_mhz = %.4f" [expr {$fu / 1e6}]]
puts [format "loop_gain_dc_db = %.3f" [lindex $mag 0]]
puts "unity_crossings = [llength $pm]"
