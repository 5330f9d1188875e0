* dac.sp   lna_bias output current over trim codes
* ---------------------------------------------------------------------------
* vdd comes from the header that the sign-off or nargen.study.runner puts
* in front of this deck. A code whose current is not positive gives a step
* of -100 %.
* ---------------------------------------------------------------------------

.param vreplica = 0.65

* Each operating point ends in gmin stepping anyway, so the plain Newton
* attempt before it is skipped, which halves the time of a run.
.option noopiter

Vdd   vddb   0    {vdd}
Vss   vss    0    0
Vb0   trim0  vss  0
Vb1   trim1  vss  0
Vb2   trim2  vss  0
Vb3   trim3  vss  0
Vout  iout   vss  {vreplica}

Xdut  vddb vss trim0 trim1 trim2 trim3 iout lna_bias

.control
set num_threads=1
set step_min = 1e9
set step_max = -1e9
set previous = 0
set first = 1
let high = 0

* codes set by alter on the trim sources, one die for all 16
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let level = $bit0 * high
        alter vb0 dc = $&level
        let level = $bit1 * high
        alter vb1 dc = $&level
        let level = $bit2 * high
        alter vb2 dc = $&level
        let level = $bit3 * high
        alter vb3 dc = $&level
        op
        let high = v(vddb)
        let current = i(vout) * 1e6
        echo code $bit3$bit2$bit1$bit0 iout_ua $&current
        if $first = 0
          let step = -100
          if $previous > 0
            let step = 100 * (current / $previous - 1)
          end
          if step < $step_min
            set step_min = $&step
          end
          if step > $step_max
            set step_max = $&step
          end
        end
        set first = 0
        set previous = $&current
      end
    end
  end
end
echo step_min_pct = $step_min
echo step_max_pct = $step_max
.endc

.end
