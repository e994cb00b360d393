* stray-pulse test case: @TITLE@
* ------------------------------------------------------------------------------------------
* nonconverging_circuit.sp  Pipe circuit of the aborting transient
* ------------------------------------------------------------------------------------------
* vctl at 1 gives dv/dt = v^2 * 1e9 / s, which reaches infinity in finite time: ngspice cuts
* its step until 'Timestep too small' and aborts the transient, whatever the method. vctl at
* 0 settles at 1 V.
* @RETRY_NOTE@
.option reltol=1e-4
vctl ctl 0 0
vkick k 0 pwl(0 0 1n 1 2n 1)
rk k n 1k
c1 n 0 1p
b1 0 n i = v(ctl)*v(n)*v(n)*1e-3
.end
