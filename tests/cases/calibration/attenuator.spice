* attenuator.spice   stand-in lna_top, resistive pi between the ports
.param rshunt1 = 120
.param rseries = 40
.param rshunt2 = 300
.subckt lna_top RFIN RFOUT VDDA VDDB VSS TRIM0 TRIM1 TRIM2 TRIM3
Ra     RFIN   VSS    {rshunt1}
Rb     RFIN   RFOUT  {rseries}
Rc     RFOUT  VSS    {rshunt2}
Rbias  VDDB   VSS    10k
Bdrain VDDA   VSS    I = 2.6m + 0.32m * ((v(TRIM0) > 0.5 * v(VDDB))
+                      + 2 * (v(TRIM1) > 0.5 * v(VDDB))
+                      + 4 * (v(TRIM2) > 0.5 * v(VDDB))
+                      + 8 * (v(TRIM3) > 0.5 * v(VDDB)))
.ends
