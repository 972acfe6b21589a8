* wrapper pulse_edges at ff_hot
.include /work/runs/common/header_ff_hot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include /work/main/circuits/pulsegen.spice
.include /work/main/benches/pulse_edges.sp
.end
