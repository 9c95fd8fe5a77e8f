#--------------------------------------------------------------------------------------------------
# transient.tcl: what the tx and update benches share
#--------------------------------------------------------------------------------------------------
# A bench sets ::bench before it sources this file. Each run of benches/tx.sp gets its own folder
# with its own setting.inc, because the co-simulated decoder runs once a process.

source [file join [file dirname [info script]] bench.tcl]

set root    [pwd]
set header  [file normalize [need SIGNOFF_HEADER]]
set netlist [file normalize [need SIGNOFF_NETLIST]]
set dir     [file normalize [need SIGNOFF_DIR]]
set cells   [file join [need PDK_ROOT] ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
set deck    [file join $root benches/tx.sp]
set vvp     [file join $root build/cosim/rot_decoder.vvp]
set prbs    [file join $root benches/stimulus/prbs.inc]
foreach need [list $vvp [file join $root spice/rot_decoder_cosim.inc]] {
    if {![file readable $need]} { fail "$need is missing: run `make cosim` (and `make rtl`)" }
}
foreach need [list $deck $prbs $cells $header $netlist] {
    if {![file readable $need]} { fail "$need is missing" }
}

# ---- the core as simulated ----
# The netlist's own rot_core (drawn and extracted) when it holds one, else the schematic level. The
# switch gates' 50 % crossings give t_d: in the drawn core's flat extracted netlist the switch
# block's net G0 is xsw_g0, in the schematic xsw.g0.
set text [string tolower [slurp $netlist]]
set core ".include [file join $root spice/rot_core.sp]"
set gate xdut.xcore.xsw.g
if {[regexp -lineanchor -indices {^\.subckt\s+rot_core\M} $text start]} {
    if {![regexp -lineanchor -indices -start [lindex $start 1] {^\s*\.ends} $text end]} {
        fail "the netlist's rot_core has no .ends"
    }
    if {![regexp {\mxsw_g0\M} [string range $text [lindex $start 0] [lindex $end 0]]]} {
        fail "the netlist's rot_core has no switch gate net xsw_g0"
    }
    set core "* rot_core: the extracted one in the netlist above"
    set gate xdut.xcore.xsw_g
}
unset text

# CLK to S of the co-simulated decoder: the kit's flop (sg13g2_dfrbpq_1) takes 0.16 to 0.18 ns from CLK
# to Q at tt with the drivers' load (the synthesised decoder's transistor-level run), so the RTL's
# outputs leave 150 ps after the clock and the bridges add their 30 ps edge; t_d is then measured.
set shared [join [list \
    ".include $header" \
    ".include $netlist" \
    $core \
    ".include $cells" \
    ".model rot_decoder_vvp d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=150p)"] \n]

# ---- one run's include ----
proc level {code bit} {
    return [expr {($code >> $bit) & 1 ? "{vddd}" : 0}]
}

proc held {code} {
    set lines {}
    for {set b 0} {$b < 7} {incr b} {
        lappend lines "vph$b phase${b}_src 0 [level $code $b]"
    }
    return $lines
}

proc stepped {from to at} {
    set lines {}
    for {set b 0} {$b < 7} {incr b} {
        set a [level $from $b]
        set z [level $to $b]
        lappend lines [format "vph%d phase%d_src 0 pwl(0 %s %.4fn %s %.4fn %s)" \
                           $b $b $a $at $a [expr {$at + 0.03}] $z]
    }
    return $lines
}

# release: RST_N rises on this falling clock edge, and the clock's first rise follows 0.5 ns later;
# the clock gives PULSES rising edges, or runs to the end where PULSES is 0
proc setting {name phase data release stop step tag fullscale reference {pulses 0}} {
    set lines [list "* $name: written by benches/$::bench.tcl for this run only" $::shared {*}$phase {*}$data]
    lappend lines [format ".param release = %.4fn" $release] [format ".param clkn = %d" $pulses] \
        ".control" \
        "set tag = $tag" \
        [format "set stop = %.3fn" $stop] \
        "set step = $step" \
        "set fullscale = $fullscale" \
        "set reference = $reference" \
        "set gate = $::gate" \
        ".endc"
    file mkdir [file join $::dir $name]
    spill [file join $::dir $name setting.inc] "[join $lines \n]\n"
}

# ---- runs, one at a time ----
# signoff keeps every core busy with one run a worker, so a bench never starts a second process.
proc simulate {name} {
    set folder [file join $::dir $name]
    set path [file join $folder tx.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b '$::deck' > tx.log 2>&1"} err]
    set log [expr {[file exists $path] ? [slurp $path] : ""}]
    set hit [ngspice_fault $log]
    if {$hit ne ""} { fail "ngspice failed in $name: $hit (see $path)" }
    if {$status} { fail "ngspice failed in $name: $err (see $path)" }
    return $log
}

# a measure module's figures as a dict, every line `name = number`
proc measured {module args} {
    if {[catch {exec python3 -m measure.$module {*}$args 2>@stderr} out]} {
        fail "measure.$module failed"
    }
    set figures {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "measure.$module printed a line that is no figure: $line"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} { fail "measure.$module printed no figure" }
    return $figures
}
