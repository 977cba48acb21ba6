* ----------------------------------------------------------------------------
* lp_ind.spice  Lumped peaking inductor, Q of 8 at 3.95 GHz
* ----------------------------------------------------------------------------

.subckt lp_ind A B l=1.5n
L1 A mid {l}
R1 mid B {2*3.14159265*3.95e9*l/8}
.ends lp_ind
