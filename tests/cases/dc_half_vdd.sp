* Test input for tests/test_verify_noise.py: a second, independent calculation of the input level
* at which the cell's output crosses 50% of vdd, by a .dc sweep of the pulsed input at 1 mV steps
* with the side inputs at their quiet levels. A very wide triangular pulse fails at this level
* (VL) or at vdd minus it (VH).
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
