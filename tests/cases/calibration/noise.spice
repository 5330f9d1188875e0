* noise.spice   stand-in lna_top, shunt R_B ahead of a noiseless gain
.param rb = 500
.param lser = 1e-15
.param cser = 1u
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Lser   RFIN   mid    {lser}
Cser   mid    gate   {cser}
Rb     gate   VSS    {rb}
Egain  drive  VSS    gate   VSS   10
Rout   drive  RFOUT  50     noisy=0
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = 2.6m + 0.32m * ((v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB)))
.ends
