set corner $::env(QCTL_CORNER)
set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]

# only this corner's Liberty is loaded, so that no clock latency mixes two corners
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libraries $corner]
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(QCTL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $corner setup_ns [format %.4f [sta::worst_slack -max]]"
puts "corner $corner hold_ns [format %.4f [sta::worst_slack -min]]"

# cells that drive the output ports
foreach port [get_ports {q[*] refused}] {
    set name [get_full_name $port]
    foreach pin [get_pins -of_objects [get_nets $name]] {
        if {[get_property $pin direction] == "output"} {
            set cell [get_cells -of_objects $pin]
            puts "driver $name [get_property $cell ref_name] [get_full_name $cell]"
        }
    }
}
