# lna_ctrl figures at one corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

proc figure {name value format} {
    if {![string is double -strict $value] || abs($value) > 1e20} {
        error "$name has no value ($value)"
    }
    puts [format "%s = $format" $name $value]
}

# load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LNA_CTRL_SDC)
# Read the parasitics again, because OpenSTA times a port load that was set after them wrongly.
read_spef $results/6_final.spef

# slack
figure flow_setup_slack_${corner}_ns [worst_slack -max] %.3f
figure flow_hold_slack_${corner}_ns [worst_slack -min] %.3f

# clock gate
set gates [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *]
if {[llength $gates] != 1} { error "expected one sg13g2_lgcp_1, found [llength $gates]" }
set gclk [get_pins -of_objects $gates -filter "direction == output"]
set gated [llength [get_fanout -from $gclk -endpoints_only -flat]]
# A constant enable would leave the gate's own check without a path.
set enable [get_property [get_pins -of_objects $gates -filter "name == GATE"] slack_max]
if {![string is double -strict $enable] || $enable > 1e20} { error "the clock gate's enable is not timed" }

# sleep activity
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports {RST_N GAIN_REQ}] -activity 0 -duty 1
# OpenSTA's duty estimate through the registers leaves the gate's enable high, so its output
# is set still: asleep, gate_en is low and the gate is shut.
set_power_activity -pins $gclk -activity 0 -duty 0
set toggling 0
foreach pin [all_registers -clock_pins] {
    if {[lindex [get_property $pin activity] 0] > 0} { incr toggling }
}

# sleep current
set library [lindex [get_libs *] 0]
set volts [sta::OperatingConditions_voltage [sta::LibertyLibrary_default_operating_conditions $library]]
set watts [lindex [sta::design_power [sta::cmd_scene]] 3]
figure flow_sleep_ua_$corner [expr {$watts / $volts * 1e6}] %.2f

# Corner-free figures come from the slow session alone.
if {$corner eq "slow"} {
    figure flow_clock_gates [llength $gates] %d
    figure flow_gated_flops $gated %d
    figure flow_sleep_clocked_flops $toggling %d

    # area and cells
    # Fill cells have no signal pin and are left out. The kit has no tap cells, and no decap is placed.
    set block [ord::get_db_block]
    set micron [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set logic 0
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} { set logic 1 }
        }
        if {!$logic} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
    figure flow_cells $cells %d
    figure flow_area_um2 $area %.1f

    # routing and antennas
    set metrics [open $::env(FLOW_LOGS)/5_2_route.json]
    set text [read $metrics]
    close $metrics
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> violations]} {
        error "5_2_route.json has no detailedroute__route__drc_errors"
    }
    figure flow_drc_violations $violations %d
    figure flow_antenna_violations [check_antennas] %d
}
