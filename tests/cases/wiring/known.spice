* dip 3 + 2 + 1.5 = 6.5 fF, din 2 + 4 = 6 fF, outp 1 fF, outn 1.2 fF, tail 0.5 + 1.5 = 2 fF
.subckt comparator inp inn dip din tail outp outn vss
X0 dip inp tail vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.3u
C0 dip vss 3f
C1 dip din 2e-15
C2 tail dip 1.5f
C3 din vss 4.0e-15
C4 outp vss 1f
C5 outn vss 1200a
C6 tail vss 0.5f
.ends
