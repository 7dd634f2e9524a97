* Stage 1 with stage 2 as its load, taking full-scale steps. The clock skips
* its high pulses in cycles 7 and 9, so conversions 6 (input +0.39 V) and 8
* (input -0.39 V) amplify for one extra period and show their final values.
* The deck that includes this sets per and vdd.

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
VCM VCMS 0 0.6
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u
XDRP VREFP 0 cap_cmim w=115u l=115u
XDRN VREFN 0 cap_cmim w=115u l=115u
XDCM VCM 0 cap_cmim w=115u l=115u

* CLOCK
VCK CKS 0 pwl(0 0
+ {2n+0*per} 0 {2.1n+0*per} {vddd} {2n+0*per+per/2} {vddd} {2.1n+0*per+per/2} 0
+ {2n+1*per} 0 {2.1n+1*per} {vddd} {2n+1*per+per/2} {vddd} {2.1n+1*per+per/2} 0
+ {2n+2*per} 0 {2.1n+2*per} {vddd} {2n+2*per+per/2} {vddd} {2.1n+2*per+per/2} 0
+ {2n+3*per} 0 {2.1n+3*per} {vddd} {2n+3*per+per/2} {vddd} {2.1n+3*per+per/2} 0
+ {2n+4*per} 0 {2.1n+4*per} {vddd} {2n+4*per+per/2} {vddd} {2.1n+4*per+per/2} 0
+ {2n+5*per} 0 {2.1n+5*per} {vddd} {2n+5*per+per/2} {vddd} {2.1n+5*per+per/2} 0
+ {2n+6*per} 0 {2.1n+6*per} {vddd} {2n+6*per+per/2} {vddd} {2.1n+6*per+per/2} 0
+ {2n+8*per} 0 {2.1n+8*per} {vddd} {2n+8*per+per/2} {vddd} {2.1n+8*per+per/2} 0
+ {2n+10*per} 0 {2.1n+10*per} {vddd} {2n+10*per+per/2} {vddd} {2.1n+10*per+per/2} 0)
RCK CKS CLK 50
XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen

* INPUT
* The input changes while conversion 6 is still amplifying
VINP INPS 0 pwl(0 0.795 {2n+7*per} 0.795 {3n+7*per} 0.405)
VINN INNS 0 pwl(0 0.405 {2n+7*per} 0.405 {3n+7*per} 0.795)
RINP INPS INP 50
RINN INNS INN 50

* BIAS, LADDER AND CONTROLS
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XLD VDD 0 VREFP VREFN VDD 0 0 0 0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN
+ FHP FHN FMP FMN FLP FLN ladder

* STAGE 1 AND ITS LOAD
XS1 VDD VDDD 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D1H D1L stage1
XS2 VDD VDDD 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D2H D2L stage2
XL1 L1 D1H VDDD 0 sg13g2_inv_1
XL2 L2 D1L VDDD 0 sg13g2_inv_1
XL3 L3 D2H VDDD 0 sg13g2_inv_1
XL4 L4 D2L VDDD 0 sg13g2_inv_1

* START
* The operating point has no unique solution with the latches and the
* switched-capacitor CMFB, so the decks start from zero with the slow nodes
* preset to their running values; conversions 0 to 5 are warm-up.
.ic v(xs1.x1.xa.cmc)=0.635 v(xs1.x1.xa.vbn)=0.635 v(xs1.x1.xa.rb)=0.635
+ v(xs1.x1.xa.ap)=0.6 v(xs1.x1.xa.an)=0.6 v(r1p)=0.6 v(r1n)=0.6
+ v(xs2.x1.xa.cmc)=0.635 v(xs2.x1.xa.vbn)=0.635 v(xs2.x1.xa.rb)=0.635
+ v(xs2.x1.xa.ap)=0.6 v(xs2.x1.xa.an)=0.6 v(r2p)=0.6 v(r2n)=0.6
+ v(vcmi)=0.549 v(vrefp)=0.8 v(vrefn)=0.4 v(vcm)=0.6
