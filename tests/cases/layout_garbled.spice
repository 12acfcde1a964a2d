* ============================================================================
* layout_garbled.spice
* Device line with a parameter but no value
* ============================================================================
.subckt layout_garbled D G S VSS
XM1 D G S VSS sg13_hv_nmos w=2u l= ng=1
.ends layout_garbled
