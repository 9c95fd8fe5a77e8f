#--------------------------------------------------------------------------------------------------
# yield.tcl: the model over many fixed mismatch seeds
#--------------------------------------------------------------------------------------------------
# tclsh model/yield.tcl SEEDS OUT_DIR PARAMS...   (each PARAMS a model bench's params.txt)

proc fail {msg} {
    puts stderr "error: yield: $msg"
    exit 2
}

if {[llength $argv] < 3} { fail "usage: tclsh model/yield.tcl SEEDS OUT_DIR PARAMS..." }
set argv [lassign $argv seeds out]
if {![string is integer -strict $seeds] || $seeds < 1000} { fail "give at least 1000 seeds, not '$seeds'" }
foreach tool {iverilog vvp python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on this machine" }
}
file mkdir $out
set vvp [file join $out rot_model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I rtl -s rot_model_tb -o $vvp \
                model/rot_model.sv model/rot_model_tb.sv rtl/rot_decoder.sv 2>@1} text]} {
    fail "iverilog failed: $text"
}

# ---- what each corner counts: the four sigmas of its parameter file
set counted {unit_sigma sf_sigma load_sigma switch_sigma}
foreach params $argv {
    if {[catch {open $params r} channel]} { fail "no parameter file $params" }
    set text [read $channel]
    close $channel
    foreach name $counted {
        if {![regexp -line "^$name\\s+(\\S+)\\s*\$" $text - value] || ![string is double -strict $value]} {
            fail "$params gives no $name"
        }
        set sigma($params,$name) $value
    }
}

# ---- one corner at a time: seeds 1..SEEDS on that corner's parameters
set summary {}
foreach params $argv {
    set corner [file tail [file dirname $params]]
    set states [file join $out $corner.csv]
    if {[catch {exec vvp -n $vvp +params=$params +out=$states +seeds=$seeds +first_seed=1} text]
        || ![string match "*ROT_MODEL_TB done*" $text]} {
        fail "the model's bench failed at $corner: $text"
    }
    if {[catch {exec python3 -m measure.model $states --limits signoff/rotator.limits.toml 2>@1} text]} {
        fail "measure.model failed at $corner: $text"
    }
    file delete $states
    puts "---- $corner"
    foreach name $counted { puts [format "%s = %.6g" $name $sigma($params,$name)] }
    puts $text
    array unset figure
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} { set figure($name) $value }
    }
    lappend summary [list $corner $sigma($params,unit_sigma) $sigma($params,sf_sigma) $sigma($params,load_sigma) \
                         $sigma($params,switch_sigma) $figure(phase_yield_pct) $figure(amp_yield_pct) \
                         $figure(yield_pct) $figure(phase_rms_worst_deg) $figure(phase_rms_worst_seed) \
                         $figure(amp_pp_worst_db) $figure(amp_pp_worst_seed)]
}

# ---- summary: what is counted, the share meeting each row, the worst seeds
puts "---- summary, $seeds seeds a corner: sigmas counted, share of seeds meeting each row, worst seeds"
puts [format "%-8s %8s %8s %8s %8s %7s %7s %7s %17s %17s" corner "unit" "follower" "load" "switch" \
          "phase" "amp" "both" "phase_rms (seed)" "amp_pp (seed)"]
foreach row $summary {
    lassign $row corner unit sf load switch phase_pct amp_pct both_pct phase_deg phase_seed amp_db amp_seed
    puts [format "%-8s %7.3f%% %5.3f mV %7.3f%% %5.3f mV %6.1f%% %6.1f%% %6.1f%% %6.3f deg (%4d) %6.3f dB (%4d)" \
              $corner [expr {100 * $unit}] [expr {1000 * $sf}] [expr {100 * $load}] [expr {1000 * $switch}] \
              $phase_pct $amp_pct $both_pct $phase_deg $phase_seed $amp_db $amp_seed]
}
