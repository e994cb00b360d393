* stray-pulse test case: input level at half vdd
* ------------------------------------------------------------------------------------------
* dc_half_vdd.sp  Input level where the output crosses half vdd
* ------------------------------------------------------------------------------------------
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option reltol=1e-4
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
.control
set num_threads=1
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
destroy all
dc @SRC@ 0 @VDD@ 0.001
echo "STATUS @KEY@ $curplot"
meas dc vin_half when v(@OUT@)=@HALF@ cross=1
echo "MEAS @KEY@ vin_half $&vin_half"
* @ENTRY_END@
.endc
.end
