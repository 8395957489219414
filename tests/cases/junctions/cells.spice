* The cells of bench junction_case
* amp, extracted: nets in lower case, devices renumbered
.subckt amp AVDD VSS IN OUT EN
X0 VSS IN s1 VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 out EN AVDD AVDD sg13_hv_pmos w=1u
+ l=1u
X2 s1 OUT cap_cmim l=5u w=5u
X3 net_1 s1 VSS rhigh l=14u w=1u
Cw0 AVDD s1 1e-15
.ends amp

.subckt core AVDD VSS VR
XQ1 NA NA VSS VSS npn13G2 Nx=1 selft=0
XQ2 NA NA VSS VSS npn13G2 Nx=1 selft=0
XM1 VR NA AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMD VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
.ends core
