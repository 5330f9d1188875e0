* trim.spice   stand-in lna_top, I(VDDA) rising in unequal steps
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Rin    RFIN   VSS    50
Rout   RFOUT  VSS    50
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = pwl((v(TRIM0) > 0.5 * v(VDDB))
+                            + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                            + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                            + 8 * (v(TRIM3) > 0.5 * v(VDDB)),
+      0, 2.60m,   1, 2.78m,   2, 2.97m,   3, 3.21m,
+      4, 3.44m,   5, 3.69m,   6, 3.95m,   7, 4.26m,
+      8, 4.55m,   9, 4.90m,  10, 5.24m,  11, 5.62m,
+     12, 6.05m,  13, 6.47m,  14, 6.95m,  15, 7.44m)
.ends
