* stray-pulse own check: @TITLE@
* Propagated noise by the check's own direct runs (architecture, Own checks; Propagated noise;
* design review F2, F3, F8, S1). Input: one pin pulsed with a symmetric PWL triangle from its
* quiet rail, height h (departure from the rail) and width w at half height (base 2w); the other
* inputs quiet at the levels of tests/cases/noise_classes.toml; a capacitor of the point's load
* on the output. Each entry is one point of one table pair: run 0 is the quiet run (h = 0),
* run 1 the run at (w, h, load).
* Propagated height: the output's peak departure from its quiet rail, clipped at the threshold
* departure |V_th - quiet rail| (V_th from the header's output_threshold_pct_rise for an output
* quiet low, _fall for one quiet high); a departure at the threshold means "fails: see
* noise_immunity". Propagated width: from the output's first crossing away from its rail to its
* last crossing back, at the quiet rail +- (clipped departure)/2; measured in run 1 only when the
* clipped departure is at least @DEP_FLOOR@ V, else echoed as 0 with xed = 0.
* Each run echoes its own record (h, w, tstop, last time, extreme, end value, both crossings, xed);
* a missing record fails the entry.
* Time step (design review F8, F12): tmax = max(@TMAX_FLOOR@ s, w/@TMAX_DIV@), the pulse starts
* after @T0_STEPS@ steps of tmax, tstop = start + 2w + ALLOW (2w plus a counted allowance per
* entry), so the points per run are counted and a wrong unit cannot make a run last hours.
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
let n = 0
while n <= 1
  let h = 0
  if n > 0
    let h = @H@
  end
  let w = @W@
  let tmx = w / @TMAX_DIV@
  if tmx < @TMAX_FLOOR@
    let tmx = @TMAX_FLOOR@
  end
  let t0 = @T0_STEPS@ * tmx
  let tp = t0 + w
  let t2 = t0 + 2 * w
  let tstop = t2 + @ALLOW@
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
* the departure toward the other rail, clipped at the threshold departure
  let dep = (@DIR@) * (ext - @QOUT@)
  if dep < 0
    let dep = 0
  end
  if dep > @THR_DEP@
    let dep = @THR_DEP@
  end
  let lvl = @QOUT@ + (@DIR@) * dep / 2
  let ta = 0
  let tb = 0
  let xed = 0
  if n > 0
    if dep >= @DEP_FLOOR@
      meas tran ta_m when v(@OUT@)=$&lvl @AWAY@=1
      meas tran tb_m when v(@OUT@)=$&lvl @BACK@=LAST
      let ta = ta_m
      let tb = tb_m
      let xed = 1
    end
  end
  echo "MEAS @KEY@ h_$&n $&h"
  echo "MEAS @KEY@ w_$&n $&w"
  echo "MEAS @KEY@ tstop_$&n $&tstop"
  echo "MEAS @KEY@ tend_$&n $&sp_tend"
  echo "MEAS @KEY@ ext_$&n $&ext"
  echo "MEAS @KEY@ vend_$&n $&vend"
  echo "MEAS @KEY@ ta_$&n $&ta"
  echo "MEAS @KEY@ tb_$&n $&tb"
  echo "MEAS @KEY@ xed_$&n $&xed"
  let n = n + 1
end
* @ENTRY_END@
.endc
.end
