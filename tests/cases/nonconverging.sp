* stray-pulse test case: @TITLE@
* ------------------------------------------------------------------------------------------
* nonconverging.sp  A transient that aborts for one entry
* ------------------------------------------------------------------------------------------
* GAIN=1 gives dv/dt = v^2 * 1e9 / s, which reaches infinity in finite time: ngspice cuts its
* step until 'Timestep too small' and aborts the transient, whatever the method. GAIN=0
* settles at 1 V.
* @RETRY_NOTE@
.option @OPTIONS@
vctl ctl 0 0
vkick k 0 pwl(0 0 1n 1 2n 1)
rk k n 1k
c1 n 0 1p
b1 0 n i = v(ctl)*v(n)*v(n)*1e-3
.control
set num_threads=1
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
alter vctl dc = @GAIN@
destroy all
tran @TMAX@ @TSTOP@ 0 @TMAX@
echo "STATUS @KEY@ $curplot"
let sp_tend = time[length(time)-1]
echo "TEND @KEY@ $&sp_tend"
meas tran v_end find v(n) at=@T_END@
echo "MEAS @KEY@ v_end $&v_end"
* @ENTRY_END@
.endc
.end
