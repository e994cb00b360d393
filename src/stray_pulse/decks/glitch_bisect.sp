* stray-pulse glitch_bisect: @TITLE@
* Noise immunity of one table (architecture, Noise immunity): a symmetric PWL triangle on the
* related pin from its quiet rail, height h (departure from the rail) and width w at half height
* (base 2w); the other inputs quiet at their preconditioned levels. A run fails when the output
* departs past the header's output threshold at any time. Heights lie on the grid k * vdd / 1024;
* each entry bisects k inside the deck, from a bracket its neighbours give where one exists
* (lo: a height that passed, hi: one that failed; 1025 stands for "above the rails"). The first
* entry of each load column runs h = 0 alone: the quiet output must sit on its rail (F5).
* Every run echoes a ROW record (k, the output's extreme, its value at the end, the last time
* point), read back and replayed by immunity.py.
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
* neighbour results, declared before any analysis so that they outlive `destroy all`
@DECLARE@
* @ENTRY_BEGIN@
echo "ENTRY @KEY@"
alter cload = @LOAD@
@BRACKET@
let n = 0
while ((hi - lo > 1) | (n = 0)) & (n < @MAXRUNS@)
  if hi - lo > 1
    let k = floor((lo + hi) / 2)
  else
    if hi <= 1024
      let k = hi
    else
      let k = lo
    end
  end
  let vp = @QUIET@ @SIGN@ k * @VDD@ / 1024
  alter @v_@PINL@[pwl] = [ 0 @QUIET@ @T0@ @QUIET@ @TP@ $&vp @T2@ @QUIET@ ]
  destroy all
  tran @TSTEP@ @TSTOP@ 0 @TMAX@
  echo "STATUS @KEY@ $curplot"
  let sp_tend = time[length(time)-1]
  echo "TEND @KEY@ $&sp_tend"
  meas tran ext @EXTREME@ v(@OUT@)
  meas tran vend find v(@OUT@) at=@T_END@
  echo "ROW @KEY@ run $&k $&ext $&vend $&sp_tend"
  if ext @FAILS@ @VTH@
    let hi = k
    if k <= lo
      let lo = 0
    end
  else
    let lo = k
    if k >= hi
      let hi = 1025
    end
  end
  let n = n + 1
end
echo "MEAS @KEY@ k_lo $&lo"
echo "MEAS @KEY@ k_hi $&hi"
echo "MEAS @KEY@ runs $&n"
@STORE@
* @ENTRY_END@
.endc
.end
