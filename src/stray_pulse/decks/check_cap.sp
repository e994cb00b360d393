* stray-pulse own check: @TITLE@
* ------------------------------------------------------------------------------------------
* check_cap.sp  Own check's pin capacitance on a slow ramp
* ------------------------------------------------------------------------------------------
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option reltol=1e-4
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 @LOAD@
.control
set num_threads=1
set rndseed=1
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
destroy all
tran @TMAX@ @TSTOP@ 0 @TMAX@
echo "STATUS @KEY@ $curplot"
let sp_tend = time[length(time)-1]
echo "TEND @KEY@ $&sp_tend"
meas tran q_rise integ i(@SRC@) from=@T_A0@ to=@T_B0@
meas tran q_fall integ i(@SRC@) from=@T_B0@ to=@TSTOP@
echo "MEAS @KEY@ q_rise $&q_rise"
echo "MEAS @KEY@ q_fall $&q_fall"
* @ENTRY_END@
.endc
.end
