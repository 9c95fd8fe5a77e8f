#--------------------------------------------------------------------------------------------------
# model.tcl: model parameters from block runs, model against transistors
#--------------------------------------------------------------------------------------------------

set bench model
source [file join [file dirname [info script]] .. benches bench.tcl]

# ngspice in the run folder; its log must be free of errors
proc ngspice {dir deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    set text [slurp [file join $dir $log]]
    if {$status || [regexp -line -nocase {^\s*(error|fatal).*$|timestep too small|simulation\(s\) aborted} $text bad]} {
        fail "ngspice failed on $deck (see $log in the run folder)"
    }
    return $text
}

# least squares of y against the columns of rows (each row a list of regressors)
proc fit {rows ys} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach row $rows y $ys {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i] * $y}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        if {abs($a($k,$k)) < 1e-30} { fail "a fit has no solution (too few distinct points)" }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $f * $a($k,$j)}] }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - $a($i,$j) * [lindex $x $j]}] }
        lset x $i [expr {$s / $a($i,$i)}]
    }
    return $x
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what is not a number: '$text'" }
    return $text
}

# ---- where things are
set root    [pwd]
set header  [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir     [need SIGNOFF_DIR]
need PDK_ROOT
foreach f {model/blocks.sp model/rot_model.sv model/rot_model_tb.sv rtl/rot_decoder.sv rtl/rot_table.svh
           benches/static.sp spice/rot_core.sp spice/iref_source.sp spice/mixer_bb.sp} {
    if {![file readable [file join $root $f]]} { fail "$f is missing (run me from the project's root)" }
}
foreach tool {ngspice iverilog vvp python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on this machine" }
}
file mkdir $dir
set cells [slurp $netlist]

# ---- block runs at this corner
set paths ""
foreach f [list $header $netlist [file join $root spice/iref_source.sp] [file join $root spice/mixer_bb.sp]] {
    append paths ".include $f\n"
}
spill [file join $dir paths.inc] $paths
file copy -force [file join $root model/blocks.sp] [file join $dir blocks.sp]
set log [ngspice $dir blocks.sp]

foreach line [split $log "\n"] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        supplies   { lassign [lrange $words 1 2] vdda vddd }
        node_full  { set node_full [lindex $words 2] }
        full_slope { set full_slope [lindex $words 2] }
        point      { set point([lindex $words 1]) [lrange $words 2 end] }
    }
}
foreach name {vdda vddd node_full full_slope} {
    if {![info exists $name]} { fail "blocks.log has no $name" }
    number [set $name] $name
}
foreach code {1 2 4 8 12 16 24 32 40 48 56 63} {
    if {![info exists point($code)] || [llength $point($code)] != 6} { fail "blocks.log has no point at code $code" }
    foreach v $point($code) { number $v "a value at code $code" }
}

# unit current, slope and group errors at the full DAC's node
lassign $point(63) ia ib iheld vgs drop leak
set unit_current [expr {$iheld / 63.0}]
set unit_lambda  [expr {$full_slope / $iheld}]
for {set g 0} {$g < 6} {incr g} {
    set units [expr {1 << $g}]
    set group_error($g) [expr {[lindex $point($units) 2] / ($units * $unit_current) - 1.0}]
}

# switch V_GS = vt + sqrt(I / beta) over the codes it carries in use
set rows {}
set ys {}
foreach code {8 12 16 24 32 40 48 56 63} {
    lassign $point($code) ia - - vgs
    lappend rows [list 1.0 [expr {sqrt($ia)}]]
    lappend ys $vgs
}
lassign [fit $rows $ys] switch_vt root_slope
if {$root_slope <= 0} { fail "the switch's V_GS does not rise with its current" }
set switch_beta [expr {1.0 / ($root_slope * $root_slope)}]
set switch_leak [lindex $point(63) 5]
set load_r      [expr {[lindex $point(63) 4] / [lindex $point(63) 0]}]
set full_a      [lindex $point(63) 0]
set full_b      [lindex $point(63) 1]

