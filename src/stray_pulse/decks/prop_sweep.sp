* stray-pulse prop_sweep: @TITLE@
* ------------------------------------------------------------------------------------------
* prop_sweep.sp  Propagated-noise height sweep at one load
* ------------------------------------------------------------------------------------------
* A departure under @DEP_FLOOR@ V has no crossings measured (0 0 echoed). A run whose output is
* not back by the end runs again with a window multiple four times as large.
* @RETRY_NOTE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option @OPTIONS@
.include "@NETLIST@"
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUT@ 0 1f
.control
set num_threads=1
set rndseed=@SEED@
@STATIC@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
alter cload = @LOAD@
* the heights in a vector of the entry's own name, made with no analysis plot current
destroy all
compose hs_@KEY@ values @HEIGHTS@
let nh = length(hs_@KEY@)
let hp = -1
let hf = -1
let n = 0
let nb = 0
let go = 1
while go = 1
  if n < nh
    let h = hs_@KEY@[n]
  else
    let h = (hp + hf) / 2
    let nb = nb + 1
  end
  let vp = @QUIET@ @SIGN@ h
  alter @v_@PINL@[pwl] = [ 0 @QUIET@ @T0@ @QUIET@ @TP@ $&vp @T2@ @QUIET@ ]
  let mult = 1
  let again = 1
  while again = 1
    let tsx = @T2@ + @SETTLE@ * mult
    let tnd = tsx - @TMAX@
    destroy all
    tran @TSTEP@ $&tsx 0 @TMAX@
    echo "STATUS @KEY@ $curplot"
    let sp_tend = time[length(time)-1]
    echo "TEND @KEY@ $&sp_tend"
    meas tran ext @EXTREME@ v(@OUT@)
    meas tran vend find v(@OUT@) at=$&tnd
    let dep = abs(ext - @QOUT@)
    let dc = dep
    if dc > @VTHDEP@
      let dc = @VTHDEP@
    end
    let again = 0
    if (dep >= @DEP_FLOOR@) & (abs(vend - @QOUT@) >= dc / 2) & (mult < @MAX_MULT@)
      let mult = mult * 4
      let again = 1
    end
  end
  let ta = 0
  let tb = 0
  if dep >= @DEP_FLOOR@
    let lvl = @QOUT@ @AWAY_SIGN@ dc / 2
    meas tran tx when v(@OUT@)=$&lvl @AWAY@=1
    meas tran ty when v(@OUT@)=$&lvl @BACK@=LAST
    let ta = tx
    let tb = ty
  end
  let fl = 0
  if dep >= @VTHDEP@
    let fl = 1
  end
  echo "ROW @KEY@ run $&h $&ext $&ta $&tb $&vend $&sp_tend $&fl $&mult $&tsx"
  if n < nh
    if hf < 0
      if fl = 1
        let hf = h
      else
        let hp = h
      end
    end
  else
    if fl = 1
      let hf = h
    else
      let hp = h
    end
  end
  let n = n + 1
  if n >= nh
    if (hf < 0) | (hp < 0) | (nb >= @FRONT_STEPS@)
      let go = 0
    end
  end
end
echo "MEAS @KEY@ runs $&n"
* @ENTRY_END@
.endc
.end
