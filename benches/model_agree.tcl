set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {macro_deck model_fit ngspice_tester} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]
set volts_list {0.6 1.2}
set settle 1e-6
set long_settle 3e-6

# one word for both sides, the one the model is fitted at
lassign [kautrim::model::fit_word] gain codes
set word [kautrim::trim_search::encode $gain $codes]
puts "word $word ([kautrim::trim_search::word_hex $word])"

set session [kautrim::dcbench::open_session]
set parameters [kautrim::model::fit $session $gain $codes $volts_list]
{*}$session close
puts "model parameters: $parameters"

# the compiled model over every code
set osdi [file join $root build model kautrim.osdi]
if {![file readable $osdi]} {
    error "model_agree: no compiled model at $osdi"
}
set boundary [kautrim::model::boundary_codes]
set model_inl {}
foreach volts $volts_list {
    set currents [kautrim::model::sweep $folder $osdi $parameters $word $volts $supply]
    puts [format "model at %s V: inl %.4f dnl %.4f LSB" $volts \
        [lindex [kautrim::linearity::endpoint_inl $currents] 0] [lindex [kautrim::linearity::dnl $currents] 0]]
    lappend model_inl [kautrim::model::boundary_inl $boundary [lmap code $boundary {lindex $currents $code}]]
}

# transistors: the whole macro, the word through FUSE, code by code
set deck [kautrim::macro::write_deck "model agreement on the whole macro"]
set long_steps [expr {[llength $boundary] / 2 + 1}]
set stop [expr {2.75e-6 + [llength $volts_list] * (([llength $boundary] - $long_steps) * $settle + $long_steps * $long_settle) + 2e-6}]
set tester [kautrim::ngspice_tester::create $deck -stop $stop -supply $supply]
{*}$tester save i(vload)
{*}$tester apply_fuse $word
{*}$tester send "alter rload 100"
set transistor_inl {}
set previous 0
foreach volts $volts_list {
    {*}$tester send "alter vload dc = $volts"
    set currents [kautrim::macro::code_currents $tester $supply $boundary $settle $long_settle $previous]
    lappend transistor_inl [kautrim::model::boundary_inl $boundary $currents]
    set previous [lindex $boundary end]
}
{*}$tester close

set worst 0.0
foreach volts $volts_list model $model_inl transistors $transistor_inl {
    puts "boundary inl at $volts V, model:       [join [lmap value $model {format %.3f $value}]]"
    puts "boundary inl at $volts V, transistors: [join [lmap value $transistors {format %.3f $value}]]"
    set worst [expr {max($worst, [kautrim::model::largest_difference $model $transistors])}]
}
puts [format "boundary_error_lsb = %.4f" $worst]
