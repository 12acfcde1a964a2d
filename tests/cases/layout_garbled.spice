* layout_garbled: a device line whose parameter has no value, for the layout generator
.subckt layout_garbled D G S VSS
XM1 D G S VSS sg13_hv_nmos w=2u l= ng=1
.ends layout_garbled
