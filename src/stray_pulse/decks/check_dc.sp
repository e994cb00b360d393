* stray-pulse own check: @TITLE@
* ------------------------------------------------------------------------------------------
* check_dc.sp  Own check's DC transfer curves
* ------------------------------------------------------------------------------------------
* each input alone, 0 to vdd in @STEP@ V steps
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option reltol=1e-6 vntol=1e-7
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
.control
set num_threads=1
set rndseed=1
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@LEVELS@
destroy all
dc @SRC@ 0 @VDD@ @STEP@
echo "STATUS @KEY@ $curplot"
let sp_n = length(v(@OUT@))
echo "MEAS @KEY@ points $&sp_n"
write @KEY@.raw v(@OUT@)
* @ENTRY_END@
.endc
.end
