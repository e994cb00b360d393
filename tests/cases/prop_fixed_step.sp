* Test input for tests/test_verify_prop.py and tests/test_verify_noise.py: a second simulation of
* one propagated-noise point, to compare with the check's own direct run (its pipe session). The same stimulus (a symmetric PWL
* triangle from the quiet rail, height h, width w at half height, base 2w; a capacitor on the
* output), with a different analysis: a fixed maximum step of @TSTEP@ s, reltol 1e-5, the pulse
* at 50 ps and a longer window (3 ns after the pulse). The waveform is written out (wrdata) and the
* test finds the peak and the half-level crossings from the samples by its own linear
* interpolation, not by ngspice meas.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option reltol=1e-5
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 @LOAD@
.control
set num_threads=1
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
alter @@SRC@[pwl] = [ 0 @QIN@ @T0@ @QIN@ @TP@ @VP@ @T2@ @QIN@ ]
destroy all
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
echo "STATUS @KEY@ $curplot"
let sp_tend = time[length(time)-1]
echo "TEND @KEY@ $&sp_tend"
wrdata @KEY@.txt v(@OUT@)
* @ENTRY_END@
.endc
.end
