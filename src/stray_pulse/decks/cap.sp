* stray-pulse cap: @TITLE@
* ------------------------------------------------------------------------------------------
* cap.sp  Pin capacitance by charge over swing
* ------------------------------------------------------------------------------------------
* @RETRY_NOTE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option @OPTIONS@
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 @LOAD@
.control
set num_threads=1
set rndseed=@SEED@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
destroy all
tran @TSTEP@ @TSTOP@ 0 @TMAX@
echo "STATUS @KEY@ $curplot"
let sp_tend = time[length(time)-1]
echo "TEND @KEY@ $&sp_tend"
meas tran q_rise integ i(@SRC@) from=@T_A0@ to=@T_B0@
meas tran q_fall integ i(@SRC@) from=@T_B0@ to=@TSTOP@
meas tran v_mid find v(@OUT@) at=@T_B0@
meas tran v_end find v(@OUT@) at=@T_END@
echo "MEAS @KEY@ q_rise $&q_rise"
echo "MEAS @KEY@ q_fall $&q_fall"
echo "MEAS @KEY@ v_mid $&v_mid"
echo "MEAS @KEY@ v_end $&v_end"
* @ENTRY_END@
.endc
.end
