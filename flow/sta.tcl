# trim_dec: slack of the routed decoder at one corner, with a 5% derate

set corner $::env(FLOW_CORNER)
set work $::env(FLOW_WORK)
set kit $::env(PDK_ROOT)/sky130A

# corners of config.mk, slow with the kit's maximum RC and fast with its minimum
set views {
  slow {sky130_fd_sc_hd__ss_100C_1v60.lib max}
  fast {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
}
lassign [dict get $views $corner] liberty rc

read_liberty $kit/libs.ref/sky130_fd_sc_hd/lib/$liberty
read_db $work/results/sky130hd/trim_dec/base/6_final.odb
read_sdc flow/trim_dec.sdc

# routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $kit/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $work/sta_$corner.rpt
check_setup -verbose > $report
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 \
  -fields {slew capacitance} -digits 4 >> $report
