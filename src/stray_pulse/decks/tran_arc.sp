* stray-pulse tran_arc: @TITLE@
* One table of one arc at one side state (architecture, Decks and runs). Each entry is one
* transient: the related pin ramps up, waits for the output to settle, ramps down and waits
* again, so both output edges come from one run. The ramp is the library's driver waveform: a
* straight line whose full swing lasts slew / ((upper - lower) / 100) for the header's slew
* thresholds. tmax follows the fastest input edge (design review F12).
* @RETRY_NOTE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option @OPTIONS@
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 1f
.control
set num_threads=1
set rndseed=@SEED@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
alter cload = @LOAD@
@ALTERS@
destroy all
tran @TSTEP@ @TSTOP@ 0 @TMAX@
echo "STATUS @KEY@ $curplot"
let sp_tend = time[length(time)-1]
echo "TEND @KEY@ $&sp_tend"
meas tran v_start find v(@OUT@) at=@T_A@
meas tran v_mid find v(@OUT@) at=@T_B@
meas tran v_end find v(@OUT@) at=@T_END@
meas tran d_a trig v(@PIN@) val=@VIN_A@ rise=1 targ v(@OUT@) val=@VOUT_A@ @OUT_A@=1
meas tran s_a trig v(@OUT@) val=@VS1_A@ @OUT_A@=1 targ v(@OUT@) val=@VS2_A@ @OUT_A@=1
meas tran d_b trig v(@PIN@) val=@VIN_B@ td=@T_B@ fall=1 targ v(@OUT@) val=@VOUT_B@ td=@T_B@ @OUT_B@=1
meas tran s_b trig v(@OUT@) val=@VS1_B@ td=@T_B@ @OUT_B@=1 targ v(@OUT@) val=@VS2_B@ td=@T_B@ @OUT_B@=1
echo "MEAS @KEY@ v_start $&v_start"
echo "MEAS @KEY@ v_mid $&v_mid"
echo "MEAS @KEY@ v_end $&v_end"
echo "MEAS @KEY@ d_a $&d_a"
echo "MEAS @KEY@ s_a $&s_a"
echo "MEAS @KEY@ d_b $&d_b"
echo "MEAS @KEY@ s_b $&s_b"
* @ENTRY_END@
.endc
.end
