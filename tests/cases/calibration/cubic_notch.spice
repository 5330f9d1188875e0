* cubic_notch.spice   stand-in lna_top, memoryless cubic into a series LC notch
.param a1 = 4
.param a3 = -150
.param lnotch = 2n
.param cnotch = 0.4596p
.param rnotch = 5
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Rin    RFIN   VSS    50
Bcubic drive  VSS    V = {a1} * v(RFIN, VSS)
+                      + {a3} * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
Rout   drive  RFOUT  50
* the notch takes down one side's IM3 product more than its tone
Lnotch RFOUT  notch1 {lnotch}
Cnotch notch1 notch2 {cnotch}
Rnotch notch2 VSS    {rnotch}
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = 2.6m + 0.32m * ((v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB)))
.ends
