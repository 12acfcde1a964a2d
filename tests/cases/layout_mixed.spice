* ============================================================================
* layout_mixed.spice
* Forty mixed kit devices on 25 nets
* ============================================================================
* Bias mirrors, an X-Y follower loop, two npn13G2 gain pairs and output mirrors.
* Rings: loop_xy=XQ1,XQ2,XQ3,XQ4 loop_gain=XQ5,XQ6,XQ7,XQ8 loop_out=XQ9,XQ10,XQ11,XQ12
.subckt layout_mixed X Y Z1 Z2 O1 O2 IB IS VDD VSS
* nmosHV bias and output mirrors
XM1  IB  IB  VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XM2  NB1 IB  VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XM3  X   IB  VSS VSS sg13_hv_nmos w=8u l=2u ng=4
XM4  NB5 IB  VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XM5  NO1 NO1 VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XM6  O1  NO1 VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XM7  NO2 NO2 VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XM8  O2  NO2 VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XM9  IS  IS  VSS VSS sg13_hv_nmos w=6u l=2u ng=3
XM10 NT1 IS  VSS VSS sg13_hv_nmos w=6u l=2u ng=3
XM11 NT2 IS  VSS VSS sg13_hv_nmos w=6u l=2u ng=3
XM12 NE2 IS  VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* pmosHV bias and output mirrors
XP1  NB1 NB1 VDD VDD sg13_hv_pmos w=6u l=2u ng=2
XP2  NB3 NB1 VDD VDD sg13_hv_pmos w=6u l=2u ng=2
XP3  NB4 NB1 VDD VDD sg13_hv_pmos w=6u l=2u ng=3
XP4  NB6 NB1 VDD VDD sg13_hv_pmos w=6u l=2u ng=3
XP5  NZ1 NZ1 VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XP6  Z1  NZ1 VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XP7  NZ2 NZ2 VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XP8  Z2  NZ2 VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XP9  NC1 NC1 VDD VDD sg13_hv_pmos w=8u l=1u ng=4
XP10 NO1 NC1 VDD VDD sg13_hv_pmos w=8u l=1u ng=4
XP11 NC2 NC2 VDD VDD sg13_hv_pmos
+ w=8u l=1u ng=4
XP12 NO2 NC2 VDD VDD sg13_hv_pmos w=8u l=1u ng=4
* npn13G2 X-Y follower loop
XQ1  NB3 NB3 Y   VSS npn13G2 Nx=1
XQ2  NZ1 NB3 X   VSS npn13G2 Nx=1
XQ3  Y   NB6 VSS VSS npn13G2 Nx=2
XQ4  NB6 NB6 VSS VSS npn13G2 Nx=2
* npn13G2 gain pair
XQ5  NC1 NB4 NT1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ6  NC2 X   NT1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQ7  NB4 NB4 NE1 VSS npn13G2 Nx=1
XQ8  NE1 NE1 VSS VSS npn13G2 Nx=1
* npn13G2 output pair and followers
XQ9  NZ2 NB4 NT2 VSS npn13G2 Nx=4
XQ10 NE2 Y   NT2 VSS npn13G2 Nx=4
XQ11 VDD NE2 NB5 VSS npn13G2 Nx=1
XQ12 VDD NB5 NE1 VSS npn13G2 Nx=1
* npn13G2 outside the rings
XQ13 Z1  NB3 NE1 VSS npn13G2 Nx=1
XQ14 Z2  NB3 NE2 VSS npn13G2 Nx=2
XQ15 O1  NB6 VSS VSS npn13G2 Nx=1
XQ16 O2  NB6 VSS VSS npn13G2 Nx=1
.ends layout_mixed
