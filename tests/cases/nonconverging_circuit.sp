* stray-pulse test case: @TITLE@
* The circuit of tests/cases/nonconverging.sp for a pipe session (stray_pulse/pipe.py): no
* models, a 1 pF node n kicked to 1 V through 1 kOhm, and a behavioural current source
* i = v(ctl) * 1e-3 * v(n)^2 into n. A run that sets vctl to 1 reaches infinity in finite time
* (dv/dt = v^2 * 1e9 / s): ngspice cuts its step until 'Timestep too small' and aborts the
* transient, whatever the method; vctl at 0 settles at 1 V.
* @RETRY_NOTE@
.option reltol=1e-4
vctl ctl 0 0
vkick k 0 pwl(0 0 1n 1 2n 1)
rk k n 1k
c1 n 0 1p
b1 0 n i = v(ctl)*v(n)*v(n)*1e-3
.end
