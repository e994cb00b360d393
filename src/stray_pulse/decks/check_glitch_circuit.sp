* stray-pulse own check circuit: @TITLE@
* ------------------------------------------------------------------------------------------
* check_glitch_circuit.sp  Own check's triangle-pulse circuit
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
cload @OUT@ 0 @LOAD0@
* output and pulsed input only
.save @SAVE@
.end
