* bias_mirror: gm/id of one 8-finger side at 167 and 200 uA, tt, 27 C
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt

Vg   g   0   0
Vdd  vdd 0   1.2
X1   0   g   vdd vdd sg13_lv_pmos w=40u l=1u ng=8

.control
dc Vg 0.30 0.70 0.001
let id = -i(Vdd)
let gm_id = -deriv(id) / id
meas dc vg_at_200u find v(g) when id=200u
meas dc gm_over_id find gm_id when id=200u
meas dc vg_at_167u find v(g) when id=167u
meas dc gm_over_id_167u find gm_id when id=167u
.endc

.end
