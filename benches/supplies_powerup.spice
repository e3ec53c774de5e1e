* supplies and references from a 1 us supply ramp, with iref and vref present from the start
vsupply vpwr 0 pwl(0 0 1u {vdd})
iiref vpwr reference_current {iref}
riref vpwr reference_current 1g
ciref reference_current 0 2p
xiref_clamp reference_current vpwr sky130_fd_pr__diode_pd2nw_05v5 area=1e-10 perim=40e-6 $ the pin's diode to vdd, 10 x 10 um
vvref vref_source 0 {vref}
rvref vref_source reference_voltage 50
cvref reference_voltage 0 10p