# follower: level, gain and curvature about the middle of a load node's swing
set sf_ref_v [expr {$vdda - 0.11}]
set rows {}
set ys {}
foreach line [split [slurp [file join $dir follower.txt]] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} { continue }
    lassign $words vin vout
    number $vout "a follower output"
    set dv [expr {$vin - $sf_ref_v}]
    lappend rows [list 1.0 $dv [expr {$dv * $dv}]]
    lappend ys $vout
}
if {[llength $ys] < 20} { fail "follower.txt holds [llength $ys] points, 31 expected" }
lassign [fit $rows $ys] sf_level_v sf_gain sf_curvature

# ---- mismatch: one fixed-seed run of 64 units, 8 followers, 64 loads and 64 on-switches
if {![regexp -line {^\s*XMU0\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\s+.*)$} $cells - unit_device]} {
    fail "no unit XMU0 in the netlist's rot_dac"
}
# The load from VDDA to OIP, by its ends: the drawn block's extraction renumbers its devices.
set load_device ""
set inside 0
foreach line [split [string map {"\n+" " "} $cells] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {!$inside} {
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "rot_load"} { set inside 1 }
        continue
    }
    if {$first eq ".ends"} break
    if {[string tolower [lindex $words 4]] ne "rppd"} continue
    if {[lsort [string toupper [lrange $words 1 2]]] ne {OIP VDDA}} continue
    if {$load_device ne ""} { fail "the netlist's rot_load has two loads from VDDA to OIP" }
    set load_device [join [lrange $words 4 end] " "]
}
if {$load_device eq ""} { fail "no load from VDDA to OIP in the netlist's rot_load" }
if {![regexp -line {^\s*XMSW0\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\s+.*)$} $cells - switch_device]} {
    fail "no switch XMSW0 in the netlist's rot_switch"
}
set mismatch_header ""
foreach line [split [slurp $header] "\n"] {
    if {[regexp {^(\.lib\s+\S+corner(?:MOSlv|RES)\.lib\s+)((?:mos|res)_[a-z]+)\s*$} $line - head section]} {
        set line "$head${section}_mismatch"
    }
    append mismatch_header "$line\n"
}
foreach kind {mos res} {
    if {![regexp "\\m${kind}_\[a-z\]+_mismatch" $mismatch_header]} {
        fail "the header names no [string toupper $kind] corner to draw mismatch from"
    }
}
spill [file join $dir header_mismatch.spice] $mismatch_header

# loads and switches at a full DAC's point
set load_drop   [lindex $point(63) 4]
set load_node_v [expr {$vdda - $load_drop}]
if {$load_drop <= 0} { fail "no drop across the load at code 63" }

set deck "* units, followers, loads and switches with mismatch, generated by model/model.tcl\n"
append deck ".include header_mismatch.spice\n$paths" \
    "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\nvirs virs 0 {vdd}\nxirf virs 0 iref iref_source\n" \
    "xmir vdda 0 iref vbn vbsf rot_mirror\nvfin fin 0 [expr {$vdda - 0.11}]\nvld ld 0 $load_node_v\n"
set deck [string map [list ".include $header\n" ""] $deck]
for {set n 0} {$n < 64} {incr n} {
    append deck "vu$n du$n 0 $node_full\nxu$n du$n vbn 0 0 $unit_device\n"
}
for {set n 0} {$n < 8} {incr n} {
    append deck "xf$n vdda 0 vbsf fin fo$n rot_buffer\n"
}
# Loads and switches follow the units and followers, so that these keep their draws.
for {set n 0} {$n < 64} {incr n} {
    append deck "vl$n dl$n 0 $load_node_v\nxl$n vdda dl$n 0 $load_device\n"
}
# Each switch's source is pulled by its own sink at the full DAC's current: the V_GS that the
# model uses is read at the current that sets it.
for {set n 0} {$n < 64} {incr n} {
    append deck "xs$n ld vddd ns$n 0 $switch_device\nis$n ns$n 0 $full_a\n"
}
append deck ".control\nset num_threads=1\nop\n"
for {set n 0} {$n < 64} {incr n} { append deck "echo \"unit $n \$&i(vu$n)\"\n" }
for {set n 0} {$n < 8} {incr n} { append deck "echo \"follower $n \$&v(fo$n)\"\n" }
for {set n 0} {$n < 64} {incr n} { append deck "echo \"load $n \$&i(vl$n)\"\n" }
for {set n 0} {$n < 64} {incr n} { append deck "echo \"switch $n \$&v(ns$n)\"\n" }
append deck "quit\n.endc\n.end\n"
spill [file join $dir mismatch.sp] $deck
set log [ngspice $dir mismatch.sp]
set units {}
set levels {}
set loads {}
set switches {}
foreach line [split $log "\n"] {
    if {[regexp {^unit \d+ (\S+)$} $line - i]} { lappend units [expr {-[number $i "a unit current"]}] }
    if {[regexp {^follower \d+ (\S+)$} $line - v]} { lappend levels [number $v "a follower level"] }
    if {[regexp {^load \d+ (\S+)$} $line - i]} {
        if {[number $i "a load current"] <= 0} { fail "a load carries no current ($i A)" }
        lappend loads [expr {$load_drop / $i}]
    }
    if {[regexp {^switch \d+ (\S+)$} $line - v]} { lappend switches [expr {$vddd - [number $v "a switch source"]}] }
}
if {[llength $units] != 64 || [llength $levels] != 8 || [llength $loads] != 64 || [llength $switches] != 64} {
    fail "mismatch.log holds [llength $units] units, [llength $levels] followers, [llength $loads] loads\
          and [llength $switches] switches"
}

