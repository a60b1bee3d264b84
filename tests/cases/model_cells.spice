* comparator cut down to the lines that the model bench's device probe reads
.subckt secmask_switches OUTL OUTR INP INN READ EQ REF SIGN CLK EN IBIAS VDDA VSS
X3 fia_left INP fia_top fia_top sg13_lv_pmos w=0.25u l=0.2u
.ends
.subckt secmask_comparator INP INN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE DEC VDDA VSS
X12 fia_top fia_top fia_top fia_top sg13_lv_pmos w=0.25u l=0.2u
X25 fia_right INN fia_bottom VSS sg13_lv_nmos w=0.25u l=0.2u
X29 fia_right INN fia_top fia_top sg13_lv_pmos w=0.25u l=0.2u
X74 fia_bottom INP fia_left VSS sg13_lv_nmos w=0.25u l=0.2u
X112 fia_right INP fia_right VSS sg13_lv_nmos w=0.5u l=0.13u
X134 fia_top INP fia_left fia_top sg13_lv_pmos w=0.25u l=0.2u
X238 fia_left INP fia_top fia_top sg13_lv_pmos w=0.25u l=0.2u
C1 fia_left VSS 1f
.ends
