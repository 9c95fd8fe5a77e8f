#--------------------------------------------------------------------------------------------------
# tx.tcl: the whole rotator sending PRBS QPSK at eight settings
#--------------------------------------------------------------------------------------------------
# One ngspice run of benches/tx.sp a setting, each in its own folder with its own setting.inc,
# because the co-simulated decoder runs once a process.

set bench tx
source [file join [file dirname [info script]] bench.tcl]

# a failure stops the runs still going
proc on_fail {} {
    foreach channel [array names ::running] {
        catch {exec kill {*}[pid $channel]}
    }
}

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

# ---- timing, ns ----
set settings {0 16 32 48 64 80 96 112}
set budget   100.0
set preroll  [expr {$budget + 1.0}]
set symbols  40
set change   10.0
# release, the clock's 0.5 ns delay, 8 discarded and 32 sampled symbols of 1 ns, the last one's settling
set stop     [expr {$preroll + 0.5 + $symbols * 1.0 + 1.5}]
# Three runs at once: signoff starts the four corners' tx benches together on the machine's cores.
set parallel 3

# ---- what every run shares ----
# The core as simulated: the netlist's own rot_core (drawn and extracted) when it holds one, else the
# schematic level. The switch gates' 50 % crossings give t_d: in the drawn core's flat extracted
# netlist the switch block's net G0 is xsw_g0, in the schematic xsw.g0.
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

proc setting {name phase data release stop tag fullscale reference extra} {
    set lines [list "* $name: written by benches/tx.tcl for this run only" $::shared {*}$phase {*}$data]
    lappend lines [format ".param release = %.4fn" $release] \
        ".control" \
        "set tag = $tag" \
        [format "set stop = %.3fn" $stop] \
        "set fullscale = $fullscale" \
        "set reference = $reference" \
        "set gate = $::gate" \
        "set extra = \"$extra\"" \
        ".endc"
    file mkdir [file join $::dir $name]
    spill [file join $::dir $name setting.inc] "[join $lines \n]\n"
}

# The weight change: release at 4 ns with code 16 (WA = 0, WB = 63), symbol (1,1) held; the code moves
# to 112 (WA = 63, WB = 0) on the falling edge at 10 ns. The decoder takes a code on every fourth edge
# from the first after release (4.5, 8.5, 12.5 ns) and shows it four edges later, so the new weights
# leave it at the edge of 16.5 ns.
set weights_at 16.5
setting settle [stepped 16 112 $change] {"vidata i_data_src 0 {vddd}" "vqdata q_data_src 0 {vddd}"} \
    4.0 146.0 112 0 0 vbn
# The settings, each from an operating point in reset, released on a falling edge after a pre-roll
# longer than the weight-settling budget, so the runs need not wait for the weight change's.
foreach code $settings {
    setting tx_p$code [held $code] [list ".include $prbs"] $preroll $stop $code \
        [expr {$code == 112}] [expr {$code == 0}] ""
}

# ---- runs, a fixed number at once ----
proc start {name} {
    cd [file join $::dir $name]
    set channel [open |[list ngspice -b $::deck 2>@1] r]
    cd $::root
    fconfigure $channel -blocking 0
    set ::running($channel) $name
    set ::log($name) ""
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    set name $::running($channel)
    append ::log($name) [read $channel]
    if {![eof $channel]} return
    # a blocking close waits for ngspice and reports its exit status
    fconfigure $channel -blocking 1
    set code [catch {close $channel} status]
    unset ::running($channel)
    set path [file join $::dir $name tx.log]
    spill $path $::log($name)
    set bad {(?im)^\s*(error|fatal)\y.*$|timestep too small|simulation\(s\) aborted|already run}
    if {[regexp $bad $::log($name) hit]} {
        fail "ngspice failed in $name: [string trim $hit] (see $path)"
    }
    if {$code} { fail "ngspice failed in $name: $status (see $path)" }
    launch
}

proc launch {} {
    while {[llength $::queue] && [array size ::running] < $::parallel} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    }
    if {![array size ::running]} { set ::finished 1 }
}

set queue settle
foreach code $settings { lappend queue tx_p$code }
launch
vwait finished

# ---- weight settling ----
set raw [file join $dir settle tx.raw]
if {[catch {exec python3 -m measure.settle $raw --change-ns $weights_at 2>@stderr} out]} {
    fail "measure.settle failed"
}
if {![regexp -line {^weight_settle_ns = (\S+)$} $out -> settle] ||
    ![regexp -line {^vbn_dip_mv = (\S+)$} $out -> dip]} {
    fail "measure.settle printed no settling figures: $out"
}
if {$settle > $budget} {
    fail [format "the weight change settles in %.1f ns, over the %.0f ns budget that the %.0f ns\
        pre-roll assumes" $settle $budget $preroll]
}
puts [format "weight_settle_ns = %.3f" $settle]
puts [format "vbn_dip_mv = %.3f" $dip]
puts [format "preroll_ns = %.3f" $preroll]

# ---- headroom at reset ----
set margins {}
set printed {^(?:margin_\w+|load_drop_fs_v|mixer_pair_min_current_ua|xref_minus_na_v) = \S+$}
foreach code $settings {
    lappend margins {*}[regexp -all -inline -line $printed $log(tx_p$code)]
}
if {[llength $margins] != 6} { fail "the headroom table came out incomplete: $margins" }
puts [join $margins \n]

# ---- EVM, t_d and the sampling instants ----
set raws {}
foreach code $settings { lappend raws [file join $dir tx_p$code tx.raw] }
if {[catch {exec python3 -m measure.tx {*}$raws 2>@stderr} out]} { fail "measure.tx failed" }
puts $out
