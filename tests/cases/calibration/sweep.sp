* sweep.sp   I(VDDA) of a stand-in lna_top at each of the 16 codes
Vdda   vdda   0      {vdd}
Vddb   vddb   0      {vdd}
Vss    vss    0      0
Vtrim0 trim0  vss    0
Vtrim1 trim1  vss    0
Vtrim2 trim2  vss    0
Vtrim3 trim3  vss    0
Rin    rfin   0      50
Rout   rfout  0      50

Xdut   rfin   rfout  vdda  vddb  vss  trim0 trim1 trim2 trim3 lna_top

.control
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vtrim0 dc = $b0 * @vddb[dc]
        alter vtrim1 dc = $b1 * @vddb[dc]
        alter vtrim2 dc = $b2 * @vddb[dc]
        alter vtrim3 dc = $b3 * @vddb[dc]
        op
        let id1_ma = -i(vdda) * 1e3
        echo sweep $b3$b2$b1$b0 $&id1_ma
      end
    end
  end
end
.endc

.end
