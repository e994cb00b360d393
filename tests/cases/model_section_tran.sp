* stray-pulse test case: a21oi_1 transient for the model section
* ------------------------------------------------------------------------------------------
* model_section_tran.sp  One a21oi_1 transient printed at 15 digits
* ------------------------------------------------------------------------------------------
* MODELS and PROCESS are filled by the test.
.lib "@MODELS@" @PROCESS@
.temp 125
.include "sky130_fd_sc_hd__a21oi_1.spice"
vpwr vpwr 0 1.6
vgnd vgnd 0 0
va1 a1 0 pwl(0 0 100p 0 200p 1.6)
va2 a2 0 1.6
vb1 b1 0 0
cl y 0 5f
xdut a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_1
.control
set num_threads=1
set numdgt=15
tran 1p 600p
print v(y) i(vpwr)
.endc
.end
