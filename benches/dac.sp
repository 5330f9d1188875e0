* lna_bias: output current over the 16 trim codes
* ---------------------------------------------------------------------------
* IOUT is held where the replica MB will hold it. Each code is solved as an
* operating point, and each step is the rise of IOUT from the code below.
* A code whose current is not positive gives a step of -100 %.
* ---------------------------------------------------------------------------

.param vreplica = 0.65
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0

Vdd   vddb   0    {vdd}
Vss   vss    0    0
Vb0   trim0  vss  {b0 * vdd}
Vb1   trim1  vss  {b1 * vdd}
Vb2   trim2  vss  {b2 * vdd}
Vb3   trim3  vss  {b3 * vdd}
Vout  iout   vss  {vreplica}

Xdut  vddb vss trim0 trim1 trim2 trim3 iout lna_bias

.control
set num_threads=1
set step_min = 1e9
set step_max = -1e9
set previous = 0
set first = 1
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alterparam b0 = $bit0
        alterparam b1 = $bit1
        alterparam b2 = $bit2
        alterparam b3 = $bit3
        reset
        op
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
