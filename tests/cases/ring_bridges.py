# ---------------------------------------------------------------------------
# ring_bridges.py   bridges across the two-turn coil's ring opening
# ---------------------------------------------------------------------------

from nargen import kit

# The two-turn coil's ring runs 110 to 110.3 um off centre, opened on its
# right side from y = 1 to 2 um. A bridge on GatPoly runs just outside it,
# with a Cont at each end on a Metal1 stub from the ring.
BRIDGES = {
    None: [],
    "metal1": [(kit.METAL1, (110.0, 0.5, 110.3, 2.5))],
    "activ": [(kit.ACTIV, (110.0, 1.0, 110.3, 2.0))],
    "gatpoly": [(kit.GATPOLY, (110.6, 0.2, 111.0, 2.8)),
                (kit.CONT, (110.72, 0.3, 110.88, 0.46)),
                (kit.CONT, (110.72, 2.54, 110.88, 2.7)),
                (kit.METAL1, (110.0, 0.25, 111.0, 0.51)),
                (kit.METAL1, (110.0, 2.49, 111.0, 2.75))],
}
