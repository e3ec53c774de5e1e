set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {dc_bench model_fit} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]
set volts_list {0.6 1.2}
set osdi [file join $root build model kautrim.osdi]
if {![file readable $osdi]} {
    error "model_trim: no compiled model at $osdi"
}

# model from block runs
lassign [kautrim::model::fit_word] gain codes
set session [kautrim::dcbench::open_session]
set parameters [kautrim::model::fit $session $gain $codes $volts_list]
{*}$session close
puts "model parameters: $parameters"

# the macro's search on the model
set target [kautrim::model::middle_target $parameters]
set found [kautrim::model::trim $parameters $target]
puts [format "model trim at %.4f uA: gain %d, cell codes %s, normalised %s" [expr {$target * 1e6}] \
    [dict get $found gain] [dict get $found raw] [dict get $found codes]]

# every code before and after trim
set words [dict create \
    raw [kautrim::trim_search::encode 16 [lrepeat 15 8]] \
    trim [kautrim::trim_search::encode [dict get $found gain] [dict get $found codes]]]
set worst [dict create raw_inl 0.0 raw_dnl 0.0 trim_inl 0.0 trim_dnl 0.0]
dict for {name word} $words {
    foreach volts $volts_list {
        set currents [kautrim::model::sweep $folder $osdi $parameters $word $volts $supply]
        set inl [lindex [kautrim::linearity::endpoint_inl $currents] 0]
        set dnl [lindex [kautrim::linearity::dnl $currents] 0]
        puts [format "model %s word at %s V: inl %.4f dnl %.4f LSB" $name $volts $inl $dnl]
        dict set worst ${name}_inl [expr {max([dict get $worst ${name}_inl], abs($inl))}]
        dict set worst ${name}_dnl [expr {max([dict get $worst ${name}_dnl], abs($dnl))}]
    }
}
puts "model_trim_err = [dict get $found error]"

# a rejected word has no INL after trim to judge, so the run fails rather than print one
if {[dict get $found error]} {
    puts stderr "model_trim: the search on the model ended at an end code or clamped a cell, so the word is rejected"
    exit 1
}
puts [format "model_inl_raw_lsb = %.4f" [dict get $worst raw_inl]]
puts [format "model_inl_trim_lsb = %.4f" [dict get $worst trim_inl]]
puts [format "model_dnl_trim_lsb = %.4f" [dict get $worst trim_dnl]]
