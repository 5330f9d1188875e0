* startup.sp   lna_bias start-up from a 1 us supply ramp, codes 0 and 15
* ---------------------------------------------------------------------------
* Each code is first solved as an operating point with the loop's nodes set
* near their running values. The transient then ramps VDDB from 0 and
* settle_us is the time after which IOUT stays within 5 % of that operating
* point, or the whole window where it never gets there. branch_pct is the
* start-up branch current at the end of the window as a share of I_REF.
* Replicas of the weak PMOS stack, the kick device and MN1 sit on the DUT's
* own node voltages to read those currents; their sizes must equal the
* schematic's (tests/test_lna_bias.py holds them). vdd comes from the
* header that the sign-off or nargen.study.runner puts in front.
* ---------------------------------------------------------------------------

.param vreplica = 0.65
.param bits = 0

Vdd   vddb   0    DC {vdd} PWL(0 0 1u {vdd})
Vss   vss    0    0
Etrim trim   vss  vddb vss {bits}
Vout  iout   vss  {vreplica}

Xdut  vddb vss trim trim trim trim iout lna_bias

.nodeset v(xdut.n1)=0.65 v(xdut.n2)=0.55

* The operating point ends in gmin stepping anyway, and a 100 ns step
* resolves the settling of about 1 us on the RC extraction in a seventh of
* the time of 10 ns.
.option noopiter

* start-up branch replicas
Eweak  rweak  0   xdut.kick 0 1
Vweak  vddb   rw_top 0
Xweak0 rw1    0 rw_top vddb sg13_lv_pmos w=0.8u l=20u ng=1
Xweak1 rw2    0 rw1    vddb sg13_lv_pmos w=0.8u l=20u ng=1
Xweak2 rw3    0 rw2    vddb sg13_lv_pmos w=0.8u l=20u ng=1
Xweak3 rw4    0 rw3    vddb sg13_lv_pmos w=0.8u l=20u ng=1
Xweak4 rw5    0 rw4    vddb sg13_lv_pmos w=0.8u l=20u ng=1
Xweak5 rweak  0 rw5    vddb sg13_lv_pmos w=0.8u l=20u ng=1
Ekg    rkg    0   xdut.kick 0 1
Ekd    rkd_s  0   xdut.n2 0 1
Vkick  rkd_s  rkd 0
Xkick  rkd rkg 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Eref   rref_s 0   xdut.n1 0 1
Vref   rref_s rref 0
Xref0  rref rref 0 0 sg13_lv_nmos w=4u l=2u ng=1
Xref1  rref rref 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
set num_threads=1
set settle_worst = 0
set branch_worst = 0
foreach bit 0 1
  alterparam bits = $bit
  reset
  op
  set target = $&i(vout)
  tran 100n 30u
  let code = 15 * $bit
  let error = abs(i(vout) / $target - 1)
  let last = length(error) - 1
  let settle = 30
  if error[last] < 0.05
    meas tran leave when error=0.05 cross=last
    let settle = leave * 1e6
  end
  if $target <= 0
    let settle = 30
  end
  let branch = 100 * (i(vweak)[last] + i(vkick)[last]) / i(vref)[last]
  let target_ua = $target * 1e6
  echo code $&code settle_us $&settle branch_pct $&branch target_ua $&target_ua
  if settle > $settle_worst
    set settle_worst = $&settle
  end
  if branch > $branch_worst
    set branch_worst = $&branch
  end
end
echo settle_us = $settle_worst
echo branch_pct = $branch_worst
.endc

.end
