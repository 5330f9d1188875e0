* bias_mirror: output current for a 167 uA input
* ---------------------------------------------------------------------------
* IIN is pulled by the test current as the NMOS copy of lna_bias pulls it.
* IOUT is held one V_GS above VSS, where the replica MB will sit.
* ---------------------------------------------------------------------------

.param iunit = 167u
.param vreplica = 0.65

Vdd   vdd  0    {vdd}
Vss   vss  0    0
Iin   iin  vss  {iunit}
Vout  iout vss  {vreplica}

Xdut  vdd vss iin iout bias_mirror

.control
set num_threads=1
op
let iout_ua = i(vout) * 1e6
let vsg_v = v(vdd) - v(iin)
print iout_ua
print vsg_v
.endc

.end
