# Sirdop controller: library power of the routed controller at two Liberty views, for flow/run.sh.
#   leak: ff, 100 C, 1.95 V  (the kit's fast-hot view: the registers' leakage beside the analog PD current)
#   typ : tt, 25 C, 1.80 V   (the controller's power beside the analog power; vectorless, the
#                             timer's default activity on inputs, the clock from its period)
# Reads the flow's final database, SDC and extracted parasitics; writes one report that
# run.sh parses. Environment: RESULTS_DIR, LEAK_LIB, TYP_LIB, POWER_RPT.
define_corners leak typ
read_liberty -corner leak $::env(LEAK_LIB)
read_liberty -corner typ $::env(TYP_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
if { ![file exists $::env(RESULTS_DIR)/6_final.spef] } {
  error "no extracted parasitics: $::env(RESULTS_DIR)/6_final.spef"
}
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set rpt $::env(POWER_RPT)
file delete -force $rpt
foreach corner {leak typ} {
  set f [open $rpt a]
  puts $f "Corner: $corner"
  close $f
  report_power -corner $corner >> $rpt
}
