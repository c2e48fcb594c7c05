.subckt level_down in out vlogic gnd

* INPUT STAGE
xp1 mid in vlogic vlogic sg13_hv_pmos w=10u l=0.45u ng=2    ; thick oxide takes the full vcc swing on the gate
xn1 mid in gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* OUTPUT STAGE
xp2 out mid vlogic vlogic sg13_hv_pmos w=14u l=0.45u ng=4   ; 100 fF at 1.08 V and -40 C
xn2 out mid gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2

.ends level_down
