* Two-bit flash after stage 7. Its comparators see stage 7's residue, or the
* ladder's level while stage 7 is calibrated, through boosted switches that
* close in P2 and open after LC has risen.
.include bootsw.spice
.include cmp.spice
.subckt flash2 VDD VDDD VSS VINP VINN VCALP VCALN P2 LC CALF FHP FHN FMP FMN FLP FLN
+ F2 F1 F0

* INPUT SELECT
XG1 CKS CALF P2 VDDD VSS sg13g2_nor2b_1
XG2 CKC P2 CALF VDDD VSS sg13g2_and2_1
XBSP VDD VSS CKS VINP CIP GSP bootsw wsw=2u cboot=10u
XBSN VDD VSS CKS VINN CIN GSN bootsw wsw=2u cboot=10u
XBCP VDD VSS CKC VCALP CIP GCP bootsw wsw=2u cboot=10u
XBCN VDD VSS CKC VCALN CIN GCN bootsw wsw=2u cboot=10u

* SAMPLED INPUT
* 250 fF a side holds the input against the three comparators' kickback,
* which moved the bare gates by about 200 mV when they fired.
XCIP CIP VSS cap_cmim w=12.9u l=12.9u
XCIN CIN VSS cap_cmim w=12.9u l=12.9u
CWIP CIP VSS 5f
CWIN CIN VSS 5f

* COMPARATORS
XC2 VDD VSS LC CIP CIN FHP FHN Q2 Q2B cmp
XC1 VDD VSS LC CIP CIN FMP FMN Q1 Q1B cmp
XC0 VDD VSS LC CIP CIN FLP FLN Q0 Q0B cmp

* OUTPUT DRIVERS
XO2 F2 Q2 VDDD VSS sg13g2_buf_2
XO1 F1 Q1 VDDD VSS sg13g2_buf_2
XO0 F0 Q0 VDDD VSS sg13g2_buf_2

.ends flash2
