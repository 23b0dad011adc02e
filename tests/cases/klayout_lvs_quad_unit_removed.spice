* dtmon_quad with its fourth unit removed; the kit's LVS deck must fail it
.subckt dtmon_quad C B E VSS
xu1 C B E VSS npn13G2 Nx=1
xu2 C B E VSS npn13G2 Nx=1
xu3 C B E VSS npn13G2 Nx=1
.ends dtmon_quad
