* 1 fF on d1 in each suffix, and 8 fF on d2
.subckt suffixes d1 d2 s vss
Cw0 d1 s 1f
Cw1 d1 s 0.001p
Cw2 d1 s 1e-6n
Cw3 d1 s 1e-9U
Cw4 d1 s 1e-12m
Cw5 d1 s 1e-18k
Cw6 d1 s 1e-21MEG
Cw7 d1 s 1e-15
Cw8 d2 s .008P
.ends suffixes
