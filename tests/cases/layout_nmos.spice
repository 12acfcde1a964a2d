* ============================================================================
* layout_nmos.spice
* One nmosHV device
* ============================================================================
.subckt layout_nmos D G S VSS
XM1 D G S VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends layout_nmos