proc sigma {xs} {
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ([llength $xs] - 1))}]]
}
lassign [sigma $units] unit_mean unit_sd
set unit_sigma [expr {$unit_sd / $unit_mean}]
lassign [sigma $levels] - sf_sigma
lassign [sigma $loads] load_mean load_sd
set load_sigma [expr {$load_sd / $load_mean}]
lassign [sigma $switches] - switch_sigma

# ---- parameter file
set params [list vdda $vdda vddd $vddd unit_current $unit_current dac_node_v $node_full unit_lambda $unit_lambda]
for {set g 0} {$g < 6} {incr g} { lappend params group_error_$g $group_error($g) }
lappend params switch_vt $switch_vt switch_beta $switch_beta switch_leak $switch_leak load_r $load_r \
    sf_ref_v $sf_ref_v sf_level_v $sf_level_v sf_gain $sf_gain sf_curvature $sf_curvature \
    unit_sigma $unit_sigma sf_sigma $sf_sigma load_sigma $load_sigma switch_sigma $switch_sigma
set text "# rot_model parameters from the block runs at this corner, written by model/model.tcl\n"
foreach {name value} $params { append text [format "%-14s %.9g\n" $name $value] }
spill [file join $dir params.txt] $text

# ---- transistors: the static sweep on the netlist as simulated
set static [slurp [file join $root benches/static.sp]]
if {[regexp -line -nocase {^\.subckt\s+rot_core\s} $cells]} {
    regsub -line {^\.include \$ROOT/spice/rot_core\.sp\s*$} $static "" static
}
set static [string map [list {$ROOT} $root] $static]
spill [file join $dir static.sp] ".include $header\n.include $netlist\n$static"
ngspice $dir static.sp

# ---- the model over the same states, driven by the decoder's RTL
set vvp [file join $dir rot_model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I [file join $root rtl] -s rot_model_tb -o $vvp \
                [file join $root model/rot_model.sv] [file join $root model/rot_model_tb.sv] \
                [file join $root rtl/rot_decoder.sv] 2>@1} out]} {
    fail "iverilog failed: $out"
}
if {[catch {exec vvp -n $vvp +params=[file join $dir params.txt] +out=[file join $dir model.csv] +seeds=0} out]} {
    fail "the model's bench failed: $out"
}
if {![string match "*ROT_MODEL_TB done*" $out]} { fail "the model's bench did not finish: $out" }

# ---- figures
foreach name {unit_current unit_lambda switch_vt switch_beta switch_leak load_r sf_level_v sf_gain
              sf_curvature unit_sigma sf_sigma load_sigma switch_sigma full_a full_b} {
    puts [format "param_%s = %.6g" $name [set $name]]
}
for {set g 0} {$g < 6} {incr g} { puts [format "param_group_error_%d = %.6g" $g $group_error($g)] }
if {[catch {exec python3 -m measure.model [file join $dir static.raw] [file join $dir model.csv] 2>@1} out]} {
    fail "measure.model failed: $out"
}
puts $out
