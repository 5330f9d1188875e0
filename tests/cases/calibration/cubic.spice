* cubic.spice   stand-in lna_top, memoryless cubic between matched ports
.param a1 = 4
.param a3 = -150
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Rin    RFIN   VSS    50
Bcubic drive  VSS    V = {a1} * v(RFIN, VSS)
+                      + {a3} * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
Rout   drive  RFOUT  50
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = 2.6m + 0.32m * ((v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB)))
.ends
