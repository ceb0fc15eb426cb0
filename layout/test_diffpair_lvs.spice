* test_diffpair -- schematic netlist for LVS (hand-written, CDL-like format
* read by the kit's KLayout LVS deck and by netgen).
* Differential pair of unit npn13G2 (Q1 = QA1+QA2, Q2 = QB1+QB2, common
* centroid D A B B A D), rppd collector loads, sg13_hv_nmos tail MT with the
* enable switch ME in series, cap_cmim VBIAS decoupling, two dummy HBTs with
* all terminals on VSS.  Substrate / bulk = VSS (guard ring).
.subckt test_diffpair INP INN OUTP OUTN VCC VSS EN VBIAS
QA1 OUTN INP TAIL VSS npn13G2 le=900e-9 we=70.0n m=1
QA2 OUTN INP TAIL VSS npn13G2 le=900e-9 we=70.0n m=1
QB1 OUTP INN TAIL VSS npn13G2 le=900e-9 we=70.0n m=1
QB2 OUTP INN TAIL VSS npn13G2 le=900e-9 we=70.0n m=1
QD1 VSS VSS VSS VSS npn13G2 le=900e-9 we=70.0n m=1
QD2 VSS VSS VSS VSS npn13G2 le=900e-9 we=70.0n m=1
RN VCC OUTN 2.6k $SUB=VSS $[rppd] w=0.5e-6 l=5e-6 b=0 m=1
RP VCC OUTP 2.6k $SUB=VSS $[rppd] w=0.5e-6 l=5e-6 b=0 m=1
MT TAIL VBIAS NS VSS sg13_hv_nmos w=4u l=0.5u ng=2 m=1
ME NS EN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2 m=1
C1 VBIAS VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends test_diffpair
