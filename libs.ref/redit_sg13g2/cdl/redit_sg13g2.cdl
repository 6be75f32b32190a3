* redit_sg13g2: hand-written schematics (not derived from the layout).
* Device names and parameters as in the kit's sg13g2_stdcell.cdl.

* redit_mux2_1: X = S ? A1 : A0
* sb = !S; y = !X is an AOI22 of (A0, sb) and (A1, S); X = !y.
* Series order inside each NMOS stack is part of the schematic: LVS checks it.
.SUBCKT redit_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MNS sb S VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPS sb S VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* AOI22 pull-down: VSS-[sb]-na-[A0]-y and y-[S]-nb-[A1]-VSS
MNB na sb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA0 y A0 na VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNS2 nb S y VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA1 VSS A1 nb VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* AOI22 pull-up: VDD-(sb || A0)-p-(S || A1)-y
MPB p sb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA0 VDD A0 p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPS2 y S p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA1 p A1 y VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* output inverter
MNX X y VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPX X y VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_mux2_1

* redit_inv_1: Y = !A
.SUBCKT redit_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_inv_1

* redit_nand2_1: Y = !(A & B); NMOS stack VSS-[B]-mid-[A]-Y, PMOS in parallel
.SUBCKT redit_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A mid VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB mid B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_nand2_1

* redit_nor2_1: Y = !(A | B); PMOS stack VDD-[A]-mid-[B]-Y, NMOS in parallel
.SUBCKT redit_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB Y B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA mid A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB Y B mid VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_nor2_1

* redit_or2_1: X = A | B, a NOR2 into an inverter
.SUBCKT redit_or2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNA n A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MNB n B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MPA mid A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPB n B mid VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNX X n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPX X n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_or2_1

* redit_xor2_1: X = A ^ B; n = !(A | B), then X = !((A & B) | n)
.SUBCKT redit_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* NOR2
MN1A n A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MN1B n B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP1A pm A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1B n B pm VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* AOI21: pull-down (A series B) parallel n, pull-up (A parallel B) series n
MN2A X A nm VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2B nm B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2N X n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2A pu A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2B pu B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2N X n pu VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_xor2_1

* redit_inv_2: Y = !A, twice the drive of inv_1; ng=2 lets the compiler fold each device
.SUBCKT redit_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS redit_inv_2

* redit_buf_1: X = A; a small input inverter keeps the input capacitance low
.SUBCKT redit_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MNI n A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MPI n A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNX X n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPX X n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_buf_1

* redit_buf_2: X = A; output stage of inv_2 size, input stage sized for its load
.SUBCKT redit_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MNI n A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPI n A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MNX X n VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MPX X n VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS redit_buf_2

* redit_and2_1: X = A & B, a NAND2 into an inverter; NMOS stack VSS-[B]-mid-[A]-n
.SUBCKT redit_and2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNA n A mid VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB mid B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPA n A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPB n B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNX X n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPX X n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_and2_1

* redit_xnor2_1: Y = !(A ^ B); n = !(A & B), then Y = !((A | B) & n)
.SUBCKT redit_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NAND2
MN1A n A nm VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1B nm B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1A n A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1B n B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* OAI21: pull-down (A parallel B) series n, pull-up (A series B) parallel n
MN2A pd A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2B pd B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2N Y n pd VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2A pu A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2B Y B pu VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2N Y n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS redit_xnor2_1
