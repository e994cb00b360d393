* stray-pulse own check: @TITLE@
* Noise immunity by the check's own runs (architecture, Own checks; Noise immunity): one input
* pulsed with a symmetric PWL triangle from its quiet rail (height h = departure from the rail,
* width w at half height, base 2w), the other inputs quiet at the levels of
* tests/cases/noise_classes.toml, a capacitor on the output. Each entry is one search:
* run 0 is the quiet run (h = 0 at width W0), which must pass; runs 1..STEPS bisect on an
* integer k between LO and HI, the run's height and width being functions of k set per entry, so
* the same loop serves a height search (k * vdd/1024), a width search (geometric in k) and a
* single run at a given height. A run fails when the output departs past the threshold at any
* time. Each run echoes its own record (k, h, w, tstop, last time, extreme, end value, verdict);
* a missing record fails the entry.
* Time step (design review F8, F12): tmax = max(@TMAX_FLOOR@ s, w/@TMAX_DIV@), the pulse starts
* after @T0_STEPS@ steps of tmax, tstop = start + 2w + ALLOW * w, so the points per run are
* counted and a wrong unit cannot make a run last hours.
* @RETRY_NOTE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option @OPTIONS@
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 @LOAD0@
.control
set num_threads=1
set rndseed=@SEED@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
@ALTERS@
let lo = @LO@
let hi = @HI@
let n = 0
while n <= @STEPS@
  if n = 0
    let k = 0
    let h = 0
    let w = @W0@
  else
    let k = floor((lo + hi) / 2)
    let h = @H_OF_K@
    let w = @W_OF_K@
  end
  let tmx = w / @TMAX_DIV@
  if tmx < @TMAX_FLOOR@
    let tmx = @TMAX_FLOOR@
  end
  let t0 = @T0_STEPS@ * tmx
  let tp = t0 + w
  let t2 = t0 + 2 * w
  let tstop = t2 + @ALLOW@ * w
  let vq = @QIN@
  let vp = @QIN@ + (@SIGN@) * h
  alter @@SRC@[pwl] = [ 0 $&vq $&t0 $&vq $&tp $&vp $&t2 $&vq ]
  destroy all
  tran $&tmx $&tstop 0 $&tmx
  echo "STATUS @KEY@ $curplot"
  let sp_tend = time[length(time)-1]
  echo "TEND @KEY@ $&sp_tend"
  meas tran ext @EXT@ v(@OUT@)
  let vend = v(@OUT@)[length(time)-1]
  let fl = 0
  if ext @FAIL_OP@ @THR@
    let fl = 1
  end
  echo "MEAS @KEY@ k_$&n $&k"
  echo "MEAS @KEY@ h_$&n $&h"
  echo "MEAS @KEY@ w_$&n $&w"
  echo "MEAS @KEY@ tstop_$&n $&tstop"
  echo "MEAS @KEY@ tend_$&n $&sp_tend"
  echo "MEAS @KEY@ ext_$&n $&ext"
  echo "MEAS @KEY@ vend_$&n $&vend"
  echo "MEAS @KEY@ fail_$&n $&fl"
  if n > 0
    if fl = 1
      let hi = k
    else
      let lo = k
    end
  end
  let n = n + 1
end
* @ENTRY_END@
.endc
.end
