* stray-pulse own check circuit: @TITLE@
* Noise immunity by the check's own runs (architecture, Own checks; Noise immunity; design review
* R8, R11): the circuit of one ngspice pipe session of the own checks (check_immunity.py), loaded
* once with its models. The other inputs' sources hold the levels of tests/cases/noise_classes.toml
* and the related pin's source its quiet rail; each transient sets the related pin's waveform, a
* symmetric PWL triangle from its quiet rail (height h = departure from the rail, width w at half
* height, base 2w), and the load capacitor with `alter`, then prints the output's extreme, its last
* value and the input's extreme. `ngspice -p circuit.sp < commands.sp` in the run folder repeats
* a session by hand.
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
* the output and the pulsed input are the only nodes read
.save @SAVE@
.end
