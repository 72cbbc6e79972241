# Controller power at typical
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# The SDC times the counter clocks at the fastest ring. Power takes the N ring at its
# typical rate instead (code 471 at tt, 27 C: 0.74 GHz, so q1 falls every 5.42 ns).
create_clock -name q1_fall -period 5.42 [get_ports {q[1]}]
create_clock -name q11_fall -period 5554.0 [get_ports {q[11]}]
set_propagated_clock [all_clocks]

report_power -digits 4 > $::env(REPORTS_DIR)/power_typ.rpt
