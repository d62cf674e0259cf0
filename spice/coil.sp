* centre-tapped tank coil
.subckt coil ta tb ct sub

* coupled halves
Lhalfa ta ia 0.375n ; 2 x 0.375 nH x (1 + 0.6) = 1.2 nH differential
Lhalfb ib tb 0.375n ; matches Lhalfa
Kcoil Lhalfa Lhalfb 0.6 ; coupling of a two-turn symmetric spiral

* metal loss
Rhalfa ia ct 1.454 ; with the substrate paths gives Q = 10.0 at 4 GHz differential
Rhalfb ct ib 1.454 ; matches Rhalfa

* substrate paths at each end
Coxa ta sa 25f ; oxide under a 150 um coil on the top metals, half at each end
Coxb tb sb 25f ; matches Coxa
Rsuba sa sub 500 ; spreading resistance of the lightly doped substrate
Rsubb sb sub 500 ; matches Rsuba
.ends coil
