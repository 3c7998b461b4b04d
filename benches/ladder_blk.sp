blom-ladder ladder_blk: the ladder alone, each leg's current and each stage's split
* ladder_core with its cascodes and switches, VCAS and VSWH from cas_bias (IBIAS an ideal 8 uA,
* as vi_conv gives it). The measurement (held outputs, gate levels, eight operating points,
* the printed figures) is benches/ladder_split.spice, shared with ladder_core_blk.
xcb AVDD 0 IBIAS VCAS VSWH AVDD 0 VSWH cas_bias
vavdd AVDD 0 {vdd}
iib AVDD IBIAS 8u
.include benches/ladder_split.spice
.end
