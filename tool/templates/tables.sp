* lofty-pulse tables deck, corner @CORNER@, written by lofty-pulse tables
.lib cornerMOShv.lib mos_@PROCESS@
.temp @TEMP@

* bias sources, the PMOS side mirrored
vgate gate_nmos 0 0
egate gate_pmos 0 gate_nmos 0 -1
vdrain_nmos drain_nmos 0 0
vdrain_pmos drain_pmos 0 0
vbulk_nmos bulk_nmos 0 0
vbulk_pmos bulk_pmos 0 0

@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
@SAVES@

@SWEEPS@
quit
.endc
.end
