.subckt intcap plate_p plate_n vss
* 16.3 um square at 1.5 fF/um2 gives 400 fF, so one reference step is I0*T/C = 25 mV
xcp plate_p vss cap_cmim w=16.3u l=16.3u
xcn plate_n vss cap_cmim w=16.3u l=16.3u
.ends
