* stray-pulse dc_vtc: @TITLE@
* DC transfer curves (architecture, DC noise margins): for each (input, side state) the input is
* swept at @STEP@ V steps, rising and then falling, and Vout(Vin) is written for the margins.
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
