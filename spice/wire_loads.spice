* blom-ladder: estimated wire loads of the routes between the blocks, until the macro is assembled.
* Included by spice/blom_ladder.spice inside the subcircuit blom_ladder, so every node
* here is a net of that subcircuit; xlad.NAME is a net inside the ladder_core instance
* (ngspice joins xlad.N1 here to the ladder's own N1).
* 0.2 fF for each um of planned route (architecture, "Blocks, ports and budgets"), to AVSS.
*
* Floorplan assumed for the route lengths (from the block areas of the architecture):
*   macro <= 0.2 mm2, about 450 um x 450 um;
*   ladder_core <= 0.08 mm2, planned about 280 um x 280 um with its switch and cascode
*   rows along one edge (as drawn: 360 um x 232 um, its leg slices along the bottom edge,
*   layout/ladder_core.py; the top-level estimates below keep the planned lengths);
*   the nine sw_drv in a row above the switch row, about 30 um a driver (270 um);
*   out_load (two 2 kOhm rppd) and st_comp to the right of the switch row, about 100 um
*   from the ladder's edge; vi_conv and cas_bias to the left of the ladder's top-left
*   corner, about 100 um from the reference string, the cascode row and the driver row.
*
* ---- The leaves' own routes are not here: ladder_core's are in its extraction, which every row
* ---- simulates; the other leaves are drawn (layout/NAME.py), but the macro's rows simulate their
* ---- schematics for now (signoff/blom_ladder.toml says why), without their routes.
*
* ---- top level: routes between the blocks, kept until the assembled macro's extraction.
* outputs from the ladder's edge to out_load (100 um) and on to the pins (100 um)
cw_outp OUTP AVSS 40f
cw_outn OUTN AVSS 40f
* test buses from the ladder's edge to st_comp, 150 um
cw_ta TA AVSS 30f
cw_tb TB AVSS 30f
* IREF from vi_conv to the reference string, 100 um
cw_iref IREF AVSS 20f
* ITH from vi_conv to st_comp, across the macro, 400 um
cw_ith ITH AVSS 80f
* VCAS from cas_bias to the cascode row, 100 um
cw_vcas VCAS AVSS 20f
* VSWH from cas_bias to the driver row (100 um) and along its nine drivers (270 um)
cw_vswh VSWH AVSS 74f
* switch gate lines from each driver to the ladder's edge, 50 um each (design review,
* DR14: about 50 um)
cw_gp7 GP7 AVSS 10f
cw_gp6 GP6 AVSS 10f
cw_gp5 GP5 AVSS 10f
cw_gp4 GP4 AVSS 10f
cw_gp3 GP3 AVSS 10f
cw_gp2 GP2 AVSS 10f
cw_gp1 GP1 AVSS 10f
cw_gp0 GP0 AVSS 10f
cw_gpt GPT AVSS 10f
cw_gn7 GN7 AVSS 10f
cw_gn6 GN6 AVSS 10f
cw_gn5 GN5 AVSS 10f
cw_gn4 GN4 AVSS 10f
cw_gn3 GN3 AVSS 10f
cw_gn2 GN2 AVSS 10f
cw_gn1 GN1 AVSS 10f
cw_gn0 GN0 AVSS 10f
cw_ga7 GA7 AVSS 10f
cw_ga6 GA6 AVSS 10f
cw_ga5 GA5 AVSS 10f
cw_ga4 GA4 AVSS 10f
cw_ga3 GA3 AVSS 10f
cw_ga2 GA2 AVSS 10f
cw_ga1 GA1 AVSS 10f
cw_ga0 GA0 AVSS 10f
cw_gat GAT AVSS 10f
cw_gb7 GB7 AVSS 10f
cw_gb6 GB6 AVSS 10f
cw_gb5 GB5 AVSS 10f
cw_gb4 GB4 AVSS 10f
cw_gb3 GB3 AVSS 10f
cw_gb2 GB2 AVSS 10f
cw_gb1 GB1 AVSS 10f
cw_gb0 GB0 AVSS 10f
