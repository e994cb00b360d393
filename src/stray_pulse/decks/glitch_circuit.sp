* stray-pulse glitch_circuit: @TITLE@
* Noise immunity of one table (architecture, Noise immunity; design review R8, R11): the circuit
* of one ngspice session in pipe mode (stray_pulse/pipe.py), loaded once with its models. The
* related pin's source is set by each run: a symmetric PWL triangle from its quiet rail, height h
* (departure from the rail) and width w at half height (base 2w); the other inputs' sources sit
* at their preconditioned levels; the load capacitor is set by each run with `alter`. Each run is
* a block of commands (destroy all, alter, tran, print) written to commands.sp in the run folder:
* `ngspice -p circuit.sp < commands.sp` repeats a session by hand.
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
* only the output is read: the other node voltages are not kept
.save v(@OUT@)
.end
