* stray-pulse test case: one propagated-noise point, fixed step
* ------------------------------------------------------------------------------------------
* prop_fixed_step.sp  Second simulation of one triangle-pulse point
* ------------------------------------------------------------------------------------------
* Unlike the tool's runs: a fixed step, reltol 1e-5 and a 3 ns window after the pulse. The test
* reads the wrdata samples itself, not ngspice meas.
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
