* four npn13G2 units of one transducer; the layout's dummies are shorted and not listed
.subckt dtmon_quad C B E VSS
xu1 C B E VSS npn13G2 Nx=1
xu2 C B E VSS npn13G2 Nx=1
xu3 C B E VSS npn13G2 Nx=1
xu4 C B E VSS npn13G2 Nx=1
.ends dtmon_quad
