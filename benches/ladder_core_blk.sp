blom-ladder ladder_core_blk: ladder_core alone, each leg's current and each stage's split
* The ladder_blk bench on ladder_core alone (the drawn block's own row, signoff/ladder_core.toml):
* VCAS comes from a replica of cas_bias's VCAS branch in this deck, its two diode-connected
* devices (sg13_hv_nmos 4u/1u on 9u/9.2u, as in cas_bias) fed an ideal 8 uA, the current that
* cas_bias mirrors from IBIAS into them. The switch gates' on level VSWH is VCAS + 0.4 V, as
* cas_bias sets it (its replica plus 8 uA through its 190-square rppd, about 2.46 V at typical).
* The measurement (held outputs, gate levels, eight operating points, the printed figures)
* is benches/ladder_split.spice, shared with ladder_blk.
* VCAS replica (cas_bias's MB on MR, both diode-connected)
vavdd AVDD 0 {vdd}
ivcas AVDD VCAS 8u
xmb VCAS VCAS VR 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xmr VR VR 0 0 sg13_hv_nmos w=9u l=9.2u ng=1 m=1
bswh VSWH 0 V = V(VCAS) + 0.4
.include benches/ladder_split.spice
.end
