* ============================================================================
* layout_npn_pair.spice
* npn13G2 pair with its tail and a pmosHV load
* ============================================================================
.subckt layout_npn_pair INP INN OUT VB VDD VSS
XQ1 N1 INP TAIL VSS npn13G2 Nx=1
XQ2 OUT INN TAIL VSS npn13G2 Nx=1
XQ3 TAIL VB VSS VSS npn13G2 Nx=2 le=0.9u we=0.07u
XP1 N1 N1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XP2 OUT N1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends layout_npn_pair
