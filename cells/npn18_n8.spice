* npn18_n8: the monitor's 1:8 npn13G2 pair, written apart from the layout. Side A is 8 unit
* devices, side B 64, each its own kit device (the kit's HBT mismatch is an area spread per
* instance, design review R4 and R22); the bases are one net B (the monitor's Brokaw cell ties
* them). The 38 dummy units of the ring around the array have every terminal on VSS, the
* substrate. Nx=1 is one 0.07 x 0.90 um emitter, the kit's npn13G2 cell.
.subckt npn18_n8 CA CB B EA EB VSS
XQA1 CA B EA VSS npn13G2 Nx=1
XQA2 CA B EA VSS npn13G2 Nx=1
XQA3 CA B EA VSS npn13G2 Nx=1
XQA4 CA B EA VSS npn13G2 Nx=1
XQA5 CA B EA VSS npn13G2 Nx=1
XQA6 CA B EA VSS npn13G2 Nx=1
XQA7 CA B EA VSS npn13G2 Nx=1
XQA8 CA B EA VSS npn13G2 Nx=1
XQB1 CB B EB VSS npn13G2 Nx=1
XQB2 CB B EB VSS npn13G2 Nx=1
XQB3 CB B EB VSS npn13G2 Nx=1
XQB4 CB B EB VSS npn13G2 Nx=1
XQB5 CB B EB VSS npn13G2 Nx=1
XQB6 CB B EB VSS npn13G2 Nx=1
XQB7 CB B EB VSS npn13G2 Nx=1
XQB8 CB B EB VSS npn13G2 Nx=1
XQB9 CB B EB VSS npn13G2 Nx=1
XQB10 CB B EB VSS npn13G2 Nx=1
XQB11 CB B EB VSS npn13G2 Nx=1
XQB12 CB B EB VSS npn13G2 Nx=1
XQB13 CB B EB VSS npn13G2 Nx=1
XQB14 CB B EB VSS npn13G2 Nx=1
XQB15 CB B EB VSS npn13G2 Nx=1
XQB16 CB B EB VSS npn13G2 Nx=1
XQB17 CB B EB VSS npn13G2 Nx=1
XQB18 CB B EB VSS npn13G2 Nx=1
XQB19 CB B EB VSS npn13G2 Nx=1
XQB20 CB B EB VSS npn13G2 Nx=1
XQB21 CB B EB VSS npn13G2 Nx=1
XQB22 CB B EB VSS npn13G2 Nx=1
XQB23 CB B EB VSS npn13G2 Nx=1
XQB24 CB B EB VSS npn13G2 Nx=1
XQB25 CB B EB VSS npn13G2 Nx=1
XQB26 CB B EB VSS npn13G2 Nx=1
XQB27 CB B EB VSS npn13G2 Nx=1
XQB28 CB B EB VSS npn13G2 Nx=1
XQB29 CB B EB VSS npn13G2 Nx=1
XQB30 CB B EB VSS npn13G2 Nx=1
XQB31 CB B EB VSS npn13G2 Nx=1
XQB32 CB B EB VSS npn13G2 Nx=1
XQB33 CB B EB VSS npn13G2 Nx=1
XQB34 CB B EB VSS npn13G2 Nx=1
XQB35 CB B EB VSS npn13G2 Nx=1
XQB36 CB B EB VSS npn13G2 Nx=1
XQB37 CB B EB VSS npn13G2 Nx=1
XQB38 CB B EB VSS npn13G2 Nx=1
XQB39 CB B EB VSS npn13G2 Nx=1
XQB40 CB B EB VSS npn13G2 Nx=1
XQB41 CB B EB VSS npn13G2 Nx=1
XQB42 CB B EB VSS npn13G2 Nx=1
XQB43 CB B EB VSS npn13G2 Nx=1
XQB44 CB B EB VSS npn13G2 Nx=1
XQB45 CB B EB VSS npn13G2 Nx=1
XQB46 CB B EB VSS npn13G2 Nx=1
XQB47 CB B EB VSS npn13G2 Nx=1
XQB48 CB B EB VSS npn13G2 Nx=1
XQB49 CB B EB VSS npn13G2 Nx=1
XQB50 CB B EB VSS npn13G2 Nx=1
XQB51 CB B EB VSS npn13G2 Nx=1
XQB52 CB B EB VSS npn13G2 Nx=1
XQB53 CB B EB VSS npn13G2 Nx=1
XQB54 CB B EB VSS npn13G2 Nx=1
XQB55 CB B EB VSS npn13G2 Nx=1
XQB56 CB B EB VSS npn13G2 Nx=1
XQB57 CB B EB VSS npn13G2 Nx=1
XQB58 CB B EB VSS npn13G2 Nx=1
XQB59 CB B EB VSS npn13G2 Nx=1
XQB60 CB B EB VSS npn13G2 Nx=1
XQB61 CB B EB VSS npn13G2 Nx=1
XQB62 CB B EB VSS npn13G2 Nx=1
XQB63 CB B EB VSS npn13G2 Nx=1
XQB64 CB B EB VSS npn13G2 Nx=1
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
XQD2 VSS VSS VSS VSS npn13G2 Nx=1
XQD3 VSS VSS VSS VSS npn13G2 Nx=1
XQD4 VSS VSS VSS VSS npn13G2 Nx=1
XQD5 VSS VSS VSS VSS npn13G2 Nx=1
XQD6 VSS VSS VSS VSS npn13G2 Nx=1
XQD7 VSS VSS VSS VSS npn13G2 Nx=1
XQD8 VSS VSS VSS VSS npn13G2 Nx=1
XQD9 VSS VSS VSS VSS npn13G2 Nx=1
XQD10 VSS VSS VSS VSS npn13G2 Nx=1
XQD11 VSS VSS VSS VSS npn13G2 Nx=1
XQD12 VSS VSS VSS VSS npn13G2 Nx=1
XQD13 VSS VSS VSS VSS npn13G2 Nx=1
XQD14 VSS VSS VSS VSS npn13G2 Nx=1
XQD15 VSS VSS VSS VSS npn13G2 Nx=1
XQD16 VSS VSS VSS VSS npn13G2 Nx=1
XQD17 VSS VSS VSS VSS npn13G2 Nx=1
XQD18 VSS VSS VSS VSS npn13G2 Nx=1
XQD19 VSS VSS VSS VSS npn13G2 Nx=1
XQD20 VSS VSS VSS VSS npn13G2 Nx=1
XQD21 VSS VSS VSS VSS npn13G2 Nx=1
XQD22 VSS VSS VSS VSS npn13G2 Nx=1
XQD23 VSS VSS VSS VSS npn13G2 Nx=1
XQD24 VSS VSS VSS VSS npn13G2 Nx=1
XQD25 VSS VSS VSS VSS npn13G2 Nx=1
XQD26 VSS VSS VSS VSS npn13G2 Nx=1
XQD27 VSS VSS VSS VSS npn13G2 Nx=1
XQD28 VSS VSS VSS VSS npn13G2 Nx=1
XQD29 VSS VSS VSS VSS npn13G2 Nx=1
XQD30 VSS VSS VSS VSS npn13G2 Nx=1
XQD31 VSS VSS VSS VSS npn13G2 Nx=1
XQD32 VSS VSS VSS VSS npn13G2 Nx=1
XQD33 VSS VSS VSS VSS npn13G2 Nx=1
XQD34 VSS VSS VSS VSS npn13G2 Nx=1
XQD35 VSS VSS VSS VSS npn13G2 Nx=1
XQD36 VSS VSS VSS VSS npn13G2 Nx=1
XQD37 VSS VSS VSS VSS npn13G2 Nx=1
XQD38 VSS VSS VSS VSS npn13G2 Nx=1
.ends
