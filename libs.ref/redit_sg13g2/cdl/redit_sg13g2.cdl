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
