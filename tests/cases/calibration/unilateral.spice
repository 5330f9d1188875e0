* unilateral.spice   stand-in lna_top, transconductor between series L and C
.param lin = 1e-15
.param cin = 1u
.param rin = 40
.param cgate = 1e-18
.param gm = 40m
.param gout = 5m
.param lout = 1e-15
.param cout = 1u
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Lin    RFIN   in1    {lin}
Cin    in1    gate   {cin}
Rin    gate   VSS    {rin}
Cgate  gate   VSS    {cgate}
Gm     drain  VSS    gate   VSS   {gm}
* a negative gout is a negative resistance, which drives mu under 1
Gout   drain  VSS    drain  VSS   {gout}
Cout   drain  out1   {cout}
Lout   out1   RFOUT  {lout}
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = 2.6m + 0.32m * ((v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB)))
.ends
