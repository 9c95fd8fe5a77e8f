#--------------------------------------------------------------------------------------------------
# plots.tcl: the datasheet's plots from a sign-off run
#--------------------------------------------------------------------------------------------------
# tclsh doc/plots.tcl SPEC_DIR OUT_DIR   (SPEC_DIR: build/signoff/rotator/spec of a whole run)

proc fail {msg} {
    puts stderr "error: plots: $msg"
    exit 2
}

proc spill {path text} {
    if {[catch {open $path w} fh]} { fail "cannot write $path" }
    puts -nonewline $fh $text
    close $fh
}

proc need_file {path} {
    if {![file readable $path]} { fail "no $path (run the whole sign-off first)" }
    return $path
}

# ngspice loads a raw file and writes the named expressions as columns
proc raw_columns {raw out lets names} {
    set deck "* plots: columns of [file tail $raw]\n.control\nset num_threads=1\nset wr_singlescale\n"
    append deck "load [file normalize $raw]\n$lets\nwrdata [file normalize $out] $names\nquit\n.endc\n.end\n"
    set cir [file rootname $out].cir
    spill $cir $deck
    if {[catch {exec ngspice -b $cir >& [file rootname $out].log}] || ![file exists $out]} {
        fail "ngspice could not read $raw (see [file rootname $out].log)"
    }
}

# gnuplot's warnings go to stderr; an error ends it with a non-zero status
proc gnuplot {script png} {
    file delete $png
    if {[catch {exec -ignorestderr gnuplot << "set output '$png'\n$script"} text] || ![file size $png]} {
        fail "gnuplot did not draw [file tail $png]: $text"
    }
}

if {[llength $argv] != 2} { fail "usage: tclsh doc/plots.tcl SPEC_DIR OUT_DIR" }
lassign $argv spec out
foreach tool {ngspice gnuplot python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on this machine" }
}
file mkdir $out
set work [file join [file dirname $spec] plots]
file mkdir $work
set style {
set terminal pngcairo size 640,380 font "sans,9" linewidth 1.2
set termoption noenhanced
set grid lc rgb "#dddddd"
set key top right box opaque
}

# ---- phase error and level against code, extracted core and model, tt
set codes [file join $work codes.txt]
if {[catch {exec python3 -m measure.model [need_file $spec/model/tt/static.raw] \
                [need_file $spec/model/tt/model.csv] --per-code $codes} text]} {
    fail "measure.model: $text"
}
gnuplot "$style
set terminal pngcairo size 640,520 font \"sans,9\" linewidth 1.2 noenhanced
stats '$codes' using 5 nooutput name 'T'
stats '$codes' using 6 nooutput name 'M'
set multiplot layout 2,1
set key top left horizontal
set xrange \[0:127\]
set yrange \[-0.6:0.6\]
set ylabel 'phase error (deg)'
set title 'Phase error and level against code, tt, pair (1,1)/(-1,-1)'
plot '$codes' every 2 using 1:3 with linespoints pt 7 ps 0.4 title 'extracted core', \
     '' every 2 using 1:4 with lines lw 1.5 title 'model'
set title ''
set xlabel 'phase code'
set ylabel 'level about its mean (dB)'
set yrange \[-0.2:0.2\]
plot '$codes' every 2 using 1:(\$5 - T_mean) with linespoints pt 7 ps 0.4 title 'extracted core', \
     '' every 2 using 1:(\$6 - M_mean) with lines lw 1.5 title 'model'
unset multiplot
" [file join $out phase_amplitude.png]

# ---- bandwidth at the slow corners, NA to the mixer gates
set curves {}
foreach corner {ss_cold ss_hot} {
    set txt [file join $work ac_$corner.txt]
    raw_columns [need_file $spec/ac/$corner/ac_a.raw] $txt "let gain = db(vi)" gain
    lappend curves "'$txt' using 1:(\$2 - dc_$corner) with lines title '$corner'"
    append stats "stats '$txt' every ::0::0 using 2 nooutput name 'S_$corner'\ndc_$corner = S_${corner}_max\n"
}
gnuplot "$style
$stats
set title 'Current at NA to the I mixer gates, extracted core, normalised to 1 MHz'
set logscale x
set xrange \[1e7:2e10\]
set yrange \[-12:2\]
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set format x '%.0s%c'
plot -3 with lines dt 3 lc rgb '#888888' title '-3 dB', [join $curves {, }]
" [file join $out bandwidth.png]

# ---- transition waveform, tt, setting 16
set wave [file join $work wave.txt]
raw_columns [need_file $spec/tx/tt/tx_p16/tx.raw] $wave "let vi_mv = 1000 * vi\nlet vq_mv = 1000 * vq\nlet clk_v = clk" \
    "vi_mv vq_mv clk_v"
gnuplot "$style
set title 'Mixer-gate voltages through symbol changes, tt, phase code 16'
set xlabel 'time (ns)'
set ylabel 'differential voltage (mV)'
set xrange \[29:39\]
plot '$wave' using (\$1 * 1e9):2 with lines title 'vI', '' using (\$1 * 1e9):3 with lines title 'vQ', \
     '' using (\$1 * 1e9):(\$4 * 100 - 250) with lines lc rgb '#aaaaaa' title 'CLK (scaled)'
" [file join $out transition.png]

# ---- constellation of the tx bench, tt, eight settings
set points [file join $work constellation.txt]
set raws [lsort -dictionary [glob -nocomplain $spec/tx/tt/tx_p*/tx.raw]]
if {[llength $raws] != 8} { fail "the tx bench at tt left [llength $raws] setting raws, 8 expected" }
if {[catch {exec python3 -m measure.tx {*}$raws --samples $points} text]} { fail "measure.tx: $text" }
gnuplot "$style
set terminal pngcairo size 480,480 font \"sans,9\" linewidth 1.2 noenhanced
set title 'Samples of the tx bench, tt, eight phase settings'
set size square
set xlabel 'vI (mV)'
set ylabel 'vQ (mV)'
set key off
plot '$points' using (1000 * \$2):(1000 * \$3) with points pt 7 ps 0.35 lc rgb '#1f5fa0', \
     '' using (1000 * \$4):(1000 * \$5) with points pt 6 ps 1.2 lc rgb '#c03030'
" [file join $out constellation.png]
# ---- phase updates, tt: the full change and the worst single step
set curves {}
foreach run {full step} title {"16 to 112" "5 to 6"} {
    set txt [file join $work update_$run.txt]
    raw_columns [need_file $spec/update/tt/$run/tx.raw] $txt \
        "let mag_mv = 1000 * sqrt(vi * vi + vq * vq)\nlet vbn_mv = 1000 * vbn" "mag_mv vbn_mv"
    lappend curves "'$txt' using (\$1 * 1e9):2 with lines title '|vI + j vQ|, $title'"
    lappend curves "'$txt' using (\$1 * 1e9):(\$3 - 300) with lines dt 2 title 'VBN - 300 mV, $title'"
}
gnuplot "$style
set title 'Phase updates with the symbol held, tt'
set xlabel 'time (ns)'
set ylabel 'mV'
set xrange \[10:146\]
plot [join $curves {, }]
" [file join $out update.png]
puts "plots written to $out: phase_amplitude.png bandwidth.png transition.png constellation.png update.png"
