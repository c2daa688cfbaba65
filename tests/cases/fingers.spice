* three fingers of one device, one a mirror image, a second device and a dummy
.subckt pair A B G VDD VSS
X0 A G mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.45u pre_layout=0
X1 mid G A VSS sg13_hv_nmos ad=0.9p pd=5u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X2 A G mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X3 B G mid VDD sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.45u pre_layout=0
X4 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.45u pre_layout=0
C0 mid VSS 1.5f
.ends pair
