* ============================================================================
* layout_pmos_mirror.spice
* pmosHV mirror, 1:2, diode-connected input
* ============================================================================
.subckt layout_pmos_mirror IIN IOUT VDD
XP1 IIN IIN VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XP2 IOUT IIN VDD VDD sg13_hv_pmos
+ w=8u l=1u ng=4
.ends layout_pmos_mirror
