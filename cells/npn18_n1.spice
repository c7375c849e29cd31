* npn18_n1: the rail limiter's 1:8 npn13G2 pair, written apart from the layout. Side A is 1
* unit device, side B 8, each its own kit device, in one row with A in the middle; the bases
* are one net B (the limiter's Brokaw cell ties them). No dummies: an npn13G2 with every
* terminal on one net sends ngspice's operating point into gmin stepping (design review F5).
* Nx=1 is one 0.07 x 0.90 um emitter, the kit's npn13G2 cell.
.subckt npn18_n1 CA CB B EA EB VSS
XQA1 CA B EA VSS npn13G2 Nx=1
XQB1 CB B EB VSS npn13G2 Nx=1
XQB2 CB B EB VSS npn13G2 Nx=1
XQB3 CB B EB VSS npn13G2 Nx=1
XQB4 CB B EB VSS npn13G2 Nx=1
XQB5 CB B EB VSS npn13G2 Nx=1
XQB6 CB B EB VSS npn13G2 Nx=1
XQB7 CB B EB VSS npn13G2 Nx=1
XQB8 CB B EB VSS npn13G2 Nx=1
.ends
