* stray-pulse dc_vtc: @TITLE@
* ------------------------------------------------------------------------------------------
* dc_vtc.sp  DC transfer curves, rising and falling
* ------------------------------------------------------------------------------------------
* input swept at @STEP@ V steps
* @RETRY_NOTE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option @OPTIONS@
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
.control
set num_threads=1
set rndseed=@SEED@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
destroy all
dc @SRC@ @FROM@ @TO@ @SIGNED_STEP@
echo "STATUS @KEY@ $curplot"
let sp_n = length(v(@OUT@))
echo "MEAS @KEY@ points $&sp_n"
write @KEY@.raw v(@OUT@)
* @ENTRY_END@
.endc
.end
