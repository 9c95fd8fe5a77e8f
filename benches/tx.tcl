#--------------------------------------------------------------------------------------------------
# tx.tcl: the whole rotator sending PRBS QPSK at eight settings
#--------------------------------------------------------------------------------------------------
set bench tx
source [file join [file dirname [info script]] transient.tcl]

# ---- timing, ns ----
# Each setting starts from an operating point taken in reset, which already holds its weights, and
# the clock stays low until release, so a short pre-roll shows a settled start (start_drift_mv).
set settings {0 16 32 48 64 80 96 112}
set release  5.0
set symbols  40
# release, the clock's 0.5 ns delay, 8 discarded and 32 sampled symbols of 1 ns, the last one's settling
set stop     [expr {$release + 0.5 + $symbols * 1.0 + 1.5}]

foreach code $settings {
    setting tx_p$code [held $code] [list ".include $prbs"] $release $stop 10p $code \
        [expr {$code == 112}] [expr {$code == 0}]
}

# ---- runs ----
foreach code $settings {
    set log(tx_p$code) [simulate tx_p$code]
}

# ---- headroom at reset ----
set margins {}
set printed {^(?:margin_\w+|load_drop_fs_v|mixer_pair_min_current_ua|xref_minus_na_v) = \S+$}
foreach code $settings {
    lappend margins {*}[regexp -all -inline -line $printed $log(tx_p$code)]
}
if {[llength $margins] != 6} { fail "the headroom table came out incomplete: $margins" }
puts [join $margins \n]

# ---- EVM, t_d, the sampling instants and the start ----
set raws {}
foreach code $settings { lappend raws [file join $dir tx_p$code tx.raw] }
dict for {name value} [measured tx {*}$raws] { puts "$name = $value" }
puts [format "preroll_ns = %.3f" $release]
