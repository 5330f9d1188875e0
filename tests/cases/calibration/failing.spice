* failing.spice   stand-in lna_top whose operating point fails at one code
.param fail_code = 7
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Rin    RFIN   VSS    50
Rout   RFOUT  VSS    50
Rbias  VDDB   VSS    10k
Bcode  code   VSS    V = (v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB))
Bdrain VDDA   VSS    I = 2.6m + 0.32m * v(code)
* KCL at knot reads v = 1 + v^2 at the failing code, which has no root
Rknot  knot   VSS    1k
Bknot  VSS    knot   I = (abs(v(code) - {fail_code}) < 0.5) * 1m
+                      * (1 + v(knot) * v(knot))
.ends
