set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {dc_bench model_fit} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]
set volts_list {0.6 1.2}

# one word for both sides, the one the model is fitted at
lassign [kautrim::model::fit_word] gain codes
set word [kautrim::trim_search::encode $gain $codes]
puts "word $word ([kautrim::trim_search::word_hex $word])"

# transistors: the core of the same sample on dc points, the word on its trim pins and each
# boundary code steered as the logic decodes it, read at the output. The fit's own segment
# currents are not summed here, or the comparison would hold by construction
set session [kautrim::dcbench::open_session]
set parameters [kautrim::model::fit $session $gain $codes $volts_list]
puts "model parameters: $parameters"
set boundary [kautrim::model::boundary_codes]
set transistor_inl {}
foreach volts $volts_list {
    set currents [kautrim::dcbench::code_currents $session $gain $codes $volts $boundary]
    lappend transistor_inl [kautrim::model::boundary_inl $boundary $currents]
}
{*}$session close

# the compiled model over every code
set osdi [file join $root build model kautrim.osdi]
if {![file readable $osdi]} {
    error "model_agree: no compiled model at $osdi"
}
set model_inl {}
foreach volts $volts_list {
    set currents [kautrim::model::sweep $folder $osdi $parameters $word $volts $supply]
    puts [format "model at %s V: inl %.4f dnl %.4f LSB" $volts \
        [lindex [kautrim::linearity::endpoint_inl $currents] 0] [lindex [kautrim::linearity::dnl $currents] 0]]
    lappend model_inl [kautrim::model::boundary_inl $boundary [lmap code $boundary {lindex $currents $code}]]
}

set worst 0.0
foreach volts $volts_list model $model_inl transistors $transistor_inl {
    puts "boundary inl at $volts V, model:       [join [lmap value $model {format %.3f $value}]]"
    puts "boundary inl at $volts V, transistors: [join [lmap value $transistors {format %.3f $value}]]"
    set worst [expr {max($worst, [kautrim::model::largest_difference $model $transistors])}]
}
# six digits, because on dc points the two sides can agree to the fourth
puts [format "boundary_error_lsb = %.6f" $worst]
