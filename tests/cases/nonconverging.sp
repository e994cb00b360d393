* stray-pulse test case: @TITLE@
* A transient that aborts for one entry (design review F6). No models: a 1 pF node n, kicked to
* 1 V through 1 kOhm, with a behavioural current source i = GAIN * 1e-3 * v(n)^2 into n. GAIN=0
* settles at 1 V; GAIN=1 is dv/dt = v^2 * 1e9 / s, which reaches infinity in finite time: ngspice
* cuts its step until 'Timestep too small' and aborts the transient, whatever the method.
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
