* stray-pulse tran_circuit: @TITLE@
* NLDM runs of one cell (architecture, NLDM; Decks and runs): the circuit of the cell's ngspice
* sessions in pipe mode (stray_pulse/pipe.py), loaded once with its models per worker and kept
* across the pins, side states, grid points and refinement passes of its tables. Each run is a
* block of commands: the load and the input sources set with `alter` (the side inputs on their
* state's rails, the related pin a straight ramp, the library's driver waveform), then one `tran`
* from the DC operating point that ends once the output lies within 1% of vdd of its final rail
* (`stop when`), then the `meas` lines of the delay and the slew. One run per output edge: the
* input's rising ramp from the state with the pin low, its falling ramp from the state with the
* pin high. tmax follows the fastest edge of the entry (design review F12). The blocks are
* written to commands.sp in the run folder: `ngspice -p circuit.sp < commands.sp` repeats a
* session by hand. No .save here: each run sets the vectors it reads.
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
.end
