* dtmon_quad with its collector port renamed from C to COL; the kit's LVS deck must fail it
.subckt dtmon_quad COL B E VSS
xu1 COL B E VSS npn13G2 Nx=1
xu2 COL B E VSS npn13G2 Nx=1
xu3 COL B E VSS npn13G2 Nx=1
xu4 COL B E VSS npn13G2 Nx=1
.ends dtmon_quad
