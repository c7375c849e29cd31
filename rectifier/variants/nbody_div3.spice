* nbody_div3: nbody_div with its tap one segment above L, for the p_1v study's attempt b
* (sizing/p1v_study.tcl): the NMOS pair's body (its pwell, B) at one third of the cell's DC
* above its source. A third as much forward bias as nbody_div's two thirds, and, in a cell whose
* DC is reversed, a third as much reverse bias. The same rhigh segments and dummies as
* nbody_div (0.5 x 145 um, about 470 kOhm each at tt_27, 308 kOhm at ff_85); the third
* terminal of each is the substrate, node 0.
.subckt nbody_div3 H L TAP
XRD1 L L 0 rhigh w=0.5u l=145u b=0 m=1
XR1 L TAP 0 rhigh w=0.5u l=145u b=0 m=1
XR2 TAP n2 0 rhigh w=0.5u l=145u b=0 m=1
XR3 n2 H 0 rhigh w=0.5u l=145u b=0 m=1
XRD2 H H 0 rhigh w=0.5u l=145u b=0 m=1
.ends
