# Static timing of islant_ctrl's routed design (ORFS's 6_final.odb with its extracted 6_final.spef),
# one Liberty corner loaded at a time, the constraints of flow/islant_ctrl.sdc with the clock tree
# propagated. Run by flow/run.sh for each corner; its output (OpenSTA's own report lines) is read by
# flow/report.py. Environment: ISLANT_CORNER, ISLANT_LIB, ISLANT_ODB, ISLANT_SPEF, ISLANT_SDC.
foreach v {ISLANT_CORNER ISLANT_LIB ISLANT_ODB ISLANT_SPEF ISLANT_SDC} {
  if {![info exists ::env($v)] || ![file exists $::env($v)] && $v ne "ISLANT_CORNER"} {
    puts "ERROR: report.tcl: $v is not set or names no file"
    exit 1
  }
}
read_db $::env(ISLANT_ODB)
read_liberty $::env(ISLANT_LIB)
set ::clock_tree_built 1
read_sdc $::env(ISLANT_SDC)
read_spef $::env(ISLANT_SPEF)

puts "== corner $::env(ISLANT_CORNER): [file tail $::env(ISLANT_LIB)]"
# Slacks, with the SDC's 5% derate: setup (max) and hold (min), the worst over every path, and the
# worst endpoints of each path group (clk; asynchronous for the recovery and removal checks of GO's
# clear).
foreach delay {max min} {
  puts "== slack $delay"
  report_worst_slack -$delay -digits 4
  report_checks -path_delay $delay -group_path_count 5 -format end -digits 4
}
# Arrival at each output of A, D, WE and GO, from the CLK edge through the tree and the flop: late
# (max, derated 1.05) and early (min, 0.95) paths, each edge at the port. A marker line names each
# report; the report's "Actual Delay" is the arrival.
foreach port [get_ports {A[*] D[*] WE GO}] {
  foreach rf {rise fall} {
    foreach delay {max min} {
      puts "== arrival [get_full_name $port] $rf $delay"
      report_checks -${rf}_to $port -path_delay $delay -format end -digits 4
    }
  }
}
# For the datasheet's setup and hold at the controller's input pins (not read by flow/report.py):
# the worst path from each input group, late (setup, max) and early (hold, min), against the SDC's
# input delays (at most 0.2 of the period after the edge, and not before it).
foreach group {{RST_N} {ME} {WE_I} {A_I[*]} {D_I[*]}} {
  foreach delay {max min} {
    puts "== input $group $delay"
    report_checks -from [get_ports $group] -path_delay $delay -format end -digits 4
  }
}
