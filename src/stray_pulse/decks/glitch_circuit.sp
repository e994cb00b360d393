* stray-pulse glitch_circuit: @TITLE@
* ------------------------------------------------------------------------------------------
* glitch_circuit.sp  Triangle pulse on one input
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
* load set by each run with alter
cload @OUT@ 0 1f
* output only
.save v(@OUT@)
.end
