# sign-off figures of the routed logic at one liberty corner:
# openroad -exit flow/report.tcl, with LIBERTY, RESULTS, SDC, CORNER and REPORT set
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"

# slack in seconds, with the sdc's 5% derate
puts $report "setup_slack_ns [sta::worst_slack_cmd max]"
puts $report "hold_slack_ns [sta::worst_slack_cmd min]"

# cells and area, leaving out fill, tap and decap
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} { continue }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts $report "cells $cells"
puts $report "area_um2 $area"

# power during a search of the high band's 2440 mhz: refclk at 32 mhz, pre at
# 152.5 mhz, en, band, win and tgt static, every other net toggling on 10% of cycles
create_clock -name pre -period 6.557 [get_ports pre]
set_propagated_clock [all_clocks]
set_power_activity -global -activity 0.1
set_power_activity -input_ports [get_ports {en band win tgt*}] -activity 0
set power [sta::design_power [sta::cmd_scene]]
puts $report "power_w [lindex $power 3]"
close $report
