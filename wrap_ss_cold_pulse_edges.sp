* wrapper pulse_edges at ss_cold
.include /work/runs/common/header_ss_cold.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include /work/main/circuits/pulsegen.spice
.include /work/main/benches/pulse_edges.sp
.end
