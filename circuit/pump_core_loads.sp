* Pump core junctions and wiring

* The core holds kit devices only, so its well junctions and wiring sit here,
* on the nodes that it brings out. The values are estimates until the core is
* drawn.
.subckt pump_core_loads vss vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb
* well junctions of the core, at 2 V of reverse bias
* The n-well extents are estimated from a compact finger layout.
cj1a an1a vss 16f
* 12 um by 8 um well of the main xmpc and xmb
cj1b an1b vss 16f
cj2a an2a vss 12f
* 8 um by 8 um well of the main xmi and xmcp
cj2b an2b vss 12f
cjo vwell vss 45f
* wells of both output switches, their gate pull-ups, the hold and the clamp
cjpa gb vwell 12f
* isolated p-well of xa.xmcn on its deep n-well, 6 um by 4 um
cjpb ga vwell 12f
cjga n1a vwell 12f
* isolated p-well of xa.xgn
cjgb n1b vwell 12f
cjap an1a vwell 7f
* isolated p-wells of the auxiliary xmcn
cjbp an1b vwell 7f
cjn vwell vss 60f
* deep n-wells to the substrate
cjw1a aw1a vss 6f
* auxiliary switch wells, 4 um by 4 um each
cjw1b aw1b vss 6f
cjw2a aw2a vss 6f
cjw2b aw2b vss 6f
cjwoa awoa vss 5f
cjwob awob vss 5f

* wiring estimates
cb1a pl1a vss 60f
* C1 bottom plate, Metal5 over substrate with fringe, 1.5 % of C
cb1b pl1b vss 60f
cb2a pl2a vss 30f
cb2b pl2b vss 30f
ct1a n1a vss 40f
* N1 wiring to switches and top plate fringe, 1 % of C
ct1b n1b vss 40f
ct2a n2a vss 30f
ct2b n2b vss 30f
cab1a apl1a vss 15f
cab1b apl1b vss 15f
cab2a apl2a vss 8f
cab2b apl2b vss 8f
cat1a an1a vss 10f
cat1b an1b vss 10f
cat2a an2a vss 8f
cat2b an2b vss 8f

.ends pump_core_loads
