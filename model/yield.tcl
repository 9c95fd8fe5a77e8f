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

# ---- one corner at a time: seeds 1..SEEDS on that corner's parameters
foreach params $argv {
    if {![file readable $params]} { fail "no parameter file $params" }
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
    set sigma [exec grep -E {^unit_sigma } $params]
    puts "---- $corner ($sigma)"
    puts $text
}
