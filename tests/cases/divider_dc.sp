* divider: a .dc sweep written as an ngspice raw file
* ------------------------------------------------------------------------------------------
* divider_dc.sp  Resistor divider sweep for the raw reader
* ------------------------------------------------------------------------------------------
vin in 0 0
r1 in out 1k
r2 out 0 3k
.control
dc vin 0 2 0.5
write divider.raw v(out)
.endc
.end
