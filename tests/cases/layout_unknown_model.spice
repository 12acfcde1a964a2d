* ============================================================================
* layout_unknown_model.spice
* A resistor, which the generator does not draw
* ============================================================================
.subckt layout_unknown_model A B VSS
XM1 A A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XR1 A B VSS rppd w=0.5u l=2u
.ends layout_unknown_model
