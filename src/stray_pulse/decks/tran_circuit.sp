* stray-pulse tran_circuit: @TITLE@
* ------------------------------------------------------------------------------------------
* tran_circuit.sp  NLDM circuit of one cell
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
* load set by each run with alter; no .save, each run sets the vectors it reads
cload @OUT@ 0 1f
.end
